# A 4:3 pair on a row that reads differently from each end: no mirrored breaks exist, and the
# fewest breaks part the centroids, so every unit stands on its own diffusion on one pitch
name = "onepitch_n"
kit = "sky130"
primitive = "pair"
device = "nfet_01v8"
w = 1.0
l = 0.5
pattern = "ABBAAAB"
dummies = 1
ring = "VSS"

[[member]]
letter = "A"
name = "MA"
units = 4
drain = "DA"
gate = "G"
source = "S"

[[member]]
letter = "B"
name = "MB"
units = 3
drain = "DB"
gate = "G"
source = "S"
