# expect: one row
# Accepted by the pattern rule, but a two-row array is the common-centroid primitive
name = "rejected_two_rows"
kit = "sky130"
primitive = "pair"
device = "nfet_01v8_lvt"
w = 2.0
l = 1.0
pattern = "ABBA/BAAB"
dummies = true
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
