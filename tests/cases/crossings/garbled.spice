* Test stand-in for mbts_multiplier that ngspice refuses: an output source calls W(XP), which is no function of the simulator
.subckt mbts_multiplier VDD VSS XP XN YP YN OUTP OUTN IBIAS
Bp OUTP VSS V = 0.9 + 0.8 * W(XP) * (V(YP) - V(YN))
Bn OUTN VSS V = 0.9 - 0.8 * (V(XP) - V(XN)) * (V(YP) - V(YN))
Bsupply VDD VSS I = 0.6m
Rbias IBIAS VSS 30k
.ends
