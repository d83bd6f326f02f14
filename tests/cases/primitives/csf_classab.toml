# Floating class-AB pair of the folded follower (xfp and xfn), 12/0.35 each: the pfet from GP to E
# with its body on GP, the nfet from E to GP with its body on E in an isolated p-well over deep n-well
name = "csf_classab"
kit = "sky130"
primitive = "complementary"
ports = ["E", "GP", "VBP", "VBN", "VDD"]

[nfet]
device = "nfet_01v8_lvt"
w = 3.0
l = 0.35
fingers = 4
drain = "GP"
gate = "VBN"
source = "E"
ring = "E"
deep_nwell = "VDD"

[pfet]
device = "pfet_01v8_lvt"
w = 3.0
l = 0.35
fingers = 4
drain = "E"
gate = "VBP"
source = "GP"
ring = "GP"
