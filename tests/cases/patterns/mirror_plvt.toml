# 1:1 lvt pfet mirror with end dummies in its own n-well
name = "mirror_plvt"
kit = "sky130"
primitive = "pair"
device = "pfet_01v8_lvt"
w = 2.0
l = 0.5
pattern = "ABBA"
dummies = true
ring = "VDD"
ports = ["IN", "OUT", "VDD"]

[[member]]
letter = "A"
name = "MIN"
units = 2
drain = "IN"
gate = "IN"
source = "VDD"

[[member]]
letter = "B"
name = "MOUT"
units = 2
drain = "OUT"
gate = "IN"
source = "VDD"
