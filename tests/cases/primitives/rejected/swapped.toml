# expect: [nfet] takes an nfet, not pfet_01v8
# The two devices swapped between the tables
name = "rejected_swapped"
kit = "sky130"
primitive = "complementary"

[nfet]
device = "pfet_01v8"
w = 3.0
l = 0.35
fingers = 4
drain = "VDD"
gate = "GN"
source = "S"
ring = "VSS"

[pfet]
device = "nfet_01v8"
w = 3.0
l = 0.35
fingers = 4
drain = "VSS"
gate = "GP"
source = "S"
ring = "VDD"
