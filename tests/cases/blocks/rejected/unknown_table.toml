# expect: unknown field `layout`
# Tables other than cell and sizing are refused
name = "unknown_table"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8 w=1 l=0.5"]

[layout]
rows = 2
