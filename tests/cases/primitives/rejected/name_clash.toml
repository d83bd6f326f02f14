# expect: mirror rule: cascode name KP is used twice
# A member named like the cascode of another
name = "rejected_name_clash"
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
name = "KP"
drain = "O"
node = "PDC"
