# expect: kit "nokit" is not known
# A kit that does not exist
name = "wrong_kit"
kit = "nokit"
ports = ["D", "G", "S", "VSS"]
devices = ["M1 D G S VSS nfet_01v8 w=1 l=0.5"]
