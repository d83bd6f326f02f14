# expect: dummy rule
# The nfet's gate on the pfet's ring, which the checks would take for a dummy
name = "rejected_gate_on_ring"
kit = "sky130"
primitive = "complementary"

[nfet]
device = "nfet_01v8_lvt"
w = 3.0
l = 0.35
fingers = 4
drain = "VDD"
gate = "VDD"
source = "S"
ring = "VSS"

[pfet]
device = "pfet_01v8_lvt"
w = 3.0
l = 0.35
fingers = 4
drain = "VSS"
gate = "GP"
source = "S"
ring = "VDD"
