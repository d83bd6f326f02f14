# expect: W = 0.415 um is below 0.42 um per finger for nfet_01v8_lvt
# Width just below the lvt limit
name = "narrow_lvt"
kit = "sky130"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8_lvt w=0.415 l=1"]
