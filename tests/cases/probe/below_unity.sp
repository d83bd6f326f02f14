* Tian probe on a two-pole loop whose gain never reaches unity
* The two-pole loop of two_pole.sp at gm1 = 0.5 uS: DC loop gain 0.5, so no unity crossing
.param gm1 = 0.5u
.include probed.spice
X1 out two_pole

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt = 10
alter @v.x1.xamp.vloop_amp[acmag] = 1
ac dec 40 1e3 1e11
wrdata amp_hand_v.dat v(x1.xamp.b) i(v.x1.xamp.vloop_amp)
destroy all
alter @v.x1.xamp.vloop_amp[acmag] = 0
alter @i.x1.xamp.iloop_amp[acmag] = 1
ac dec 40 1e3 1e11
wrdata amp_hand_i.dat v(x1.xamp.b) i(v.x1.xamp.vloop_amp)
destroy all
alter @i.x1.xamp.iloop_amp[acmag] = 0
.endc
.end
