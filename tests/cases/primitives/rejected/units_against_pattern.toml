# expect: unit count rule broken for C
# The ratio and unit count ask for four C units, the pattern holds two
name = "rejected_units_against_pattern"
kit = "sky130"
primitive = "mirror"
device = "nfet_01v8_lvt"
w = 1.0
l = 0.5
fingers = 2
ratio = "1:1:2"
units = 8
pattern = "ABCCBA"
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

[[member]]
letter = "C"
name = "MOUT2"
drain = "OUT2"
