# inset-bridge

inset-bridge is a Rust library that draws SKY130 analog layout primitives and writes every view of a cell from one cell database: GDS, LEF and a SPICE subcircuit from our own netlister. Its first block is a four-quadrant multiplier in the modified bridged-triode scheme of "±0.5V ~ ±1.5V VHF CMOS LV/LP Four-Quadrant Analog Multiplier in Modified Bridged-Triode Scheme" (Li and Cha), on a single 1.8 V supply, meant to sit beside an oscillator as a modulator or mixer cell.

The cells are matched device pairs in one row, common-centroid arrays of several rows, ratioed mirror arrays with an optional cascode row, complementary nfet and pfet pairs, and interleaved strings of poly resistors, each with end dummies and a guard ring. The central one is `triode_nlvt`, the triode pair M5 and M6 of the multiplier: two nfet_01v8_lvt devices of two 2/1 units each, placed ABBA with end dummies, sharing the drain X, inside a closed p-tap ring tied to the body net BODY. The multiplier exists as a schematic netlist (`blocks/mbts_multiplier.toml`), which `signoff` judges with its dc, ac, loop and mismatch benches at all nine corners; its layout is not drawn yet, so its rows stay open in `signoff/pending`.

## Building and testing

| command | what it does |
|---|---|
| `make` | builds every test cell under `tests/cases/patterns/` and `tests/cases/primitives/` into `build/primitives/` (GDS, LEF and SPICE), then netlists every `blocks/NAME.toml` into `build/NAME/NAME.spice` |
| `make check` | runs our layout checks (centroid, end dummies, guard rings) on every test cell that `make` built |
| `make planted` | builds pattern cells from copies of the library with planted bugs: a wiring bug that the centroid check must fail, and a placement bug that the build must refuse |
| `make test` | `make check`, `make planted`, `cargo test`, the tests of the characterisation scripts, then `signoff run` on `signoff/primitives.toml` and `signoff/mbts_multiplier.toml`; it fails when any of them fails |
| `make characterise` | reruns the device characterisation and rewrites `sizing/mos.table` (about a minute, not part of `make test`) |
| `make mc` | runs the mismatch bench on 500 seeds at tt and fs_hot and rewrites `mc/report.txt` (about an hour on three cores, not part of `make test`) |
| `make crossings` | runs the dc bench at the crossings of passives against transistors in `signoff/mbts_multiplier_crossings.toml`, and fails when a row misses there (about a minute on two cores, not part of `make test`) |

`make test` is the test command, and `.ci/run` runs it from a clean clone.

The project needs `signoff`, the machine's sign-off command, together with the tools it drives (Magic, Netgen, KLayout and ngspice) and the sky130A kit under `$PDK_ROOT`. A design is signed off only when the last line of its `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row, cell and fault of the specification that is not built or not met yet. No release is cut while that list holds a row.

The crates gds21 and lef21 are used at version 0.2.0, as served by the registry.

## Cell descriptions

A cell is described in a TOML file. The triode pair reads:

```toml
name = "triode_nlvt"
kit = "sky130"
primitive = "pair"
device = "nfet_01v8_lvt"   # nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt or pfet_01v8_hvt
w = 2.0                    # um per finger, at least 0.42
l = 1.0                    # um, at least 0.35
pattern = "ABBA"
dummies = 1                # dummy fingers at each end of every row, at least 1
ring = "BODY"              # net of the guard ring and body of every device
# deep_nwell = "VNW"       # nfet only: an isolated p-well over deep n-well, its n-well ring on this net
ports = ["X", "G5", "S5", "G6", "S6", "BODY"]

[[member]]
letter = "A"
name = "M5"
units = 2
drain = "X"
gate = "G5"
source = "S5"
```

with a second `[[member]]` for B. `fingers` (default 1) gives the fingers of one unit. `dummies` defaults to 1, and `dummies = 0` or `false` is refused by the end-dummy rule, because every matched row has a dummy at each end. `primitive = "array"` draws a pattern of several rows. Without `ports`, the ports follow the members' drain, gate and source nets and then the ring net.

Build one cell with `target/release/inset-bridge build DESCRIPTION.toml FOLDER`. Everything is checked and drawn before the first file is written, so a rejected description leaves nothing behind. The first line of its output names the placement of the rows' diffusion breaks (see below).

## Placement strings

A pattern is a row of letters, one per unit, and rows are separated by a slash. It is accepted when every device has the number of units that its description asks for and, for every device, the sum of its doubled unit coordinates equals its unit count times the doubled centre of the array (design review DR-8). Some examples:

| pattern | result |
|---|---|
| ABBA, BAAB, ABABBABA, ABAABA, ABBAAAB | accepted, drawn as one row |
| ABBA/BAAB, AB/BA, ABCCBA/CBAABC, ABA/ABA, AABA/ABAA | accepted, drawn as an array of several rows (`primitive = "array"`) |
| ABAB | rejected, the A and B centroids are one unit pitch apart |
| ABA/BAB | rejected, the A and B centroids lie on different rows |

The accepted cells are `tests/cases/patterns/*.toml`, and `tests/cases/patterns/rejected/` holds one description for each kind of refusal, with the expected error on its first line.

## How a pair or an array is drawn

The drawing is composed from three parts of `src/tiler.rs`: a device row, the routing tracks above and below it, and the ring around a group of rows. Each unit is a finger stack. Units are turned so that neighbours share a source or drain region wherever their nets allow, and the diffusion is broken only where no orientation shares. The end dummies stand on the diffusion of the unit beside them, so the end units see the same diffusion length and poly neighbours as the inner ones. Every region of a dummy finger is on the net of the region it shares, so no current flows through it, and its gate is tied to the ring in local interconnect, level with the gate contacts. The netlist writes each dummy finger as a device with its gate and body on the ring net and its source and drain on the shared net.

Sources and drains rise in metal 1 to metal 2 tracks below their row, gates to tracks above it, one track a net and row. A net with more than one track (a diode, or a net that several rows share) joins them with a metal 1 spine left of the rows. Tracks run out over the ring to the left edge, where the first track of each net carries its pin on metal 2. An array stacks its rows with the first pattern row on top, on one row pitch: the lowest track of the row with the most tracks below sits one track pitch above the highest track of the row with the most tracks above. A row with fewer tracks keeps the same pitch, because uneven rows would move the centroids vertically (AAA/ABA/AAA, whose middle row has more tracks, came out 180 nm apart when each row was packed against the one below). Every row is centred on the widest. The ring is tap, local interconnect and metal 1, closed on all four sides, and carries its pin on metal 1. A pfet cell sits in an n-well that encloses its n-tap ring.

| cell | device | units | pattern | ring |
|---|---|---|---|---|
| triode_nlvt | nfet_01v8_lvt, W/L = 2/1 | 2 + 2 | ABBA | p-tap, BODY |
| diffpair_n | nfet_01v8, W/L = 1/0.5, two fingers a unit | 4 + 4 | ABABBABA | p-tap, VSS |
| mirror_plvt | pfet_01v8_lvt, W/L = 2/0.5 | 2 + 2 | ABBA | n-tap in n-well, VDD |
| mirror_phvt | pfet_01v8_hvt, W/L = 2/0.35, two fingers a unit | 2 + 2 | ABBA | n-tap in n-well, VDD |
| pair_p | pfet_01v8, W/L = 1/0.35 | 2 + 2 | BAAB | n-tap in n-well, VNW |
| triode_cc | nfet_01v8_lvt, W/L = 2/1 | 4 + 4 | ABBA/BAAB | p-tap, BODY |
| diffpair_cc | pfet_01v8, W/L = 1/0.5, two fingers a unit, two dummy fingers | 2 + 2 | AB/BA | n-tap in n-well, VNW |
| mirror_3cc | nfet_01v8, W/L = 1/1, two fingers a unit | 4 + 4 + 4 | ABCCBA/CBAABC | p-tap, VSS |
| triode_dnw | nfet_01v8_lvt, W/L = 2/1 | 2 + 2 | ABBA | p-tap, BODY, over deep n-well with an n-tap ring on VNW |
| follower_dnw | nfet_01v8_lvt, W/L = 17.5/0.35 (M1 of a folded follower, 70/0.35 in all) | 4 | AAAA | p-tap on the source N, over deep n-well with an n-tap ring on VNW |
| split_abaaba | nfet_01v8_lvt, W/L = 1/0.5, drains DA and DB, source S | 4 + 2 | ABAABA | p-tap, VSS |
| split_aba_aba | pfet_01v8_lvt, W/L = 1/0.5, three fingers a unit, drains DA and DB, source S | 4 + 2 | ABA/ABA | n-tap in n-well, VNW |
| split_aaba_abaa | nfet_01v8_lvt, W/L = 1/0.5, drains DA and DB, source S | 6 + 2 | AABA/ABAA | p-tap, VSS |
| mirror_aba | pfet_01v8, W/L = 2/0.5, a 1:2 mirror with its diode in the middle | 2 + 1 | ABA | n-tap in n-well, VDD |
| onepitch_n | nfet_01v8, W/L = 1/0.5, drains DA and DB, source S | 4 + 3 | ABBAAAB | p-tap, VSS |

Every cell has one dummy finger at each row end unless the table says otherwise.

### Rows whose diffusion breaks

The pattern rule counts units, so it holds on the drawing only while every unit stands on the same pitch. A break adds a second region and the 270 nm diffusion space of difftap.3 to the gate pitch, 560 nm in all, and moves every unit after it. In ABAABA with the drains apart and the source shared, the fewest breaks cut the row as AB, AAB and A. The A units then lie behind 1 break on average and the B units behind 0.5, so the drawn centroids part by 280 nm although the pattern passes.

The compiler therefore draws the rows in each of three placements and keeps the narrowest whose drawn centroids coincide, the earlier one in this table among equal widths:

| placement | breaks | available |
|---|---|---|
| fewest breaks | the fewest that the nets allow in every row | always |
| mirrored breaks | a row and the row that holds its letters in reverse order are turned as mirror images, so their breaks mirror each other. A row that reads the same both ways is turned symmetrically about its middle, and a middle unit whose two ends are on different nets is cut off on both sides. | when every row reads the same both ways or has a partner that reverses it |
| one pitch | a break after every unit | always |

So we chose symmetric breaks, with one pitch as the fallback for the rows that cannot be mirrored. Because rows differ in width only by their breaks and each row is centred, a row whose breaks mirror its partner's adds nothing to the members' centroids. The centroid of every member is computed from the drawn channels (poly over diffusion) of each placement before anything is written, with the exact arithmetic of our centroid check. When no placement coincides, the build is refused with an error that names the pattern and, for each placement, the two members furthest apart and their distance, and nothing is written. On one pitch every unit's gates sit at its column and row times a fixed pitch, so one pitch gives coinciding centroids for every pattern that the rule accepts, and no accepted pattern reaches that refusal. `tests/faults/fewest_breaks.sh` shows the refusal on a real description (below). `tests/placement.rs` builds every accepted pattern of up to eight units in one row, two rows of up to four, three rows of three and three members in six units, each with four sets of drain and source nets (552 descriptions), and the centroid check reads 0 nm on every GDS.

The choice costs the ten earlier cells nothing: each of them coincides with the fewest breaks and is drawn as before, with the same shapes (a klayout dump of every layer before and after), netlist and LEF. One pitch would have widened their rows by 0.56 um (diffpair_cc, pair_p) to 3.92 um (diffpair_n). For the cells that need it, `make` of this commit printed:

| cell | drawn | rows | fewest breaks | one pitch |
|---|---|---|---|---|
| split_abaaba | mirrored breaks, 2 breaks | 7.73 um | 7.73 um, MA and MB 280 nm apart | 9.41 um |
| split_aba_aba | mirrored breaks, 2 breaks | 9.54 um | 9.54 um, MA and MB 280 nm apart | 10.1 um |
| split_aaba_abaa | mirrored breaks, 2 breaks | 5.59 um | 5.59 um, MA and MB 280 nm apart | 6.71 um |
| mirror_aba | mirrored breaks, 2 breaks | 5.36 um | 4.8 um, MOUT and MREF 280 nm apart | 5.36 um |
| onepitch_n | one pitch, 6 breaks | 10.76 um | 7.96 um, MA and MB 186.667 nm apart | 10.76 um |

The widths are those of the diffusion from the first dummy to the last. In `mirror_aba` the diode's two ends are REF and VDD, so it can share with at most one neighbour, and it is cut off on both sides, which puts the breaks at both ends of the row. ABBAAAB reads differently from each end and has no mirrored placement, so `onepitch_n` stands every unit on its own diffusion.

With `deep_nwell`, the p-tap ring stands in an isolated p-well: deep n-well (64/18) under the ring and everything inside it, and around it an n-tap ring in an n-well annulus that overlaps the deep n-well's edge, pinned on metal 1 as the named net (`src/deepwell.rs`). The distances come from the kit's rules dnwell.2, dnwell.3, nwell.5, nwell.6, nwell.7 and nsd.7, and the tests of `src/deepwell.rs` check them on a sample cell. The body net is then a port of its own, apart from the substrate. `triode_dnw` is the triode pair so drawn, and `follower_dnw` is one device whose ring is its own source, as M1 of each folded follower needs. In the extracted netlists of `signoff run signoff/primitives.toml` every device body of both cells is the ring net, and the junctions between the p-well, the deep n-well and the substrate appear only as wiring capacitance (12.3 fF from BODY to VNW in `triode_dnw`), not as diodes. The cells tie no substrate contact of their own; a block that places them provides it.

Two printed rows characterise the cells after extraction at the three corners of their specification: `triode_k`, the differential current of the triode pair over Vds times the gate split (benches/primitives/triode_pair.sp), and `mirror_copy_error`, the copy error of the pfet mirror at 20 uA (benches/primitives/mirror.sp). At tt the triode row reads 1020.6 uA/V2 on the extracted cell (`signoff run signoff/primitives.toml`). As a second simulation, the planning triode study gives K = 173.3 uA/V2 for one 2/1 device behind gx x gy = 0.35 at tt (`studies/README.md`), which is a beta of 173.3 / 0.35 x 2 = 990 uA/V2 for two units, 3 % below the row at a somewhat different bias. The mirror row reads 5.8 % at tt, 1.3 % at ss_cold and 14.1 % at ff_hot, where the output sits 0.9 V below VDD against a diode drop of about half that.

The locked specification of the primitives has no binding row, and signoff's spec check refuses a configuration without one, so that check stays open in `signoff/pending` with a 'tool:' reason.

## Mirror arrays, complementary pairs and resistor arrays

Three more primitives are built on the same rows, tracks and rings. Their test cells are `tests/cases/primitives/*.toml`, sized for the folded follower and the loads of the multiplier, and `tests/cases/primitives/rejected/` holds one refused description for each rule, with the expected error on its first line. A refused description writes nothing.

| cell | primitive | devices | pattern | size |
|---|---|---|---|---|
| mirror_mp | mirror | MP and MPC, pfet_01v8 60/0.35 each in 4 units of two 7.5 um fingers, with pfet_01v8_lvt cascodes KP and KPC of 40/0.35 | ABBAABBA, both rows | 16.84 x 19.72 um |
| mirror_mn | mirror | MN and MNC, nfet_01v8_lvt 20/0.35 each in 4 units of two 2.5 um fingers, with nfet_01v8_lvt cascodes KN and KNC of 40/0.35 | ABBAABBA, both rows | 16.73 x 14.61 um |
| mirror_112 | mirror | MREF (a diode on REF), MOUT1 and MOUT2, nfet_01v8_lvt, 1:1:2 in units of two 1 um fingers at L = 0.5 um | CABC/CBAC | 11.35 x 9.59 um |
| csf_follower | complementary | nfet_01v8_lvt and pfet_01v8_lvt, 12/0.35 each in four 3 um fingers, sources joined on S | one row each | 7.425 x 13.055 um |
| csf_classab | complementary | the floating class-AB pair, pfet_01v8_lvt (GP to E, body GP) and nfet_01v8_lvt (E to GP, body E over deep n-well), 12/0.35 each | one row each | 9.705 x 20.02 um |
| load_strings | resistor | the two loads RLP (OUTP to VCM) and RLN (OUTN to VCM), each four res_high_po_1p41 units of l = 5.4 um | ABBAABBA | 20.43 x 15.47 um |

The sizes are those of the LEF that `make` writes.

### Ratioed mirror arrays

A mirror is described by one unit (`device`, `w`, `l`, `fingers`), a `ratio` with the reference first, the total `units`, a pattern, the shared `gate` and `source`, and one `[[member]]` a letter with its `drain`. With a `[cascode]` table (device, size and gate), every unit gets one cascode unit stacked above it in a row of its own with the same pattern, and each member names the `node` between its units and their cascodes. Cascode units take their member's name with K for the leading M, so MP's cascodes are KP. The cascode row sits inside the same ring, one track pitch above the unit row, with its own end dummies and implant and threshold layers (an lvt cascode over a plain unit row keeps the kit's lvtn spacings). Both rows are placed by the drawn-centroid choice above, and the checks judge them as two groups.

The compiler refuses a ratio that the unit count cannot give (1:1:2 takes a multiple of 4 units), a ratio with more or fewer parts than members, a member whose gate is not the shared gate, two members on one drain, a node without a cascode or a cascode without every node, a node on another net of the cell, and a cascode of the other polarity. In `mirror_mp` the cascode row needs a break between every A and B, because the nodes PD and PDC differ, and the breaks of ABBAABBA fall symmetrically. Its end dummies share PD, so PD carries one dummy junction more than PDC.

### Complementary pairs

A complementary pair is an `[nfet]` and a `[pfet]` table, each with its size, drain, gate, source and `ring` (the body), and optionally `deep_nwell` on the nfet. Each device is a one-member row with its end dummies in its own ring, the pfet in an n-well with its n-tap ring, the nfet in a p-tap ring, or in an isolated p-well over deep n-well. The pfet row stands above the nfet row. Every net that the two leave in separate pieces is joined by a metal 1 spine left of both rings, which the metal 2 tracks reach through a via, and each net has one pin at the left edge. The spines sit outside the rings, because a metal 2 line between the rings would cross the tracks inside them. The joining follows from the nets, and `build` names it: source to source (`csf_follower`) or the floating class-AB pair, where the pfet's source and the nfet's drain are one net and the pfet's drain and the nfet's source another (`csf_classab`). Two nfets or two pfets, devices that share no net, `deep_nwell` on the pfet, both rings on one net and a gate on a ring net are refused.

### Unit resistor arrays

A resistor array is one res_high_po unit (`w` and `l` in um) and one `[[string]]` a letter, with its unit count and its two `ends`. The unit is a p+ poly body under the poly resistor marker, with a 2.08 um head at each end holding contact slots from the marker's edge, inside RPM and nitride poly cut. Widths are the five that the kit models (0.35, 0.69, 1.41, 2.85 and 5.73 um), and a unit is at least 0.5 um long. Every unit stands on one pitch (the width plus 0.5 um), and unit k of a string starts at the head where unit k - 1 ends, so the joints run on metal 2 tracks above and below the row. The end unit of every row is a dummy with both heads tied to the ring in local interconnect, and the whole array sits inside a p-tap ring that is the body of every unit. The netlist writes one line a unit with the kit's model for the width, for example `XRLP_0 OUTP RLP_1 VSS sky130_fd_pr__res_high_po_1p41 l=5.4`, and each dummy with all three terminals on the ring. The LVS of signoff merges each string into one device and drops the dummies, and it compares the width and the merged length.

`load_strings` holds the two loads R_L of the plan. One unit of 1.41 x 5.4 um is 254.77 Ohm of contact plus 230.05 Ohm/um of body in the kit's model, 1497 Ohm at tt, so a string of four is 5.99 kOhm. We chose 1.41 um because the model's body mismatch of a unit is about 1.3 %, half that of 0.35 um, while the capacitance stays a quarter of a 2.85 um unit's, which matters for the output pole.

### Characterisation

Each new cell has a bench in `benches/primitives/`, run on its extracted netlist at the three corners of the primitives specification as printed rows without a limit. `benches/primitives/README.md` gives each bench's operating point and the hand calculation of each kind of figure at tt. `signoff run signoff/primitives.toml` of this commit printed at tt:

| row | tt | hand calculation |
|---|---|---|
| mirror_mp_ratio_error | 0.6253 % | 0.68 % |
| mirror_mn_ratio_error | 0.2519 % | 0.17 % |
| mirror_112_ratio_error | 4.7115 % | 5.8 % |
| csf_follower_shift_n | 650.82 mV | 659 mV |
| csf_follower_shift_p | 594.04 mV | not worked out |
| csf_follower_rout | 1408 Ohm | 1584 Ohm, without the body terms |
| csf_classab_shift_n | 568.03 mV | 568.5 mV |
| csf_classab_shift_p | 408.78 mV | not worked out |
| csf_classab_rout | 2493 Ohm | 2475 Ohm |
| load_string_resistance | 6.0862 kOhm | 6.02 kOhm |
| load_string_ratio_error | 0 % | 0 %, because the extraction holds no wire resistance |

The rows at ss_cold and ff_hot are in the same run's report. The load strings are extracted with signoff's default parasitics, capacitance only, so both strings hold the same four modelled units and the ratio error reads exactly 0. With `parasitics = "rc"` (a scratch run of this commit) the strings read 6.193 and 6.192 kOhm, 0.017 % apart, but that extraction adds the contact and local interconnect resistance of every head, which the kit's model already holds in its end resistance, so the row keeps the default. The specification's corners set no resistor corner, so the string resistance moves only with temperature (5.89 kOhm at ss_cold and 6.46 kOhm at ff_hot).

## Layout checks

Three invariants of the plan are not judged by `signoff`, so `inset-bridge check DESCRIPTION.toml CELL.gds [DESCRIPTION.toml CELL.gds ...]` (`src/checks/`) judges them on the written GDS. It finds each gate as poly over diffusion and traces its gate, source and drain through contacts, local interconnect and metal 1 and 2 to the labelled pins. The member of each unit comes from the nets it reaches, never from the placement that the compiler meant (design review R2-3). Which rings must exist comes from the description: its `ring`, and for `deep_nwell` the n-tap ring as well. A cell can hold several matched groups (the unit and cascode rows of a mirror, the two devices of a complementary pair). Every finger must then match exactly one member of all groups, centroids are compared within each group, every row's ends are judged on the rails of its own group, and each group's rings and deep n-well are judged on its own gates.

- **centroid**: the centroid of each member's units (gate centres) must coincide with every other member's on the 5 nm grid. It prints the largest distance of every cell and over all cells, and fails on any distance that is not zero.
- **dummies**: in every row of matched units, the finger at each end must be a dummy, with its gate on the ring net and its regions on that net or on the net of the region it shares with its neighbour.
- **rings**: every described ring is one closed loop of tap, contacts, local interconnect and metal 1, with no gap, on the net that the description gives it.

A resistor array is judged on its bodies, found as poly under the resistor marker. The poly is cut at each body so that its two heads are traced to nets on their own, and every body must have the described width and length under RPM. Units join strings only through the layout's connections: a string is the one chain of units from its first end to its second, through joints that join exactly two units, and a chain that is open, branches, is shorted or has the wrong unit count fails, as does a unit that is in no string and is no dummy. The strings' body centroids must coincide, the described number of units at each row end must be dummies with both heads on the ring net, and the p-tap ring is judged by the ring check.

A check that cannot read its input fails: a missing or garbled GDS, a GDS whose top cell is not the described one, a polygon that is not a rectangle, a ring net that the GDS lacks, or an odd argument count. `make check` runs all three on every built test cell, and all 21 pass with a centroid distance of 0 nm (the `make check` run of this commit).

`tests/checks.rs` plants faults in copies of built cells: the left end dummy removed, the right end dummy removed, a dummy whose gate is wired to G5, the B group moved one grid step, a ring with a one-grid-step gap, a ring side removed by `tests/faults/open_ring.py`, the whole tap of the ring removed, and a ring labelled with another net. Each must fail with its message, and two cells with unequal centroid distances, given in both orders, must report the larger. `make planted` runs two scripts, each of which applies a deliberate test bug to a copy of the library. `tests/faults/abab_wiring.sh` applies `tests/faults/abab_wiring.patch`, which draws the units ABAB while the netlist and the compiler's own record keep ABBA, so the compiler's centroid computation passes it. It builds `mirror_phvt` (ABBA) and requires the centroid check to report 1280 nm, one unit pitch of two fingers of 350 nm gates and 290 nm regions, worked out by hand in the script. `tests/faults/fewest_breaks.sh` applies `tests/faults/fewest_breaks.patch`, which lets the compiler try only the fewest breaks. It requires the build of `split_abaaba` to be refused at 280 nm, worked out by hand in the script, and to write nothing. The ring fault of `signoff/primitives.toml` runs `tests/faults/open_ring.py` on signoff's copy of `triode_nlvt` and requires the ring check to name the open ring; signoff's faults check shows it caught. `tests/planted.rs` requires every file under `tests/faults/` to say in its first three lines that it is a deliberate test bug, every patch's removed lines to stand in the file it patches and its added lines not to, and no file under `src/` to name a planted file.

## Block descriptions

A block is described, for now without layout, as lists of kit devices and subcell instances with their nets, one SPICE-like line each. `target/release/inset-bridge netlist blocks/NAME.toml FOLDER` writes it as `FOLDER/NAME.spice`, and the block's `name` must be its file name. A small block reads:

```toml
name = "replica"
kit = "sky130"
ports = ["VDD", "VSS", "G", "OUT"]
devices = [
    "MR OUT G VSS VSS nfet_01v8_lvt w=3 l=1 series=8 units=2",
    "RL VDD OUT VSS res_high_po_0p35 l=5 series=2",
]
instances = [
    "CS OUT G VSS sink scale=2",
]

[[cell]]
name = "sink"
ports = ["D", "G", "VSS"]
devices = ["MN D G VSS VSS nfet_01v8 w=2 l=1 units=2"]
```

A device line is the device name, its nets, the model and then its keys. The MOS models nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt and pfet_01v8_hvt take drain, gate, source and body, and each unit is written with the kit's source and drain areas and perimeters. The resistors res_high_po_0p35, res_high_po_0p69 and res_high_po_1p41 take the two ends and then the body.

| key | meaning | default |
|---|---|---|
| `w` | width of one unit in um, the width per finger times `nf` (MOS only) | required |
| `l` | length in um, at least 0.35 for MOS and 0.5 for resistors | required |
| `nf` | fingers of one unit, each at least 0.42 um wide (MOS only) | 1 |
| `units` | parallel branches | 1 |
| `series` | units in series in each branch | 1 |

The netlister writes one line per unit and never uses m=. A branch chains its units from the first end to the second (drain to source for MOS), and the inner nets of branch B are NAME_bB_1 up to NAME_bB_(series - 1), net J lying between units J - 1 and J of the branch. MR above is written as XMR_0 to XMR_15, with XMR_0 to XMR_7 in branch 0:

```
XMR_0 OUT G MR_b0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1
XMR_1 MR_b0_1 G MR_b0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1
```

Resistors are written with `l` only, because the kit's res_high_po models take their width from the model name. Every number is written back exactly as the description gives it, so `l=0.350` stays `0.350`.

An instance line is its name, one net for each port of the cell in the cell's port order, the cell and optionally `scale`. `scale=N` stands for the cell with every unit count multiplied by N, down through the cell's own instances, and is written once as a derived subcircuit named CELL_xN. CS above uses `sink_x2`, which holds four MN units. Every subcell comes before the subcircuit that uses it, and the block's own subcircuit comes last with `ports` as its ports. A `[sizing]` table is kept for the sizing code and ignored by the netlister. Any other table is refused.

A description is refused, and nothing is written, for an unknown model, a kit other than sky130, a wrong net count, a missing `w` or `l`, an unknown key, a count that is not a positive integer, a size below the limits in the table, a repeated name, an unknown cell, a cell that instantiates itself through any chain, a port that nothing inside its cell uses, a net that reaches only one terminal and is not a port, a name that is not plain, or a block or cell with no devices and no instances. SPICE ignores case and ngspice treats `gnd` as its global ground, so names that differ only in case, a net named gnd, and nets or instances named like the netlister's own inner nets and unit lines are refused as well. Every problem is reported with its cell and line, all at once. `tests/cases/blocks/rejected/` holds one description for each refusal, with the expected error on its first line. The block test (`tests/block.rs`) also runs both accepted cases in `tests/cases/blocks/` through ngspice at tt with the kit's combined library, which fails the test if the simulator refuses a line.

## The multiplier

`blocks/mbts_multiplier.toml` holds the whole block as kit devices and subcells, with its ports in the order VDD VSS XP XN YP YN OUTP OUTN IBIAS. It is the plan's circuit at the followers' design point, with the parts that the plan leaves open filled in.

| part | what is in the netlist |
|---|---|
| triode pair | M5 and M6, nfet_01v8_lvt 4/1 as two 2/1 units each, body on VBODY = 0.85 V |
| followers | `follower_core` (M1 70/0.35 at Ib1 = 50 uA with its return sink, MP 80/0.35 high-VT and MN 20/0.35 with cascodes, the shunt driver and the floating class-AB pair, and CF, a pfet_01v8 capacitor of 22/10 across the shunt driver, which compensates the loop); CSF_A is that cell at scale 2 with one loop, CSF_B and CSF_C add a `follower_copy` into OUTN and OUTP, and two unit copies of CSF_A's shunts go into both outputs |
| N-bias shifters | one for XP and one shared by CSF_B and CSF_C: an lvt pfet follower and a poly resistor whose drop runs either way, with a pfet capacitor from the input past the resistor; a quarter-size replica with an amplifier holds the core at 0.75 V |
| gate driver | the degenerated lvt pair with cascodes, poly loads (L = 29 um) with a small nfet capacitor each, pfet bleed and a common-mode loop, 27.5 uA tails; gy is fixed at about 0.73 |
| gate level | a diode-connected M5 replica (four 2/1 units in series) at 6.25 uA on the core replica |
| outputs | R_L of res_high_po_0p35 (L = 5 um) to VCM; an output common-mode loop senses the outputs' mean through two long poly resistors, and a slow pfet-pair amplifier (about 0.2 uA of tail) drives a sink that pulls VCM down until the mean sits at the 0.9 V tap on the nominal schematic. The loop can only pull VCM down, so in mismatch samples whose copies draw a net current out of the outputs the sink turns off and the outputs' mean falls well below 0.9 V |
| references and bias | a poly divider for 0.75, 0.85 and 0.9 V, and every current from IBIAS through lvt mirrors |

gy is fixed, so full scale follows beta over the corners. It is sized at the weakest corner with about 20 % to spare, so that it also holds where low resistors meet slow or skewed transistors at 125 C, which the nine corners do not pair (`make crossings`). `signoff run signoff/mbts_multiplier.toml` gives, on the schematic of the netlist of commit f4ff916:

| row | limit | tt | worst |
|---|---|---|---|
| full_scale | at least 150 mV | 318 mV | 185 mV at ff_hot |
| nonlinearity | at most 2 % | 0.72 % | 1.89 % at sf_cold, the largest residual on the dc bench's grid points, and missed at sf_cold between them (Vx between +0.05 and +0.1 V at \|Vy\| = 0.3 V) |
| supply_current | at most 1.2 mA | 1.077 mA | 1.136 mA at ff_hot |
| gain_model | within 20 % | +1.7 % | +8.9 % at ss_hot |
| bandwidth_x | at least 100 MHz | 141 MHz | 124 MHz at sf_cold |
| bandwidth_y | at least 100 MHz | 194 MHz | 145 MHz at sf_hot |
| offset (30 samples, 3 sigma) | within 10 % | -12.7 to 11.8 % | -23.9 % at fs_hot (missed) |

The figures hold at VDD = 1.8 V, IBIAS = 20 uA and inputs centred on VDD/2, and rows fail away from that point: at 5 % below 1.8 V the nonlinearity row fails at the cold corners and bandwidth_x at ss_cold, 10 % more IBIAS fails the supply row at ff_hot (every branch scales with the bias), and inputs centred 50 mV below VDD/2 fail the nonlinearity row at ss_cold.

`make crossings` gives 156.0 mV of full scale at ss 125 C with low resistors and 171.8 mV at fs 125 C with low resistors, where the gain model is +19.7 % and +11.5 %. The first netlist gave 128.6 and 141.5 mV there (design review DR-40).

`doc/attempts.rst` records how the netlist got there and what the missed rows need next, and `doc/design_review.rst` holds the review of the plan and of this netlist's departures from it (C-1 to C-5).

## The multiplier's dc bench

`benches/mbts/dc.sp` sweeps Vx and Vy over the 13 x 13 grid from -0.3 V to 0.3 V in 0.05 V steps. The inputs are driven differentially around VDD/2, IBIAS takes 20 uA from an ideal source tied to ground, and each output carries 100 fF, so the current of the VDD source is the block's own supply current. The deck writes `dc_surface.dat` into its run folder: a header line `vx vy vo isupply`, then one point a line in V, V, V and A, with Vo = v(OUTP) - v(OUTN).

After each run signoff calls `target/release/inset-bridge dc-fit FILE --block blocks/mbts_multiplier.toml --corner CORNER`, which fits Vo = K*Vx*Vy + Vos by least squares over the whole surface, takes the predicted K of that corner from the sizing code, and prints:

| figure | meaning |
|---|---|
| full_scale_mv | Vo at Vx = Vy = +0.3 V, signed |
| nonlinearity_pct | largest \|Vo - K*Vx*Vy - Vos\| over the surface |
| supply_current_ma | largest supply current over the surface |
| gain_model_error_pct | 100 * (K predicted / K fitted - 1) |
| vy_feedthrough_pct | largest \|Vo(0, Vy) - Vo(0, 0)\|, the term in Vy alone of design review DR-12 |
| gain_k_per_v | fitted K |
| offset_mv | fitted Vos |

Percentages are taken against the fitted full scale \|K\| * 0.09 V2. The 0.05 V grid does not sample the class-AB handover of CSF_B at sf_cold, where MP cuts off while the N side takes the current, and the residual between the grid's points at Vx = +0.05 and +0.1 V exceeds the nonlinearity row there. The command refuses a file with a missing, repeated or off-grid point, an unparsed line or a NaN, and a fit whose full scale is below 1 uV, and it names the file and the line. `--predicted-k K` in place of the block and corner takes a given K.

`cargo test` also runs the bench with ngspice on `tests/cases/dcfit/ideal_multiplier.spice`, a stand-in of ideal B sources with K = 1.6 per V.

`--corner` also takes a crossing of passives against transistors, such as `ss_hot_res_low`: the sizing code then takes the transistors of ss_hot and the resistors of the corner with low resistors at the same temperature (ff_hot). `signoff/mbts_multiplier_crossings.toml` adds the two crossings `ss_hot_res_low` and `fs_hot_res_low` (125 C, resistors and capacitors low) to the specification's corners, and `make crossings` runs the dc bench at those two alone, where every row of the bench must hold. Its `[vars]` name the netlist and the block description, so `tests/crossings.rs` runs the same configuration on two ideal stand-ins under `tests/cases/crossings/` whose K follows the kit's nfet mobility factor. In each, one crossing lands just under 150 mV (149.6 mV at fs in one, 148.5 mV at ss in the other) and must be reported as missed, and the other as met. A missing or garbled netlist and a missing block description fail.

The fault of M6 drawn at half width is a `[[fault]]` of `signoff/mbts_multiplier.toml`. `tests/faults/m6_half_width.patch`, a deliberate test bug, halves M6's width in a copy of the block description, and signoff's faults check requires the nonlinearity row to fail on the netlist built from it. With beta of M6 halved, I5 - I6 keeps a term in Vx alone that the fit cannot take up, and the hand calculation beside the entry gives 20/9 * Vov/gy, 95.3 % at tt. The patched netlist measures 106.0 % there, and in signoff's faults check 84 to 140 % at the nine corners (139.7 % at ss_hot). `tests/m6_fault.rs` runs the dc bench at tt on the description with and without the patch and holds the measured figure within 25 % of the hand figure computed from that run's own overdrive and gy.

## The multiplier's ac bench

`benches/mbts/ac.sp` drives one port at a time with the other port held at 0.3 V DC, with the supply, bias and 100 fF output loads of the dc bench. It prints the -3 dB frequency from the Vx port (bandwidth_x_mhz) and from the Vy port (bandwidth_y_mhz), the peak of each response above its 100 kHz gain, the impedance of CSF_B at S5 at 100 kHz and at 100 MHz (a 1 A ac current into S5 with both inputs at zero), and the pole of one output node with its load (a differential ac current into the outputs).

| figure | meaning |
|---|---|
| bandwidth_x_mhz, bandwidth_y_mhz | first fall of \|v(OUTP) - v(OUTN)\| 3 dB below its 100 kHz value |
| peaking_x_db, peaking_y_db | largest gain over the sweep above the 100 kHz gain |
| rout_s5_ohm, zout_s5_100mhz_ohm | \|Z\| at S5 at 100 kHz and 100 MHz (design review DR-11, DR-15) |
| output_pole_mhz, r_out_ohm | -3 dB point and low-frequency value of one output's load |

The output pole is the bench's hand check. The sizing code takes R_L across its sense resistor and 175 fF (`c_out_ff`, the 100 fF load and the copies' and sense resistors' share), which gives 162 MHz at tt, and the bench finds 162.9 MHz on the schematic. `doc/attempts.rst` has the figures at every corner next to the sizing code's.

On the netlist of commit f4ff916 (the `signoff run` above) the Vx response peaks by at most 1.41 dB (ss_cold) and the Vy response by at most 1.05 dB (fs_hot). CF in the followers took the Vx peaking up from 0.16 dB and the Vy peaking down from 2.77 dB, and the longer driver loads took bandwidth_y from 175 to 145 MHz at sf_hot, because they lower the pole at the triode gates. A scratch run of the bench at sf -40 C with high resistors, a crossing that the nine corners do not hold, gave 119.2 MHz of bandwidth_x and 144.3 MHz of bandwidth_y.

The netlister writes every MOS unit with the kit's own source and drain areas and perimeters (0.29 um diffusion strips, (nf+1)/2 drain strips and (nf+2)/2 source strips of W/nf each), so the schematic carries the junction capacitance that a layout will have at least.

## The multiplier's loop bench

Every folded follower closes a local loop around its node. M1 senses the node at its source, its drain D drives the gate of the shunt driver SF, and SF's source GP drives MP directly and MN through the floating pair, which return current to the node. CF, the pfet capacitor from D to GP, is a second path from D to GP beside SF. The output common-mode loop runs from the outputs through the sense resistors to the amplifier, whose output VCG drives the sink MCS on VCM, and back to the outputs through R_L. `benches/mbts/loop.sh` breaks each follower's loop at the gates of SF and CF together, in the three followers (XCSFA, XCSFB/XCORE and XCSFC/XCORE), and the common-mode loop at the gate of every unit of MCS, and measures the loop gain by Tian's method with the whole block around it. A path left unbroken would close the loop inside the break, so the bench would measure a different loop. It runs five points: idle (Vx = Vy = 0) and the four corners of the surface at +/-0.3 V, named pp, np, nn and pn after the signs of Vx and Vy. Supply, bias and output load are those of the dc bench. signoff runs the script once a corner as the `loop` bench. The script reads SIGNOFF_DIR, SIGNOFF_NETLIST and SIGNOFF_HEADER as signoff sets them and calls `target/release/inset-bridge` unless INSET_BRIDGE names another build. With those set by hand, `benches/mbts/loop.sh nn` runs a single point.

Two subcommands do the work. `inset-bridge loop-break NETLIST OUTPUT --top CELL --path XA/XB --pin DEVICE:PIN [--pin ...] --probe NAME` copies the subcircuits along the instance path under new names (CELL_NAME), so every other instance keeps its loop, and in the last copy moves the given pins onto a new net. The path `.` breaks devices of the top cell in place, and it is refused when another cell calls the top. A 0 V source VLOOP_NAME from the old net to the new one and a current source ILOOP_NAME from ground into the old net join the two again, both at ac 0. It refuses a path, device or pin that is not there, pins on different nets or on ground, and a name that is already taken, and it then writes nothing. The bench makes two ac runs a loop, one with VLOOP at ac 1 and one with ILOOP at ac 1, from 1 kHz to 100 GHz for the followers and from 10 Hz for the common-mode loop, whose dominant pole lies at a few kHz. It writes the old net's voltage and VLOOP's current to NAME_POINT_v.dat and NAME_POINT_i.dat. `inset-bridge loop-margin FOLDER NAME POINT [POINT ...]` combines each pair into

    T = -1 / (1 - 1 / (2*(Ip1*Vp2 - Vp1*Ip2) + Vp1 + Ip2))

finds every crossing of |T| = 1, interpolating in log frequency, and prints:

| figure | meaning |
|---|---|
| NAME_POINT_pm_deg | least phase margin over the crossings at that point |
| NAME_POINT_ugf_mhz | crossover of that crossing |
| NAME_min_pm_deg | least phase margin over the points |

NAME is csfa, csfb, csfc or cm. A loop that never reaches unity, is still above it at 100 GHz, or starts with more than 90 degrees of phase at the start of its sweep fails with its files named, as does a missing, empty or garbled run, and nothing is printed for that loop. The script also fails when ngspice exits non-zero or its log reports an error, and when the netlist has no MCS unit to break.

`signoff run signoff/mbts_multiplier.toml` on the netlist of commit f4ff916 gives the least phase margin of each loop over the five points, in degrees, with its point and crossover:

| corner | CSF_A | CSF_B | CSF_C | common mode |
|---|---|---|---|---|
| tt | 53.5 at pp and pn, 338 MHz | 51.1 at nn, 323 MHz | 51.1 at np, 323 MHz | 71.3 at idle, 1.92 MHz |
| ss_cold | 60.0 at pp and pn | 53.7 at nn | 53.7 at np | 62.2 at idle, 2.89 MHz |
| ss_hot | 52.9 at pp and pn | 51.4 at nn | 51.4 at np | 70.6 at idle, 1.57 MHz |
| ff_cold | 54.5 at pp and pn | 50.5 at nn | 50.5 at np | 72.9 at idle, 2.13 MHz |
| ff_hot | 54.2 at pp and pn | 51.2 at nn | 51.2 at np | 81.1 at idle, 0.87 MHz |
| sf_cold | 60.4 at pp and pn | 53.5 at nn | 53.5 at np | 70.3 at idle, 2.22 MHz |
| sf_hot | 55.4 at pp and pn | 53.0 at nn | 53.0 at np | 77.9 at idle, 1.08 MHz |
| fs_cold | 54.0 at pp and pn | 48.9 at nn | 48.9 at np | 65.2 at idle, 2.79 MHz |
| fs_hot | 52.0 at pp and pn | 49.8 at nn | 49.8 at np | 75.9 at idle, 1.23 MHz |

At idle the followers keep 58.3 to 68.1 degrees at 128 to 215 MHz. CSF_A's loop follows Vx alone, and CSF_C at one point is CSF_B at the point with Vy reversed. Every loop keeps at least 45 degrees at every point and corner on the schematic. The rows are stretch rows without a limit, and `doc/attempts.rst` records the compensation of both kinds of loop.

As a second method, `tests/loop_bench.rs` breaks a loop at the same gate the classic way, with 1 GH from the old net to the gate for the dc point and an ac source through 1 F. The L/C break takes the gate's own load off the old net, so it is put back as T = T_LC / (1 + Z * Y_gate), with Y_gate from the drive current and Z from a current into the old net with the gate held. At tt CSF_B at nn gives 323.44 MHz and 51.09 degrees by Tian's method and 323.68 MHz and 51.11 degrees by the L/C break (937 MHz and 1.3 degrees without the gate's load put back), and the common-mode loop at idle 1.92 MHz and 71.33 degrees by both (2.00 MHz and 70.44 degrees without the gate's load put back). The tests hold the two methods within 1 % in crossover and 0.5 degrees in margin (`cargo test --release --test loop_bench tian_matches -- --nocapture`).

The other tests of that file run the script on `tests/cases/loop_bench/stand_in.spice`, which has the block's instance paths around linear loops. Each follower loop runs from D to S along two parallel paths, a transconductor in place of SF and a buffered capacitor in place of CF, and back to D through a second stage, so T = 100 (1 + jf/159.15 MHz) / ((1 + jf/79.58 MHz)(1 + jf/15.915 MHz)), whose hand calculation in the test gives 807.0 MHz and 85.61 degrees at every point. The stand-in's common-mode loop has a sink of two units, and its hand calculation gives 3.93 MHz and 52.56 degrees. A loop gain of 0.5 must fail every loop. Two deliberate test bugs are applied to copies of the bench: `tests/faults/loop_bench_msf_only.patch` leaves CF's gate on D, and the stand-in then reads about 141 MHz, which must not match; `tests/faults/loop_bench_one_sink_unit.patch` moves only the first unit of MCS to the probe, which must fail. `tests/loopgain.rs` checks loop-margin on a two-pole loop of behavioural transconductors against its own hand calculation.

## The multiplier's mismatch bench

`benches/mbts/mismatch.sp` puts one mismatch sample of the block between the dc bench's sources and loads. It sweeps Vx from -0.3 V to 0.3 V in 0.05 V steps at Vy = 0, then solves Vx = Vy = +0.3 V alone, and every figure is taken against that sample's own full scale FS, the Vo of the last point:

| figure | meaning |
|---|---|
| offset_pct | 100 * Vo(0, 0) / FS |
| feedthrough_pct | 100 * largest \|Vo(Vx, 0) - Vo(0, 0)\| / \|FS\| |
| full_scale_mv | FS, signed |

signoff runs it on seeds 1 to 30 at each of the nine corners and holds the mean plus and minus three sigma to the offset row (within 10 %) and the feedthrough stretch row (at most 5 %). Without mismatch both figures come out zero. `signoff run signoff/mbts_multiplier.toml` gives on the schematic of the netlist of commit f4ff916:

| corner | offset, mean - 3 sigma | offset, mean + 3 sigma | feedthrough, mean + 3 sigma |
|---|---|---|---|
| tt | -12.7 % | 11.8 % | 23.2 % |
| ss_cold | -7.5 % | 7.2 % | 24.8 % |
| ss_hot | -21.7 % | 19.5 % | 23.8 % |
| ff_cold | -8.1 % | 7.6 % | 22.7 % |
| ff_hot | -23.1 % | 20.8 % | 22.4 % |
| sf_cold | -8.2 % | 8.1 % | 24.8 % |
| sf_hot | -21.2 % | 19.2 % | 23.9 % |
| fs_cold | -8.1 % | 7.6 % | 22.7 % |
| fs_hot | -23.9 % | 21.5 % | 22.0 % |

The offset row misses at the five warm corners and the feedthrough row at every corner. The cold corners fall inside 10 %, but a set of 30 samples is not enough to call that a margin. Scratch runs of the same bench with `signoff sim` at fs_hot on netlists that are the same circuit at DC (CD, CN and CF carry no DC current) gave -42.7 to +34.0 % on commit e1dcf10's block, -45.6 to +38.1 % with CF added at the end of that block's `follower_core`, and -29.4 to +26.1 % on the CF netlist of commit c334822, so the draws alone move the three-sigma figure by about a third when devices are added or removed. The longer driver loads then took the figures from -15.5 to 14.2 % and -29.4 to 26.1 % (tt and fs_hot) to -12.7 to 11.8 % and -23.9 to 21.5 %, because the offset current stays while full scale grows by a fifth. On the earlier netlist of commit c5e943f the output offset had 14 to 20 mV of sigma everywhere, so the hot corners, with the least full scale, come out worst, and the feedthrough was linear in Vx and came mostly from the gate driver's own offset, which leaves G5 and G6 apart at Vy = 0. `doc/attempts.rst` records the offset attempts. `signoff/pending` says what the runs show of design review C-5.

`make mc` runs the same bench through `signoff sim` on seeds 1 to 500 at tt and at fs_hot, the offset's worst corner, and `target/release/inset-bridge mc` turns the run folder into the committed `mc/report.txt`. For each corner and figure the report gives the mean, sigma, mean minus and plus three sigma, the least and greatest sample and how many samples lie beyond the limits, under lines that name the command, the run and its commit, and above the seeds of each corner. The command refuses a folder with a missing or extra sample, a figure line that is missing, repeated or unreadable, a deck without its seed, two samples of one corner on one seed, and a run that signoff voided, which shows as a row without a value in signoff's `values.csv`. Its tests run on the folders in `tests/cases/mc/` and run the bench itself on an ideal stand-in.

The committed report comes from commit d2f28b1, whose block and netlister are those of c5e943f, before the junctions and the high-VT shunts. It was not rerun on the current netlist, which takes about 70 minutes on three cores:

| corner | offset mean | sigma | mean - 3 sigma | mean + 3 sigma | beyond 10 % | feedthrough mean + 3 sigma | beyond 5 % |
|---|---|---|---|---|---|---|---|
| tt | -0.70 % | 6.98 % | -21.63 % | 20.23 % | 66 of 500 | 27.83 % | 383 of 500 |
| fs_hot | -2.16 % | 14.30 % | -45.07 % | 40.75 % | 224 of 500 | 27.13 % | 364 of 500 |

## Sizing

`inset-bridge size BLOCK.toml` turns a candidate design into numbers before anything is simulated. It reads only the `[sizing]` table of a block description, and the device table named there, and prints one column per corner (tt, ss_cold, ss_hot, ff_cold, ff_hot, sf_cold, sf_hot, fs_cold, fs_hot) and one row per figure: the triode fit, gate level, G, gx, gy, d, R_L, K and full scale, the followers' loop and output resistance, the triode margin of (7), alpha of (11), the mismatch terms (13) and (16), the triode and follower currents over the DC surface, the level windows at peak current, the poles, the supply current and the four offset terms. The equations are those of "±0.5V ~ ±1.5V VHF CMOS LV/LP Four-Quadrant Analog Multiplier in Modified Bridged-Triode Scheme", section 2 and section 3.1. A negative margin is printed as it is and marked with a star. Under the table, each figure with a specification row (full scale, supply current, offset) gets its worst corner. The report goes to stdout and its first line names the command, so `inset-bridge size blocks/mbts_multiplier.toml > sizing/report.txt` is the committed form. `inset_bridge::sizing::predict_k(block, corner)` returns the same K for the dc bench.

A relative table path is taken from the folder the command runs in, which is the project root. The device table holds `sat`, `tri`, `res` and `mm` records. A saturation value is interpolated in log density and linearly in VSB and L, and a request outside the records is an error. Resistors are fitted to a + b*L. When the table has no `mm` record for a device, `[sizing.mismatch]` must give the same two numbers for it, and the report names where each came from.

| key of `[sizing]` | meaning |
|---|---|
| `table` | device table |
| `vdd`, `input_full` | supply, and \|Vx\| and \|Vy\| at full scale (V) |
| `core`, `body`, `overdrive` | triode terminals at Vx = 0, VBODY, and the gate level above core + VT (V) |
| `output_level` | VCM of the output loads (V) |
| `r_load`, `c_out_ff` | output load (`model`, `l` in um, `series` units) and capacitance per output |
| `r_sense` | optional: the output common-mode sense resistor on each output, taken across R_L |
| `triode` | M5 and M6 (`device`, `w`, `l`) |
| `follower` | unit cell: `ib1`, `iq`, `isf` (A), `c_node_ff` (the node), `c_drain_ff` (D without SF and CF), the compensation `cf` (`device`, `w`, `l` and `ff_per_um2`, its accumulation capacitance per area), and the devices `m1`, `ib1_source`, `ib1_sink`, `mp`, `mn`, `kp`, `kn` (cascodes), `sf`, `floating_p`, `floating_n` |
| `driver` | gate driver: `input` device, `tail` current, `r_load`, `r_deg` and optionally its common-mode sense resistor `r_sense` |
| `shifter` | optional N-bias shifter: `input_level`, the pfet `follower`, its `top` source and `top_current`, the `fixed` source and `fixed_current`, the core loop's `sink` and the resistor `r_shift` |
| `budget.other` | branches outside the follower cells, `name` and idle `current` each |
| `mismatch` | per device, `sigma_dvt_mv` and `sigma_dbeta_pct` of a 4/1 pair, used only without `mm` records |

CSF_A is the unit cell with every device doubled. Its half copies have the unit size.

### Models

The triode device is fitted per corner at VSB = core - body to I = beta*[(Vgs - VT)*Vds - Vds^2/2] / (1 + theta*(Vgs - VT)), over the `tri` points that are at least 0.1 V inside triode. With VT fixed the fit is linear in beta and theta, and VT is searched around the extrapolated threshold. The mobility term enters both G = beta*Vov/(1 + theta*Vov) and the product slope beta/(1 + theta*Vov)^2 that K uses, so K = R_L * slope * gx * gy * d. We take gx = gm1/(gm1 + gds1), times the N-bias shifter's gain where `[sizing.shifter]` describes one (its pfet follower against its own gds and its source's, and its resistor against the gate node's load, at the drop that puts the node at the core level), and gy = 2 R_load/(R_deg + 2/gm) with the driver's input source at VDD/2 - VGS.

The follower node is driven by M1's source. The loop senses M1's drain current at D, whose conductance gD comes from the gds of M1 and of the Ib1 source, and drives MP through SF and MN through the floating class-AB pair. Because the pair's sink holds its sum current, E follows GP by gm_fp/gm_fn, which in the kit is well below one. CF and SF's own gate lie from D to GP, so GP follows D as

    H = (gm_sf + s*CF) / (gm_sf + gds_sf + s*(CF + c_gate))

where c_gate is the Cgg of MP and its copies, and D carries YD = gD + s*c_drain + s*CF*(1 - H). With gsh = gmP + gmN*gm_fp/gm_fn the node admittance is (gm1 + gds1)*(1 + (gsh*H - gds1)/YD) + s*c_node. The loop gain is taken where the loop bench breaks it, at the gates of SF and CF, with S5 on the triode conductance G. The table holds saturated points only, so CF's capacitance is its W*L times the accumulation capacitance per area in the key (7.2 fF/um2, from ngspice at MSF's gate-source voltage). The class-AB shunts split a load current I as Ip - In = I with sqrt(Ip*In) = iq.

The offset terms are taken at each corner's own idle densities and given at three sigma against the full-scale difference current. The copies are matched to their own shunts. The level term is the M1 of CSF_B against that of CSF_C through G. The Ib1 term is the source and the sink of CSF_B against those of CSF_C, because the shared bias references and the Ib1 error of CSF_A reach both outputs alike.

The committed report of the block is `sizing/report.txt`. Its K lies within -4.5 and +9.9 % of the dc bench's at the nine corners.

### Tests and the synthetic table

The block's report runs on the kit's table, `sizing/mos.table`, which `make characterise` writes (see `sizing/README.md`). Most unit tests run on `tests/cases/sizing/mos.table`, made by `tests/cases/sizing/synthetic_table.sh` from textbook square-law numbers, so the test figures are not kit figures. The sense resistors across the loads are tested against the kit's table. The follower model is checked against the kit by `tests/cases/sizing/follower_rout.sp`, one unit cell at the candidate's sizes at tt with CF, the drain junctions at D, 130 fF on the node and the triode pair as a resistor. The test takes the small-signal values from that run's own operating point, compares the model with the simulated |Z|, and breaks the loop at the gates of SF and CF by Tian's method as the loop bench does:

| figure | model | ngspice |
|---|---|---|
| \|Z\| at 1 kHz | 53.6 Ohm | 53.0 Ohm |
| \|Z\| at 100 MHz | 287 Ohm | 346 Ohm |
| idle crossover | 211.7 MHz | 191.7 MHz |
| idle phase margin | 76.2 deg | 59.5 deg |

(`cargo test --release --test sizing follower_impedance_and_loop_match_ngspice -- --nocapture`). The test holds the crossover and the margin within 30 %. The model leaves out GP's load through CGE (MN, its copy and the junctions at E, about 0.34 pF against the model's 0.25 pF) and the cascodes' lag, so it reads the margin about 17 degrees high. It also takes the shunts' idle current iq at every corner, while the block's class-AB replica gives MP 17 uA at ss_cold and 42 uA at ff_hot, so at the cold corners its crossover is 32 to 81 % above the loop bench's. The loop bench, not the sizing report, is the judge of the margin.

## Layout

| path | contents |
|---|---|
| `src/` | the library: `tech`, `geometry`, `device`, `tiler`, `deepwell`, `pattern`, `primitive`, `checks`, `cell`, `describe`, `block`, `views`, `sizing`, `dcfit` for the dc bench, `loopbreak` and `loopgain` for the loop bench, and `mc` for the mismatch runs |
| `blocks/` | block descriptions |
| `sizing/` | the characterisation deck, its runner and check, and the device table they generate |
| `tests/cases/patterns/` | pattern test cells and rejected descriptions |
| `tests/cases/checks/` | a description for the checks' tests: triode_nlvt with a ring net that its GDS lacks |
| `tests/faults/` | planted faults: the ABAB wiring and fewest-breaks patches with their scripts and the script that builds a patched copy, the ring-opening script, and the GDS editor of the checks' tests |
| `tests/common/` | the case lister that `tests/build.rs`, `tests/block.rs` and `tests/checks.rs` share |
| `tests/cases/blocks/` | block test descriptions and rejected ones |
| `tests/cases/dcfit/` | dc surfaces for `dc-fit`, written by `make_cases.sh`, and the ideal multiplier stand-in |
| `tests/cases/probe/` | small loops for `loop-break` and `loop-margin`, and refused netlists |
| `tests/cases/loop_bench/` | the stand-in multiplier for the loop bench |
| `tests/cases/mc/` | run folders for `mc`, written by `make_cases.sh`, and the ideal stand-in with an offset |
| `tests/cases/sizing/` | the sizing candidate, the synthetic device table with its script, bad tables and the follower deck |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `benches/` | ngspice benches that signoff runs |
| `mc/` | the report of `make mc` |
| `studies/` | small ngspice studies behind the design review |
| `doc/` | the design review table |
