# expect: units = "0" is not a positive integer
# No parallel branch at all
name = "zero_units"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8 w=1 l=0.5 units=0"]
