# M5 and M6 as a two-row common-centroid array, four units each
name = "triode_cc"
kit = "sky130"
primitive = "array"
device = "nfet_01v8_lvt"
w = 2.0
l = 1.0
pattern = "ABBA/BAAB"
dummies = 1
ring = "BODY"
ports = ["X", "G5", "S5", "G6", "S6", "BODY"]

[[member]]
letter = "A"
name = "M5"
units = 4
drain = "X"
gate = "G5"
source = "S5"

[[member]]
letter = "B"
name = "M6"
units = 4
drain = "X"
gate = "G6"
source = "S6"
