# expect: l is missing
# A resistor line without its length
name = "missing_l"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["R1 D S VSS res_high_po_0p69", "M1 D G S VSS nfet_01v8 w=1 l=0.5"]
