# The followers' lvt nfet shunt MN and its copy MNC, 20/0.35 each, with lvt cascodes KN and KNC of 40/0.35
name = "mirror_mn"
kit = "sky130"
primitive = "mirror"
device = "nfet_01v8_lvt"
w = 2.5
l = 0.35
fingers = 2
ratio = "1:1"
units = 8
pattern = "ABBAABBA"
gate = "E"
source = "VSS"
ring = "VSS"
dummies = 1
ports = ["N", "O", "ND", "NDC", "E", "VKN", "VSS"]

[cascode]
device = "nfet_01v8_lvt"
w = 5.0
l = 0.35
fingers = 2
gate = "VKN"

[[member]]
letter = "A"
name = "MN"
drain = "N"
node = "ND"

[[member]]
letter = "B"
name = "MNC"
drain = "O"
node = "NDC"
