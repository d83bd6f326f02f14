# Followers at one and two times, each with a sink at three times inside
name = "scaled_nested"
kit = "sky130"
ports = ["VDD", "VSS", "IN", "OUTA", "OUTB", "BIAS"]
devices = [
    "MB BIAS BIAS VSS VSS nfet_01v8 w=2 l=1",
]
instances = [
    "FA OUTA IN BIAS VDD VSS follower",
    "FB OUTB IN BIAS VDD VSS follower scale=2",
    "FC OUTB IN BIAS VDD VSS follower scale=2",
]

[[cell]]
name = "follower"
ports = ["OUT", "IN", "BIAS", "VDD", "VSS"]
devices = [
    "MF VDD IN OUT VSS nfet_01v8_lvt w=4 l=0.5 nf=2",
]
instances = [
    "SK OUT BIAS VSS sink scale=3",
]

[[cell]]
name = "sink"
ports = ["D", "G", "VSS"]
devices = [
    "MN D G VSS VSS nfet_01v8 w=2 l=1 units=2",
]

[sizing]
target_k = 1.778
