# 1:1 high-VT pfet mirror, the device of the followers' shunts, at the shortest drawn length
name = "mirror_phvt"
kit = "sky130"
primitive = "pair"
device = "pfet_01v8_hvt"
w = 2.0
l = 0.35
fingers = 2
pattern = "ABBA"
dummies = 1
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
