# expect: cascode rule: node VDD of member MP is also the source or ring net
# A node on the shared source shorts the unit
name = "rejected_node_on_source"
kit = "sky130"
primitive = "mirror"
device = "pfet_01v8"
w = 2.0
l = 0.35
fingers = 2
ratio = "1:1"
units = 4
pattern = "ABBA"
gate = "GP"
source = "VDD"
ring = "VDD"

[cascode]
device = "pfet_01v8_lvt"
w = 1.0
l = 0.35
fingers = 2
gate = "VKP"

[[member]]
letter = "A"
name = "MP"
drain = "N"
node = "VDD"

[[member]]
letter = "B"
name = "MPC"
drain = "O"
node = "PDC"
