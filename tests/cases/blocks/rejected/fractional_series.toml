# expect: series = "1.5" is not a positive integer
# Half a unit in series
name = "fractional_series"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8 w=1 l=0.5 series=1.5"]
