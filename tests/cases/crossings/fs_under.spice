* Test stand-in for mbts_multiplier at the crossings, ideal B sources: K = 1.75 per V times the lvt nfet's mobility factor of the kit's process section (0.97 at ss, 0.95 at fs), so full scale is 152.775 mV at ss_hot_res_low and 149.625 mV at fs_hot_res_low
.subckt mbts_multiplier VDD VSS XP XN YP YN OUTP OUTN IBIAS
Bp OUTP VSS V = 0.9 + 0.875 * sw_u0_sky130_fd_pr__nfet_01v8_lvt * (V(XP) - V(XN)) * (V(YP) - V(YN))
Bn OUTN VSS V = 0.9 - 0.875 * sw_u0_sky130_fd_pr__nfet_01v8_lvt * (V(XP) - V(XN)) * (V(YP) - V(YN))
Bsupply VDD VSS I = 0.6m
Rbias IBIAS VSS 30k
.ends
