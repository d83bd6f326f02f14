* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.temp 27
.param vdd=1.8
.include cells.spice
