* Nested cells for the loop-break tests: each leaf is a flipped voltage follower with its own loop
.model nch nmos level=1 vto=0.5 kp=100u

.subckt cap a b
C1 a b 1p
.ends cap

.subckt leaf in out vdd
M1 d in out 0 nch w=10u l=1u
RD vdd d 50k
M2 out d 0 0 nch
+ w=10u l=1u
RS vdd out 20k
XC d out cap
.ends leaf

.subckt pair a b c vdd
XL1 a b vdd leaf
XL2 a c vdd leaf
.ends pair

.subckt chip a c e vdd
XU1 a m c vdd pair
XU2 a n e vdd pair
.ends chip
