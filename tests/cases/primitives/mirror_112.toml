# A 1:1:2 lvt nfet mirror from a diode reference, 2/0.5 a unit in two fingers, over two rows
name = "mirror_112"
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
dummies = 1
ports = ["REF", "OUT1", "OUT2", "VSS"]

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
