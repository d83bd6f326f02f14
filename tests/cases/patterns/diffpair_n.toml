# Interdigitated input pair with a common tail, two fingers a unit
name = "diffpair_n"
kit = "sky130"
primitive = "pair"
device = "nfet_01v8"
w = 1.0
l = 0.5
fingers = 2
pattern = "ABABBABA"
dummies = 1
ring = "VSS"

[[member]]
letter = "A"
name = "MA"
units = 4
drain = "DA"
gate = "GA"
source = "TAIL"

[[member]]
letter = "B"
name = "MB"
units = 4
drain = "DB"
gate = "GB"
source = "TAIL"
