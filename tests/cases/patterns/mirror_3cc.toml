# Three matched nfet current sinks on one gate, ABCCBA over CBAABC, two fingers a unit so that each row is one diffusion
name = "mirror_3cc"
kit = "sky130"
primitive = "array"
device = "nfet_01v8"
w = 1.0
l = 1.0
fingers = 2
pattern = "ABCCBA/CBAABC"
dummies = 1
ring = "VSS"

[[member]]
letter = "A"
name = "MA"
units = 4
drain = "DA"
gate = "G"
source = "VSS"

[[member]]
letter = "B"
name = "MB"
units = 4
drain = "DB"
gate = "G"
source = "VSS"

[[member]]
letter = "C"
name = "MC"
units = 4
drain = "DC"
gate = "G"
source = "VSS"
