* Stand-in for the multiplier with the loop bench's instance paths and linear loops
*
* Each follower loop runs from D to S along two parallel paths, a 1 mS transconductor (XMSF) and a
* 1 pF capacitor behind a buffer (XCF), into 1 kOhm and 1 pF, and back to D through GR into RD
* (gain loopgain, pole at 15.9 MHz). The buffer keeps the capacitor's load off D, so
* T = loopgain * (1 + jf/159.15 MHz) / ((1 + jf/79.58 MHz) * (1 + jf/15.915 MHz)).
*
* The common-mode loop runs from VCG through the sink, two units of 0.5 mS, into 1 kOhm and
* 31.831 pF at VCM, and back to VCG through GCG into 10 kOhm and 318.31 pF, so
* T = loopgain / ((1 + jf/50 kHz) * (1 + jf/5 MHz)).

.subckt shunt drain gate source body
GS drain source gate 0 1m
RB body source 1g
.ends shunt

.subckt shunt_half drain gate source body
GS drain source gate 0 0.5m
RB body source 1g
.ends shunt_half

.subckt bypass drain gate source body
EB buffered 0 gate 0 1
CB buffered source 1p
RB body drain 1g
.ends bypass

.subckt bypass_half drain gate source body
EB buffered 0 gate 0 1
CB buffered source 0.5p
RB body drain 1g
.ends bypass_half

.subckt stand_core VSS
XMSF_0 VSS D S VSS shunt
XCF_0 S D S S bypass
RS S VSS 1k
CS S VSS 1p
GR D VSS S VSS {loopgain/10k}
RD D VSS 10k
CD D VSS 1p
.ends stand_core

.subckt stand_core_x2 VSS
XMSF_0 VSS D S VSS shunt_half
XMSF_1 VSS D S VSS shunt_half
XCF_0 S D S S bypass_half
XCF_1 S D S S bypass_half
RS S VSS 1k
CS S VSS 1p
GR D VSS S VSS {loopgain/10k}
RD D VSS 10k
CD D VSS 1p
.ends stand_core_x2

.subckt stand_follower VSS
XCORE VSS stand_core
.ends stand_follower

.subckt mbts_multiplier VDD VSS XP XN YP YN OUTP OUTN IBIAS
XCSFA VSS stand_core_x2
XCSFB VSS stand_follower
XCSFC VSS stand_follower
RXP XP VSS 10k
RXN XN VSS 10k
RYP YP VSS 10k
RYN YN VSS 10k
ROP OUTP VSS 10k
RON OUTN VSS 10k
RIB IBIAS VSS 10k
RDD VDD VSS 10k

* common-mode loop
XMCS_0 VCM VCG VSS VSS shunt_half
XMCS_1 VCM VCG VSS VSS shunt_half
RCM VCM VSS 1k
CCM VCM VSS 31.831p
GCG VSS VCG VCM VSS {loopgain/10k}
RCG VCG VSS 10k
CCG VCG VSS 318.31p
.ends mbts_multiplier
