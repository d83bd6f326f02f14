# Candidate at the followers' design point, sized on the synthetic table
[sizing]
table = "tests/cases/sizing/mos.table"
vdd = 1.8
input_full = 0.3          # V, |Vx| and |Vy| at full scale
core = 0.75               # V, X, S5 and S6 at Vx = 0
body = 0.85               # V, VBODY
overdrive = 0.32          # V, gate level = core + VT(M5 at VBODY) + overdrive
output_level = 0.9        # V, VCM of the output loads
r_load = { model = "res_high_po_0p35", l = 5.0, series = 1 }
c_out_ff = 175            # per output: 100 load, 20 wiring, 55 drains
triode = { device = "nfet_01v8_lvt", w = 4.0, l = 1.0 }

# one unit cell (CSF_B, CSF_C); CSF_A has every device doubled and one loop
[sizing.follower]
ib1 = 50e-6
iq = 25e-6
isf = 30e-6
c_node_ff = 130
c_drain_ff = 120          # D without SF and CF
cf = { device = "pfet_01v8", w = 22, l = 10, ff_per_um2 = 7.2 }   # across SF, gate on D
m1 = { device = "nfet_01v8_lvt", w = 70, l = 0.35 }
ib1_source = { device = "pfet_01v8_lvt", w = 320, l = 1 }
ib1_sink = { device = "nfet_01v8", w = 20, l = 1 }
mp = { device = "pfet_01v8", w = 60, l = 0.35 }
mn = { device = "nfet_01v8_lvt", w = 20, l = 0.35 }
kp = { device = "pfet_01v8_lvt", w = 40, l = 0.35 }
kn = { device = "nfet_01v8_lvt", w = 40, l = 0.35 }
sf = { device = "nfet_01v8_lvt", w = 64, l = 0.35 }
floating_p = { device = "pfet_01v8_lvt", w = 12, l = 0.35 }   # each at isf/2 idle
floating_n = { device = "nfet_01v8_lvt", w = 12, l = 0.35 }

# degenerated lvt pair with poly loads to VDD
[sizing.driver]
input = { device = "nfet_01v8_lvt", w = 32, l = 0.5 }
tail = 27e-6
r_load = { model = "res_high_po_0p35", l = 19.1, series = 1 }
r_deg = { model = "res_high_po_0p35", l = 67.0, series = 1 }

# branches outside the follower cells, idle current each
[sizing.budget]
other = [
    { name = "N-bias shifters and the core and gate-level replicas", current = 60e-6 },
    { name = "gate driver with its common-mode loop", current = 60e-6 },
    { name = "VCM divider, VBODY and IBIAS", current = 60e-6 },
]
