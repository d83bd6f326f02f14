# expect: L = 0.345 um is below 0.35 um for pfet_01v8
# Gate length just below the limit
name = "short_length"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS pfet_01v8 w=1 l=0.345"]
