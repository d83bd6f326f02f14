* Triode pair M5/M6: differential current at 0.1 V drain-source and 0.1 V gate split
Vx x 0 0.95
Vs5 s5 0 0.85
Vs6 s6 0 0.85
Vg5 g5 0 1.675
Vg6 g6 0 1.575
Vb body 0 0.7
Xpair x g5 s5 g6 s6 body triode_nlvt
.control
op
* I5 - I6 over Vds * (Vg5 - Vg6) = 0.01 V2
let k = (i(vs5) - i(vs6)) * 1e6 / 0.01
echo "triode_k_ua_v2 = $&k"
.endc
.end
