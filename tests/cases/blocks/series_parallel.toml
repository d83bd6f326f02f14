# Series-parallel MOS arrays and resistor strings, sizes at the limits
name = "series_parallel"
kit = "sky130"
ports = ["VDD", "VSS", "G", "MID", "TAP"]
devices = [
    "MR VDD G TAP VSS nfet_01v8_lvt w=3 l=1 series=8 units=2",
    "MF TAP G VSS VSS nfet_01v8 w=0.84 l=0.35 nf=2",
    "MW TAP G VSS VSS nfet_01v8 w=0.42 l=0.35",
    "MP TAP G VDD VDD pfet_01v8_lvt w=1 l=0.35",
    "MQ TAP G VDD VDD pfet_01v8 w=0.42 l=0.350",
    "RT VDD MID VSS res_high_po_0p35 l=5 series=2",
    "RB MID VSS VSS res_high_po_0p35 l=5 series=4 units=2",
    "RS TAP VDD VSS res_high_po_0p69 l=0.5",
    "RW TAP VSS VSS res_high_po_1p41 l=0.5 units=3",
]
