# A 3:1 pair over two rows, each row with one break, the second mirroring the first
name = "split_aaba_abaa"
kit = "sky130"
primitive = "array"
device = "nfet_01v8_lvt"
w = 1.0
l = 0.5
pattern = "AABA/ABAA"
dummies = 1
ring = "VSS"

[[member]]
letter = "A"
name = "MA"
units = 6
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
