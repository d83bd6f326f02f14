# The followers' pfet shunt MP and its copy MPC, 60/0.35 each, with lvt cascodes KP and KPC of 40/0.35
name = "mirror_mp"
kit = "sky130"
primitive = "mirror"
device = "pfet_01v8"
w = 7.5
l = 0.35
fingers = 2
ratio = "1:1"
units = 8
pattern = "ABBAABBA"
gate = "GP"
source = "VDD"
ring = "VDD"
dummies = 1
ports = ["N", "O", "PD", "PDC", "GP", "VKP", "VDD"]

[cascode]
device = "pfet_01v8_lvt"
w = 5.0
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
node = "PDC"
