# expect: the line is empty
# A blank device line
name = "empty_line"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8 w=1 l=0.5", " "]
