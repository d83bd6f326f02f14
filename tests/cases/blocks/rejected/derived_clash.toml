# expect: the name is taken by the subcircuit derived from unit at scale 2
# A described cell with the name of a scaled one
name = "derived_clash"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
instances = ["U1 D G S VSS unit scale=2", "U2 D G S VSS unit_x2"]

[[cell]]
name = "unit"
ports = ["D", "G", "S", "B"]
devices = ["M1 D G S B nfet_01v8 w=1 l=0.5"]

[[cell]]
name = "unit_x2"
ports = ["D", "G", "S", "B"]
devices = ["M1 D G S B nfet_01v8 w=3 l=0.5"]
