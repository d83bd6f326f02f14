# expect: deep_nwell isolates a p-well, so it takes an nfet, not pfet_01v8_lvt
# Deep n-well asked for under the pfet
name = "rejected_deep_nwell_pfet"
kit = "sky130"
primitive = "complementary"

[nfet]
device = "nfet_01v8_lvt"
w = 3.0
l = 0.35
fingers = 4
drain = "GP"
gate = "VBN"
source = "E"
ring = "E"

[pfet]
device = "pfet_01v8_lvt"
w = 3.0
l = 0.35
fingers = 4
drain = "E"
gate = "VBP"
source = "GP"
ring = "GP"
deep_nwell = "VDD"
