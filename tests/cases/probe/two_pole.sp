* Tian probe on a two-pole loop, checked against the hand calculation
*
* The probe breaks the loop at the input of XS1, the first stage, which loads the second
* stage's output together with R2. With gm1 = 1 mS, R1 = 100 kOhm, gm2 = 2 mS and
* R2 || RIN = 5 kOhm,
*
*     T(s) = gm1*R1 * gm2*(R2 || RIN) / ((1 + s*R1*C1) * (1 + s*(R2 || RIN)*C2))
*          = 1000 / ((1 + jf/10 kHz) * (1 + jf/10 MHz))
*
* since R1*C1 = 15.9155 us and 5 kOhm * 3.18310 pF = 15.9155 ps. Above 10 kHz the first
* factor is jf/10 kHz to 1 part in 1e6, so |T| = 1 where x = f/10 MHz solves
* x^2 * (1 + x^2) = 1, that is x^2 = (sqrt(5) - 1)/2 = 0.61803 and x = 0.78615:
*
*     unity-gain frequency  7.8615 MHz
*     phase margin          180 - atan(786.15) - atan(0.78615) = 180 - 89.927 - 38.173
*                           = 51.90 degrees
*
* below_unity.sp runs the same loop at gm1 = 0.5 uS, a DC loop gain of 0.5.
.param gm1 = 1m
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
