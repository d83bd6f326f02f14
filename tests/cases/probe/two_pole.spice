* Two-pole loop of behavioural transconductors for the loop probe and margin tests
.subckt inverting in out
G1 out 0 in 0 {gm1}
R1 out 0 100k
C1 out 0 159.155p
.ends inverting

* RIN loads the second stage's output through the loop
.subckt follower in out
G2 0 out in 0 2m
R2 out 0 10k
.ends follower

* the loop closes on B; EOUT observes it without loading
.subckt amp out
XS1 b a inverting
XS2 a b follower
RIN b 0 10k
C2 b 0 3.18310p
EOUT out 0 b 0 1
.ends amp

.subckt two_pole out
XAMP out amp
.ends two_pole
