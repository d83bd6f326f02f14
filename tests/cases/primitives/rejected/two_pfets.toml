# expect: [nfet] takes an nfet, not pfet_01v8_lvt
# Two pfets: the nfet's table names a pfet
name = "rejected_two_pfets"
kit = "sky130"
primitive = "complementary"

[nfet]
device = "pfet_01v8_lvt"
w = 3.0
l = 0.35
fingers = 4
drain = "VDD"
gate = "GN"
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
