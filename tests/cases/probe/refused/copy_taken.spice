* refused: the netlist already has a subcircuit cell_p
.subckt cell g
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends cell
.subckt cell_p g
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends cell_p
.subckt top g
XU g cell
.ends top
