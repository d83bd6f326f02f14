* 1:1:2 nfet mirror: ratio error with both outputs 0.3 V below and above the reference drain
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Vref iref ref 0
Vout1 out1 0 0.6
Vout2 out2 0 0.6
Xmirror ref out1 out2 0 mirror_112

.control
op
let iref = i(vref)
echo "MREF 0 $&iref" > currents.txt

* output drains 0.3 V either side of the reference's; vectors die with their plot, so the two
* levels are kept as variables
let low = v(ref) - 0.3
let high = v(ref) + 0.3
echo "reference_drain_v = $&v(ref)"
set low = "$&low"
set high = "$&high"

alter vout1 dc = $low
alter vout2 dc = $low
op
let iout1 = -i(vout1)
let iout2 = -i(vout2)
echo "MOUT1 -0.3 $&iout1" >> currents.txt
echo "MOUT2 -0.3 $&iout2" >> currents.txt

alter vout1 dc = $high
alter vout2 dc = $high
op
let iout1 = -i(vout1)
let iout2 = -i(vout2)
echo "MOUT1 0.3 $&iout1" >> currents.txt
echo "MOUT2 0.3 $&iout2" >> currents.txt
.endc
.end
