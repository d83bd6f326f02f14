# expect: cascode rule: node VKP of member MP is also the cascode gate
# A node on the cascode gate
name = "rejected_node_on_cascode_gate"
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
node = "VKP"

[[member]]
letter = "B"
name = "MPC"
drain = "O"
node = "PDC"
