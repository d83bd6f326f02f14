* refused: XU gives 2 nets to cell, which has 1 ports
.subckt cell g
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends cell
.subckt top g
XU g h cell
.ends top
