* refused: XU in top calls missing, which the netlist does not define
.subckt top g
XU g missing
.ends top
