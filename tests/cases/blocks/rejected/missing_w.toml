# expect: w is missing
# A MOS line without its width
name = "missing_w"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8 l=0.5"]
