# expect: block name "other" differs from the file name "name_mismatch"
# The netlist is found by the file name
name = "other"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8 w=1 l=0.5"]
