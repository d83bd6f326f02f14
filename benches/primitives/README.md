# Benches of the primitives

Each deck here instantiates one test cell by name, and `signoff run signoff/primitives.toml` runs it on the cell's extracted netlist at tt, ss_cold and ff_hot. Every figure is a printed row without a limit. The mirror decks write their currents to `currents.txt`, and `inset-bridge ratio-error` (the bench's `post`) turns them into the ratio error. It fails the run when a current is missing, repeated, garbled or not asked for.

| deck | cell | point | figures |
|---|---|---|---|
| `mirror_112.sp` | mirror_112 | 20 uA into the diode REF, outputs 0.3 V below and above V(REF) | `ratio_error_pct`, the largest \|Iout / (share x Iref) - 1\| |
| `mirror_mp.sp` | mirror_mp | N at 0.75 V, GP set for 17 uA out of N, O at 0.45 and 1.05 V, VKP from a pfet_01v8_lvt 1.5/1 diode at 10 uA | `ratio_error_pct` |
| `mirror_mn.sp` | mirror_mn | N at 0.75 V, E set for 36 uA into N, O at 0.45 and 1.05 V, VKN from an nfet_01v8_lvt 0.8/1 diode at 10 uA | `ratio_error_pct` |
| `csf_follower.sp` | csf_follower | S held at 0.6 V, each gate set for 20 uA in its device | `level_shift_n_mv` (GN - S), `level_shift_p_mv` (S - GP), `rout_ohm` at S |
| `csf_classab.sp` | csf_classab | GP held at 1.2 V and E at 0.5 V, each gate set for 20 uA in its device | `level_shift_n_mv` (VBN - E), `level_shift_p_mv` (GP - VBP), `rout_ohm` at E |
| `load_strings.sp` | load_strings | VCM at 0.9 V, OUTP and OUTN at 1.0 V, ring at 0 V | `string_p_kohm`, `string_n_kohm`, `string_ratio_error_pct` (R(OUTP) / R(OUTN) - 1) |

The gate of each device is found by a dc sweep and a `meas ... when`, so a current that the sweep cannot reach voids the run. The shunt currents of the mirror decks are the idle currents of MP and MN at tt in the plan's offset budget.

## Hand calculations

Each kind of figure is worked out at tt from `sizing/mos.table` (saturation records at |VDS| = 0.5 V, interpolated in the log of the current density) and the kit's resistor model, and compared with the row that `signoff run signoff/primitives.toml` printed at tt on the extracted cell.

**Ratio error without a cascode (mirror_112).** The channel-length term alone gives an output error of (gds/Id) x dV. MREF carries 20 uA in 4 um / 0.5 um, 2.5 uA a square, where nfet_01v8_lvt at L = 0.5 um has gds/Id = 0.192 /V. With dV = 0.3 V that is 5.8 %. The bench gives -4.71 % at 0.3 V below and +3.59 % at 0.3 V above, so the row reads 4.71 %. The hand figure is higher because gds falls as VDS rises from the reference's 0.65 V.

**Ratio error behind a cascode (mirror_mp).** A step dV at the output moves the cascode's source by dV x (gds/gm) of the cascode, and the unit below turns that into (gds/Id) of the unit times the step. KP carries 17 uA in 40/0.35, 0.149 uA a square, with gm/Id = 14.2 /V and gds/Id = 1.17 /V (pfet_01v8_lvt, VSB = 0.3 V), so PD moves by 0.3 x 1.17 / 14.2 = 24.7 mV. MP at 0.099 uA a square has gds/Id = 0.276 /V, which gives 0.68 %. The row reads 0.63 %. The same sum for mirror_mn (KN at 0.315 uA a square, gm/Id = 21.5 /V and gds/Id = 0.370 /V, MN at 0.63 uA a square with gds/Id = 0.320 /V) gives 0.17 % against a row of 0.25 %.

**Level shift.** The shift of each device is its VGS at 20 uA. In csf_classab the nfet's body is on its source, and 20 uA in 12/0.35 is 0.583 uA a square, where nfet_01v8_lvt has VGS = 568.5 mV at VSB = 0. The row reads 568.0 mV. In csf_follower the nfet's body is on VSS and S sits at 0.6 V, so VSB = 0.6 V gives VGS = 659 mV against a row of 650.8 mV (its VDS is 1.2 V, against the table's 0.5 V).

**Output resistance.** At E of csf_classab the nfet is a source follower with its body on its source and the pfet is a drain, so r = 1 / (gm_n + gds_n + gds_p). At 0.583 uA a square, gm/Id = 19.0 /V and gds/Id = 0.325 /V for the nfet and gds/Id = 0.876 /V for the pfet, which gives 1 / (380 + 6.5 + 17.5 uS) = 2475 Ohm. The row reads 2493 Ohm. At S of csf_follower both devices are followers, with gm/Id of 19.5 /V (nfet, VSB = 0.6 V) and 10.8 /V (pfet, taken at VSB = 0.6 V, the table's largest, for its 1.2 V) and gds of 6.6 and 18.8 uS, so r = 1 / (390 + 216 + 25 uS) = 1584 Ohm. The row reads 1408 Ohm. The hand figure leaves out the body transconductance of both devices, which is about a tenth of the total.

**String resistance (load_strings).** A res_high_po_1p41 unit is an end resistance of 254.77 Ohm (`rcon`, contacts included) and a body of 230.05 Ohm per um of length (`rsheet`), which is 324 Ohm a square at 1.41 um. Four units of 5.4 um are 4 x (254.77 + 1242.3) = 5988 Ohm at the model's reference of 1.4 V across a unit. The end resistance rises at lower voltage, by the model's voltage coefficients taken at 25 mV a unit: 1 + 0.0139 + 0.0496 - 0.0303 = 1.033, or 8.4 Ohm a unit, so the string is 6.02 kOhm. The metal between the units and the pins is not in the extracted netlist (signoff's default parasitics are capacitance only), so it adds nothing here. The row reads 6.086 kOhm.

**Ratio error between the strings.** Both strings hold four units of one size at the same voltage, and the extracted netlist holds no wire resistance, so the hand figure is 0 and the row reads 0 %.
