# expect: nets "VSS" and "vss" differ only in case
# SPICE folds case, so these two nets would be one
name = "case_clash"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8 w=1 l=0.5", "M2 D G S vss nfet_01v8 w=1 l=0.5", "M3 D G vss VSS nfet_01v8 w=1 l=0.5"]
