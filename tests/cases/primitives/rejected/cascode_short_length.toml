# expect: pfet_01v8_lvt: L = 340 nm is below the library's 350 nm
# A cascode shorter than the library draws
name = "rejected_cascode_short_length"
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
l = 0.34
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
