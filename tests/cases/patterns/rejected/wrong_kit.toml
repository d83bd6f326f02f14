# expect: kit "nokit"
# A kit that does not exist
name = "rejected_wrong_kit"
kit = "nokit"
primitive = "pair"
device = "nfet_01v8_lvt"
w = 2.0
l = 1.0
pattern = "ABBA"
dummies = true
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
