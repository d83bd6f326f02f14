# expect: block "empty_block" has no devices and no instances
# Ports but nothing inside
name = "empty_block"
kit = "sky130"
ports = ["D"]
devices = []
