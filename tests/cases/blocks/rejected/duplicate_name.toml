# expect: name "M1" is used twice
# Two devices with one name
name = "duplicate_name"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8 w=1 l=0.5", "M1 D G S VSS nfet_01v8 w=2 l=0.5"]
