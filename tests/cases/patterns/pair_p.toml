# Plain pfet pair with separate sources, shortest drawn length
name = "pair_p"
kit = "sky130"
primitive = "pair"
device = "pfet_01v8"
w = 1.0
l = 0.35
pattern = "BAAB"
dummies = 1
ring = "VNW"

[[member]]
letter = "A"
name = "MA"
units = 2
drain = "DA"
gate = "GA"
source = "SA"

[[member]]
letter = "B"
name = "MB"
units = 2
drain = "DB"
gate = "GB"
source = "SB"
