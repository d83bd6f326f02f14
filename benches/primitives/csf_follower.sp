* Complementary follower pair: level shift of each device at 20 uA and the output resistance,
* with the joined sources S held at 0.6 V
Vdd vdd 0 {vdd}
Vss vss 0 0
Vs s 0 0.6 ac 1
Vgn gn 0 1.2
Vgp gp 0 0

Xpair gn gp s vdd vss csf_follower

.control
* the nfet's gate for 20 uA from VDD, then the pfet's for 20 uA into VSS
dc vgn 0.6 1.8 0.5m
meas dc gate_n when i(vdd)=-20u
set gate_n = "$&gate_n"
dc vgp -0.8 0.6 0.5m
meas dc gate_p when i(vss)=20u
set gate_p = "$&gate_p"

alter vgn dc = $gate_n
alter vgp dc = $gate_p
op
let shift_n = (v(gn) - v(s)) * 1000
let shift_p = (v(s) - v(gp)) * 1000
let current_n = -i(vdd) * 1e6
let current_p = i(vss) * 1e6
echo "level_shift_n_mv = $&shift_n"
echo "level_shift_p_mv = $&shift_p"
echo "current_n_ua = $&current_n"
echo "current_p_ua = $&current_p"

* 1 V ac on S, so the resistance is the inverse of the current it drives
ac lin 1 1k 1k
let rout = 1 / mag(i(vs))
echo "rout_ohm = $&rout"
.endc
.end
