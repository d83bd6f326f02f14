* Cascoded pfet shunt MP and its copy MPC at 17 uA: ratio error with the copy's output 0.3 V
* below and above the shunt's node N, held at the 0.75 V core level
Vdd vdd 0 {vdd}
Vn n 0 0.75
Vo o 0 0.75
Vgp gp 0 1.2

* cascode gate from a diode, as the block biases it
Ikp vkp 0 10u
Xkp vkp vkp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1

Xmirror n o pd pdc gp vkp vdd mirror_mp

.control
* the gate that sources 17 uA into N
dc vgp 0.6 1.6 0.5m
meas dc gate when i(vn)=17u
set gate = "$&gate"
alter vgp dc = $gate
op
let iref = i(vn)
echo "MP 0 $&iref" > currents.txt

alter vo dc = 0.45
op
let iout = i(vo)
echo "MPC -0.3 $&iout" >> currents.txt

alter vo dc = 1.05
op
let iout = i(vo)
echo "MPC 0.3 $&iout" >> currents.txt
.endc
.end
