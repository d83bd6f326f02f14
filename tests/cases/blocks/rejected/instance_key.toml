# expect: key "units" is not known for an instance
# An instance takes scale only
name = "instance_key"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
instances = ["U1 D G S VSS unit units=2"]

[[cell]]
name = "unit"
ports = ["D", "G", "S", "B"]
devices = ["M1 D G S B nfet_01v8 w=1 l=0.5"]
