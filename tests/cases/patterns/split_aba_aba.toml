# Two equal rows with one break each, three fingers a unit; the second row's break mirrors the first's
name = "split_aba_aba"
kit = "sky130"
primitive = "array"
device = "pfet_01v8_lvt"
w = 1.0
l = 0.5
fingers = 3
pattern = "ABA/ABA"
dummies = 1
ring = "VNW"

[[member]]
letter = "A"
name = "MA"
units = 4
drain = "DA"
gate = "GA"
source = "S"

[[member]]
letter = "B"
name = "MB"
units = 2
drain = "DB"
gate = "GB"
source = "S"
