# expect: cascode rule: the cascode of a pfet_01v8 mirror is a pfet, not nfet_01v8_lvt
# An nfet cascode over pfet units
name = "rejected_cascode_polarity"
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
device = "nfet_01v8_lvt"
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
node = "PDC"
