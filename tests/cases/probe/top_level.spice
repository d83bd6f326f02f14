* A top cell with a flipped voltage follower of its own beside an instance of the same follower
.model nch nmos level=1 vto=0.5 kp=100u

.subckt leaf in out vdd
M1 d in out 0 nch w=10u l=1u
RD vdd d 50k
M2 out d 0 0 nch w=10u l=1u
RS vdd out 20k
.ends leaf

.subckt chip a c e vdd
M1 d a c 0 nch w=10u l=1u
RD vdd d 50k
M2 c d 0 0 nch
+ w=10u l=1u
RS vdd c 20k
XU a e vdd leaf
.ends chip
