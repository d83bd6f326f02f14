# expect: sizing must be a table
# The sizing entry is a table, not a number
name = "sizing_value"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8 w=1 l=0.5"]
sizing = 3
