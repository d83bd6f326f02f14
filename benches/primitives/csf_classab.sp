* Floating class-AB pair: level shift of each device at 20 uA and the resistance at E, with GP
* held at 1.2 V and E at 0.5 V
Vdd vdd 0 {vdd}
Vgp gp 0 1.2
Ve e 0 0.5 ac 1
Vbn vbn 0 1.0
Vbp vbp 0 0.8

Xpair e gp vbp vbn vdd csf_classab

.control
* both devices conduct from GP to E, so the nfet is found with the pfet off and the pfet with the
* nfet off
alter vbp dc = 1.8
dc vbn 0.5 1.8 0.5m
meas dc gate_n when i(ve)=20u
set gate_n = "$&gate_n"
alter vbn dc = 0
dc vbp -0.6 1.2 0.5m
meas dc gate_p when i(ve)=20u
set gate_p = "$&gate_p"

alter vbn dc = $gate_n
alter vbp dc = $gate_p
op
let shift_n = (v(vbn) - v(e)) * 1000
let shift_p = (v(gp) - v(vbp)) * 1000
let current = i(ve) * 1e6
echo "level_shift_n_mv = $&shift_n"
echo "level_shift_p_mv = $&shift_p"
echo "current_ua = $&current"

ac lin 1 1k 1k
let rout = 1 / mag(i(ve))
echo "rout_ohm = $&rout"
.endc
.end
