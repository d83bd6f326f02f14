# expect: cell "follower" is not described in this block
# An instance of a cell that is not in the file
name = "unknown_cell"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
instances = ["U1 D G S VSS follower"]
