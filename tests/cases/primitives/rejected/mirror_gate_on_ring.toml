# expect: mirror rule: gate VSS is the ring net
# The shared gate on the ring, where every unit would look like a dummy
name = "rejected_gate_on_ring"
kit = "sky130"
primitive = "mirror"
device = "nfet_01v8_lvt"
w = 1.0
l = 0.5
fingers = 2
ratio = "1:1:2"
units = 8
pattern = "CABC/CBAC"
gate = "VSS"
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
