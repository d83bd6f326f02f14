# expect: net "X" touches only one terminal and is not a port
# A series resistor whose far end goes nowhere
name = "dangling"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8 w=1 l=0.5", "R1 D X VSS res_high_po_0p35 l=5"]
