# expect: key "m" is not known for nfet_01v8
# A SPICE multiplier in place of units
name = "unknown_key"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8 w=1 l=0.5 m=2"]
