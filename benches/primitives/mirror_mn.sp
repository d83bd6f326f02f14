* Cascoded nfet shunt MN and its copy MNC at 36 uA: ratio error with the copy's output 0.3 V
* below and above the shunt's node N, held at the 0.75 V core level
Vdd vdd 0 {vdd}
Vn n 0 0.75
Vo o 0 0.75
Ve e 0 0.6

* cascode gate from a diode, as the block biases it
Ikn vdd vkn 10u
Xkn vkn vkn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1

Xmirror n o nd ndc e vkn 0 mirror_mn

.control
* the gate that sinks 36 uA from N
dc ve 0.2 1.2 0.5m
meas dc gate when i(vn)=-36u
set gate = "$&gate"
alter ve dc = $gate
op
let iref = -i(vn)
echo "MN 0 $&iref" > currents.txt

alter vo dc = 0.45
op
let iout = -i(vo)
echo "MNC -0.3 $&iout" >> currents.txt

alter vo dc = 1.05
op
let iout = -i(vo)
echo "MNC 0.3 $&iout" >> currents.txt
.endc
.end
