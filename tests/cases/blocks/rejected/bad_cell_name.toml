# expect: cell "2stage" is not a plain name
# A cell name that starts with a digit
name = "bad_cell_name"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8 w=1 l=0.5"]

[[cell]]
name = "2stage"
ports = ["D"]
devices = ["R1 D D D res_high_po_0p35 l=1"]
