# Complementary source follower: lvt nfet from VDD and lvt pfet to VSS, 12/0.35 each, sources on S
name = "csf_follower"
kit = "sky130"
primitive = "complementary"
ports = ["GN", "GP", "S", "VDD", "VSS"]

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
l = 0.35
fingers = 4
drain = "VSS"
gate = "GP"
source = "S"
ring = "VDD"
