# expect: ring rule
# Both bodies on one net, which would tie the n-well to the p-tap ring
name = "rejected_one_ring_net"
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
ring = "S"

[pfet]
device = "pfet_01v8_lvt"
w = 3.0
l = 0.35
fingers = 4
drain = "VSS"
gate = "GP"
source = "S"
ring = "S"
