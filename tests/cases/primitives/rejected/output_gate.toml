# expect: mirror rule: output member MOUT1 has its gate on BIAS, but every unit of a mirror shares gate REF
# An output member asks for a gate of its own
name = "rejected_output_gate"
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
gate = "BIAS"

[[member]]
letter = "C"
name = "MOUT2"
drain = "OUT2"
