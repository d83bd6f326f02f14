# expect: key "w" is not known for res_high_po_0p35
# The resistor width comes from the model name
name = "resistor_width"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["R1 D S VSS res_high_po_0p35 w=0.35 l=5", "M1 D G S VSS nfet_01v8 w=1 l=0.5"]
