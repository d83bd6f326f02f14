* refused: nested definitions are not handled
.subckt top g
.subckt cell g
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends cell
XU g cell
.ends top
