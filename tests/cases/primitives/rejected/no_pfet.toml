# expect: does not parse
# A description without the pfet's table
name = "rejected_no_pfet"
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
