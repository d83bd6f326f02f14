# expect: a resistor array has at least one [[string]]
name = "load_strings"
kit = "sky130"
primitive = "resistor"
device = "res_high_po"
w = 1.41
l = 5.4
pattern = "ABBAABBA"
dummies = 1
ring = "VSS"
ports = ["OUTP", "OUTN", "VCM", "VSS"]
string = []

