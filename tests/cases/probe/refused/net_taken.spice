* refused: g_p is already used in cell
.subckt cell g
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
R1 g g_p 1k
.ends cell
.subckt top g
XU g cell
.ends top
