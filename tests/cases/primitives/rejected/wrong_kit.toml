# expect: kit "nokit" is not known
name = "load_strings"
kit = "nokit"
primitive = "resistor"
device = "res_high_po"
w = 1.41
l = 5.4
pattern = "ABBAABBA"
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
