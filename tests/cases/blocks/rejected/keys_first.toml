# expect: follows the keys
# A key written among the nets
name = "keys_first"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G w=1 S VSS nfet_01v8 l=0.5"]
