# expect: centroid rule
# A plain interdigitated row: the A and B centroids are one unit pitch apart
name = "rejected_abab_n"
kit = "sky130"
primitive = "pair"
device = "nfet_01v8"
w = 1.0
l = 0.5
fingers = 1
pattern = "ABAB"
dummies = true
ring = "VSS"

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
