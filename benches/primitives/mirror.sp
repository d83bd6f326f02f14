* lvt pfet mirror: copy error at 20 uA with the output held at mid-rail
Vdd vdd 0 {vdd}
Iin in 0 20u
Vout out 0 0.9
Xmirror in out vdd mirror_plvt
.control
op
let copy = (i(vout) / 20e-6 - 1) * 100
echo "mirror_copy_error_pct = $&copy"
.endc
.end
