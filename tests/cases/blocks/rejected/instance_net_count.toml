# expect: cell unit has 4 ports, 3 nets given
# An instance with one net short of its cell
name = "instance_net_count"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8 w=1 l=0.5"]
instances = ["U1 D G S unit"]

[[cell]]
name = "unit"
ports = ["D", "G", "S", "B"]
devices = ["M1 D G S B nfet_01v8 w=1 l=0.5"]
