* refused: XM1 calls sky130_fd_pr__res_high_po_0p35, which is neither a subcircuit of the netlist nor a four-terminal MOS model
.subckt cell g
XM1 d g 0 sky130_fd_pr__res_high_po_0p35 l=1
.ends cell
.subckt top g
XU g cell
.ends top
