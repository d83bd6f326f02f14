# expect: does not parse
# Truncated description
name = "truncated"
kit = "sky130"
ports = ["D", "G"
