# expect: ports: listed
# The port list names a net that the cell lacks
name = "rejected_ports"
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
ports = ["REF", "OUT1", "OUT3", "VSS"]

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
