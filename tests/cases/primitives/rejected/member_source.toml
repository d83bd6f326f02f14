# expect: unknown field `source`
# A member asks for a source of its own, where a mirror shares one
name = "rejected_member_source"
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
drain = "OUT1"
source = "VS1"

[[member]]
letter = "C"
name = "MOUT2"
drain = "OUT2"
