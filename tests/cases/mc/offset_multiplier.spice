* Test stand-in for mbts_multiplier, ideal B sources only: Vo = 1.6 * Vx * Vy + 4 mV + 0.02 * Vx + 0.1 * Vx^2
.subckt mbts_multiplier VDD VSS XP XN YP YN OUTP OUTN IBIAS
Bp OUTP VSS V = 0.9 + 0.5 * (1.6 * (V(XP) - V(XN)) * (V(YP) - V(YN)) + 4m + 0.02 * (V(XP) - V(XN)) + 0.1 * (V(XP) - V(XN))**2)
Bn OUTN VSS V = 0.9 - 0.5 * (1.6 * (V(XP) - V(XN)) * (V(YP) - V(YN)) + 4m + 0.02 * (V(XP) - V(XN)) + 0.1 * (V(XP) - V(XN))**2)
Bsupply VDD VSS I = 0.6m
Rbias IBIAS VSS 30k
.ends
