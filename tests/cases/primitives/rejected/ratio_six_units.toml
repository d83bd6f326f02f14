# expect: ratio rule: 1:1:2 takes a multiple of 4 units, and the description asks for 6
# A 1:1:2 mirror cannot be built from six equal units
name = "rejected_ratio_six_units"
kit = "sky130"
primitive = "mirror"
device = "nfet_01v8_lvt"
w = 1.0
l = 0.5
fingers = 2
ratio = "1:1:2"
units = 6
pattern = "CABBAC"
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
