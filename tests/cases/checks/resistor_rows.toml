# Two rows of 0.69 um units, two dummies at each row end, for the checks of a resistor array over rows
name = "resistor_rows"
kit = "sky130"
primitive = "resistor"
device = "res_high_po"
w = 0.69
l = 2.0
pattern = "ABBA/BAAB"
dummies = 2
ring = "VSS"
ports = ["P", "N", "M", "VSS"]

[[string]]
letter = "A"
name = "RA"
units = 4
ends = ["P", "M"]

[[string]]
letter = "B"
name = "RB"
units = 4
ends = ["M", "N"]
