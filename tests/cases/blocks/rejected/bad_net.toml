# expect: "S-1" is not a plain name
# A net name with a minus sign
name = "bad_net"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S-1 VSS nfet_01v8 w=1 l=0.5", "M2 S G S-1 VSS nfet_01v8 w=1 l=0.5"]
