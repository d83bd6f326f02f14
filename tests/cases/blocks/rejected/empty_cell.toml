# expect: cell "spare" has no devices and no instances
# A subcell with nothing inside
name = "empty_cell"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8 w=1 l=0.5"]

[[cell]]
name = "spare"
ports = []
