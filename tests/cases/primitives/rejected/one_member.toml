# expect: mirror rule: a mirror has a reference and at least one output, and the description lists 1 member
# A reference without an output
name = "rejected_one_member"
kit = "sky130"
primitive = "mirror"
device = "nfet_01v8_lvt"
w = 1.0
l = 0.5
fingers = 2
ratio = "1"
units = 4
pattern = "AA/AA"
gate = "REF"
source = "VSS"
ring = "VSS"

[[member]]
letter = "A"
name = "MREF"
drain = "REF"
