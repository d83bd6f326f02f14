# expect: missing field `ports`
# A block without its port list
name = "missing_ports"
kit = "sky130"
devices = ["M1 D G S VSS nfet_01v8 w=1 l=0.5"]
