# expect: cascode rule: cascode gate VDD is the source or ring net
# The cascode gate on the rail, which holds every cascode off
name = "rejected_cascode_gate_on_ring"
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
gate = "VDD"

[[member]]
letter = "A"
name = "MP"
drain = "N"
node = "PD"

[[member]]
letter = "B"
name = "MPC"
drain = "O"
node = "PDC"
