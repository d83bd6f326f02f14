# expect: mirror rule: reference member MREF has its gate on BIAS
# The reference asks for a gate other than the shared one
name = "rejected_reference_gate"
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
gate = "BIAS"

[[member]]
letter = "B"
name = "MOUT1"
drain = "OUT1"

[[member]]
letter = "C"
name = "MOUT2"
drain = "OUT2"
