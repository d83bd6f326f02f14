# expect: mirror rule: members MOUT1 and MOUT2 share drain OUT, so they are one member
# Two outputs on one drain
name = "rejected_shared_drain"
kit = "sky130"
primitive = "mirror"
device = "nfet_01v8_lvt"
w = 1.0
l = 0.5
fingers = 2
ratio = "1:1:2"
units = 8
pattern = "CABC/CBAC"
gate = "REF"
source = "VSS"
ring = "VSS"

[[member]]
letter = "A"
name = "MREF"
drain = "REF"

[[member]]
letter = "B"
name = "MOUT1"
drain = "OUT"

[[member]]
letter = "C"
name = "MOUT2"
drain = "OUT"
