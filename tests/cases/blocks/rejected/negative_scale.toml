# expect: scale = "-2" is not a positive integer
# A negative scale on an instance
name = "negative_scale"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
instances = ["U1 D G S VSS unit scale=-2"]

[[cell]]
name = "unit"
ports = ["D", "G", "S", "B"]
devices = ["M1 D G S B nfet_01v8 w=1 l=0.5"]
