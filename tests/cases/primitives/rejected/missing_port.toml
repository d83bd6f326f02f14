# expect: ports: listed ["S", "VDD", "VSS", "GN"]
# The port list leaves out the pfet's gate
name = "rejected_missing_port"
kit = "sky130"
primitive = "complementary"
ports = ["S", "VDD", "VSS", "GN"]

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
