# pfet input pair cross-coupled over two rows, two fingers a unit and two dummy fingers at each end
name = "diffpair_cc"
kit = "sky130"
primitive = "array"
device = "pfet_01v8"
w = 1.0
l = 0.5
fingers = 2
pattern = "AB/BA"
dummies = 2
ring = "VNW"

[[member]]
letter = "A"
name = "MA"
units = 2
drain = "DA"
gate = "GA"
source = "TAIL"

[[member]]
letter = "B"
name = "MB"
units = 2
drain = "DB"
gate = "GB"
source = "TAIL"
