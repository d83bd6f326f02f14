# expect: nfet_01v8 takes 4 nets
# The body net is left out
name = "device_net_count"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S nfet_01v8 w=1 l=0.5", "M2 D G S VSS nfet_01v8 w=1 l=0.5"]
