* Test stand-in for mbts_multiplier, ideal B sources only: Vo = 1.6 * Vx * Vy, supply 0.6 mA + 2 mA/V2 * Vx^2
.subckt mbts_multiplier VDD VSS XP XN YP YN OUTP OUTN IBIAS
Bp OUTP VSS V = 0.9 + 0.8 * (V(XP) - V(XN)) * (V(YP) - V(YN))
Bn OUTN VSS V = 0.9 - 0.8 * (V(XP) - V(XN)) * (V(YP) - V(YN))
Bsupply VDD VSS I = 0.6m + 2m * (V(XP) - V(XN))**2
Rbias IBIAS VSS 30k
.ends
