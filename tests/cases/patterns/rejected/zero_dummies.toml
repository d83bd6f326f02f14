# expect: end-dummy rule
# Zero dummy fingers is the same as none
name = "rejected_zero_dummies"
kit = "sky130"
primitive = "pair"
device = "nfet_01v8_lvt"
w = 2.0
l = 1.0
pattern = "ABBA"
dummies = 0
ring = "BODY"
ports = ["X", "G5", "S5", "G6", "S6", "BODY"]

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
