# a limits file whose mismatch row takes the mean of its samples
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
samples = 30
statistic = "mean"
