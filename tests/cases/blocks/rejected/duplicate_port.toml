# expect: port "D" is used twice
# A port listed twice
name = "duplicate_port"
kit = "sky130"
ports = ["D", "G", "S", "VSS", "D"]
devices = ["M1 D G S VSS nfet_01v8 w=1 l=0.5"]
