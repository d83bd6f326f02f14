# expect: share no net
# Two devices with no net in common are two cells
name = "rejected_nothing_shared"
kit = "sky130"
primitive = "complementary"

[nfet]
device = "nfet_01v8_lvt"
w = 3.0
l = 0.35
fingers = 4
drain = "DN"
gate = "GN"
source = "SN"
ring = "VSS"

[pfet]
device = "pfet_01v8_lvt"
w = 3.0
l = 0.35
fingers = 4
drain = "DP"
gate = "GP"
source = "SP"
ring = "VDD"
