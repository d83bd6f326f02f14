# expect: deep n-well rule
# The n-tap ring over the deep n-well on the net of the p-well it isolates
name = "rejected_deep_nwell_on_ring"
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
deep_nwell = "E"
[pfet]
device = "pfet_01v8_lvt"
w = 3.0
l = 0.35
fingers = 4
drain = "E"
gate = "VBP"
source = "GP"
ring = "GP"
