# expect: cascode rule: member MPC gives no node
# A cascode row, and the second member names no node
name = "rejected_cascode_without_node"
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
node = "PD"

[[member]]
letter = "B"
name = "MPC"
drain = "O"
