# expect: port "EN" is not connected to anything inside the cell
# A cell port that no line inside the cell uses
name = "untouched_port"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
instances = ["U1 D G S VSS VSS unit"]

[[cell]]
name = "unit"
ports = ["D", "G", "S", "B", "EN"]
devices = ["M1 D G S B nfet_01v8 w=1 l=0.5"]
