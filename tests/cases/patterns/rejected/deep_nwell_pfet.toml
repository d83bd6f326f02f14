# expect: takes an nfet
# A deep n-well isolates a p-well, so a pfet pair cannot ask for one
name = "rejected_deep_nwell_pfet"
kit = "sky130"
primitive = "pair"
device = "pfet_01v8"
w = 2.0
l = 1.0
pattern = "ABBA"
dummies = true
ring = "BODY"
deep_nwell = "VNW"
ports = ["X", "G5", "S5", "G6", "S6", "BODY", "VNW"]

[[member]]
letter = "A"
name = "M5"
units = 2
drain = "X"
gate = "G5"
source = "S5"

[[member]]
letter = "B"
name = "M6"
units = 2
drain = "X"
gate = "G6"
source = "S6"
