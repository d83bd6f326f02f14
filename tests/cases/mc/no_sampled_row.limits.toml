# a limits file whose mismatch row takes no samples
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "offset"
figure = "mismatch.offset_pct"
min = -10
max = 10
