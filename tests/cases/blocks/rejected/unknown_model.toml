# expect: model "nfet_03v3" is not known
# A device this library does not netlist
name = "unknown_model"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_03v3 w=1 l=0.5"]
