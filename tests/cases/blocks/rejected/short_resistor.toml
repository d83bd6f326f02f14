# expect: L = 0.495 um is below 0.5 um for res_high_po_1p41
# Resistor body just below the limit
name = "short_resistor"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["R1 D S VSS res_high_po_1p41 l=0.495", "M1 D G S VSS nfet_01v8 w=1 l=0.5"]
