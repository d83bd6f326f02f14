# expect: net "MR_b0_1" has the form of an inner net of the series device MR
# A net named like the first joint of a series string
name = "inner_net_clash"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["MR D G S VSS nfet_01v8 w=1 l=1 series=2", "M1 MR_b0_1 G S VSS nfet_01v8 w=1 l=1", "M2 MR_b0_1 G S VSS nfet_01v8 w=1 l=1"]
