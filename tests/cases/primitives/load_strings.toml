# The two loads R_L of the multiplier, interleaved. A unit is 254.77 + 230.05 * 5.4 = 1497 Ohm at tt (rcon
# and rsheet of the kit's res_high_po_1p41 model), so a string of four is 5.99 kOhm.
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
