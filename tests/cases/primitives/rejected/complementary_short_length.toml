# expect: L = 340 nm
# The pfet's length just below the library limit
name = "rejected_short_length"
kit = "sky130"
primitive = "complementary"

[nfet]
device = "nfet_01v8_lvt"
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
l = 0.34
fingers = 4
drain = "VSS"
gate = "GP"
source = "S"
ring = "VDD"
