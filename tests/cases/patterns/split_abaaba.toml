# Drains apart and the source shared, so each B unit breaks the diffusion on its drain side. The
# breaks are drawn symmetrically about the middle of the row (AB, AA, BA) so that the centroids coincide.
name = "split_abaaba"
kit = "sky130"
primitive = "pair"
device = "nfet_01v8_lvt"
w = 1.0
l = 0.5
pattern = "ABAABA"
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
units = 2
drain = "DB"
gate = "G"
source = "S"
