# expect: W = 0.835 um over 2 fingers is below 0.42 um per finger
# Enough width for one finger, too little for two
name = "narrow_fingers"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS pfet_01v8 w=0.835 l=1 nf=2"]
