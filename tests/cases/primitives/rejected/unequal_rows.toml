# expect: rows must have equal length, row 1 has 3 units, row 0 has 4
name = "load_strings"
kit = "sky130"
primitive = "resistor"
device = "res_high_po"
w = 1.41
l = 5.4
pattern = "ABBA/BAA"
dummies = 1
ring = "VSS"
ports = ["OUTP", "OUTN", "VCM", "VSS"]

[[string]]
letter = "A"
name = "RLP"
units = 4
ends = ["OUTP", "VCM"]

[[string]]
letter = "B"
name = "RLN"
units = 4
ends = ["OUTN", "VCM"]
