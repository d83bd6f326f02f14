# M1 of a folded follower (lvt nfet 70/0.35 in four fingers) in an isolated p-well over deep n-well,
# its body on its own source N through the p-tap ring, and the n-well ring tied to VNW
name = "follower_dnw"
kit = "sky130"
primitive = "pair"
device = "nfet_01v8_lvt"
w = 17.5
l = 0.35
pattern = "AAAA"
dummies = 1
ring = "N"
deep_nwell = "VNW"
ports = ["D", "G", "N", "VNW"]

[[member]]
letter = "A"
name = "M1"
units = 4
drain = "D"
gate = "G"
source = "N"
