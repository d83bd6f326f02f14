# expect: does not parse
# Truncated description
name = "rejected_truncated"
kit = "sky130"
primitive = "pair"
device = "nfet_01v8_lvt"
w = 2.0
l = 1.0
w = 
