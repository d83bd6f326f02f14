* A top cell that another cell of the netlist calls
.model nch nmos level=1 vto=0.5 kp=100u

.subckt chip a c vdd
M1 d a c 0 nch w=10u l=1u
RD vdd d 50k
M2 c d 0 0 nch w=10u l=1u
RS vdd c 20k
.ends chip

.subckt board a c vdd
XC a c vdd chip
.ends board
