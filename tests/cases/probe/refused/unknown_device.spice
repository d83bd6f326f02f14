* refused: cell has no device XM1
.subckt cell g
XM2 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends cell
.subckt top g
XU g cell
.ends top
