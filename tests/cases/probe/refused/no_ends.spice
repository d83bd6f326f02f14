* refused: cell has no .ends
.subckt cell g
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
