# 1:2 pfet mirror with its diode in the middle. The diode shares VDD with one neighbour at most,
# so it is cut off on both sides and the breaks fall at both ends of the row.
name = "mirror_aba"
kit = "sky130"
primitive = "pair"
device = "pfet_01v8"
w = 2.0
l = 0.5
pattern = "ABA"
dummies = 1
ring = "VDD"
ports = ["REF", "OUT", "VDD"]

[[member]]
letter = "A"
name = "MOUT"
units = 2
drain = "OUT"
gate = "REF"
source = "VDD"

[[member]]
letter = "B"
name = "MREF"
units = 1
drain = "REF"
gate = "REF"
source = "VDD"
