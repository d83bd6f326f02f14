# M5 and M6 of the multiplier in an isolated p-well over deep n-well: the p-tap ring holds the body
# BODY, apart from the substrate, and the n-well ring around it is tied to VNW
name = "triode_dnw"
kit = "sky130"
primitive = "pair"
device = "nfet_01v8_lvt"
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
