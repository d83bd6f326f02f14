# expect: the cell instantiates itself through outer -> inner -> outer
# Two cells that instantiate each other
name = "recursive"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
instances = ["U1 D G S VSS outer"]

[[cell]]
name = "outer"
ports = ["D", "G", "S", "B"]
instances = ["U2 D G S B inner"]

[[cell]]
name = "inner"
ports = ["D", "G", "S", "B"]
devices = ["M1 D G S B nfet_01v8 w=1 l=0.5"]
instances = ["U3 D G S B outer scale=2"]
