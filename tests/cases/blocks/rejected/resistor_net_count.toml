# expect: res_high_po_0p35 takes 3 nets
# A resistor written with a fourth net
name = "resistor_net_count"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["R1 D S VSS VSS res_high_po_0p35 l=5", "M1 D G S VSS nfet_01v8 w=1 l=0.5"]
