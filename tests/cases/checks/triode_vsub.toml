# triode_nlvt described with a ring net that its GDS does not have
name = "triode_nlvt"
kit = "sky130"
primitive = "pair"
device = "nfet_01v8_lvt"
w = 2.0
l = 1.0
pattern = "ABBA"
dummies = true
ring = "VSUB"
ports = ["X", "G5", "S5", "G6", "S6", "VSUB"]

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
