# expect: cell "unit" is used twice
# Two cells with one name
name = "duplicate_cell"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
instances = ["U1 D G S VSS unit"]

[[cell]]
name = "unit"
ports = ["D", "G", "S", "B"]
devices = ["M1 D G S B nfet_01v8 w=1 l=0.5"]

[[cell]]
name = "unit"
ports = ["D", "G", "S", "B"]
devices = ["M1 D G S B nfet_01v8 w=2 l=0.5"]
