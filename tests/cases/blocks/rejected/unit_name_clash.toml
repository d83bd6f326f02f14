# expect: name "M1_0" is also a unit of device M1
# Instance XM1_0 would be written twice
name = "unit_name_clash"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8 w=1 l=0.5"]
instances = ["M1_0 D G S VSS unit"]

[[cell]]
name = "unit"
ports = ["D", "G", "S", "B"]
devices = ["M1 D G S B nfet_01v8 w=1 l=0.5"]
