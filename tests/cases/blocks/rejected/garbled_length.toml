# expect: w = "1u" is not a length in um
# A SPICE unit suffix on a width
name = "garbled_length"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8 w=1u l=0.5"]
