# inset-bridge

inset-bridge is a Rust library that draws SKY130 analog layout primitives and writes every view of a cell from one cell database: GDS, LEF and a SPICE subcircuit from our own netlister. Its first block will be a four-quadrant multiplier in the modified bridged-triode scheme of "±0.5V ~ ±1.5V VHF CMOS LV/LP Four-Quadrant Analog Multiplier in Modified Bridged-Triode Scheme" (Li and Cha), on a single 1.8 V supply, meant to sit beside an oscillator as a modulator or mixer cell.

The first cells are matched device pairs in one row with their guard rings. The central one is `triode_nlvt`, the triode pair M5 and M6 of the multiplier: two nfet_01v8_lvt devices of two 2/1 units each, placed ABBA with end dummies, sharing the drain X, inside a closed p-tap ring tied to the body net BODY. The multiplier block itself is not built yet, and its specification rows stay open in `signoff/pending`.

## Building and testing

| command | what it does |
|---|---|
| `make` | builds every pattern cell under `tests/cases/patterns/` into `build/primitives/` (GDS, LEF and SPICE) |
| `make test` | `cargo test`, then `signoff run` on `signoff/primitives.toml` and `signoff/mbts_multiplier.toml`; it fails when any of them fails |

`make test` is the test command, and `.ci/run` runs it from a clean clone.

The project needs `signoff`, the machine's sign-off command, together with the tools it drives (Magic, Netgen, KLayout and ngspice) and the sky130A kit under `$PDK_ROOT`. A design is signed off only when the last line of its `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row, cell and fault of the specification that is not built or not met yet. No release is cut while that list holds a row.

The crates gds21 and lef21 are used at version 0.2.0, as served by the registry.

## Cell descriptions

A cell is described in a TOML file. The triode pair reads:

```toml
name = "triode_nlvt"
kit = "sky130"
primitive = "pair"
device = "nfet_01v8_lvt"   # nfet_01v8, pfet_01v8, nfet_01v8_lvt or pfet_01v8_lvt
w = 2.0                    # um per finger, at least 0.42
l = 1.0                    # um, at least 0.35
pattern = "ABBA"
dummies = true
ring = "BODY"              # net of the guard ring and body of every device
ports = ["X", "G5", "S5", "G6", "S6", "BODY"]

[[member]]
letter = "A"
name = "M5"
units = 2
drain = "X"
gate = "G5"
source = "S5"
```

with a second `[[member]]` for B. `fingers` (default 1) gives the fingers of one unit. Without `ports`, the ports follow the members' drain, gate and source nets and then the ring net.

Build one cell with `target/release/inset-bridge build DESCRIPTION.toml FOLDER`. Everything is checked and drawn before the first file is written, so a rejected description leaves nothing behind.

## Placement strings

A pattern is a row of letters, one per unit, and rows are separated by a slash. It is accepted when every device has the number of units that its description asks for and, for every device, the sum of its doubled unit coordinates equals its unit count times the doubled centre of the array (design review DR-8). Some examples:

| pattern | result |
|---|---|
| ABBA, BAAB, ABABBABA | accepted, drawn as one row |
| ABBA/BAAB, AB/BA | accepted by the rule; arrays of several rows belong to the common-centroid primitive, which is not drawn yet |
| ABAB | rejected, the A and B centroids are one unit pitch apart |
| ABA/BAB | rejected, the A and B centroids lie on different rows |

The accepted cells are `tests/cases/patterns/*.toml`, and `tests/cases/patterns/rejected/` holds one description for each kind of refusal, with the expected error on its first line.

## How a pair is drawn

Each unit is a finger stack. Units are turned so that neighbours share a source or drain region wherever their nets allow, and the diffusion is broken only where no orientation shares. With dummies on, one dummy finger on its own diffusion stands at each end of the row, with gate, source and drain tied to the ring in local interconnect. Sources and drains rise in metal 1 to metal 2 tracks below the row, gates to tracks above it, one track a net. A net that is both a gate and a source or drain (a diode) joins its two tracks with a metal 1 spine left of the row. Tracks run out over the ring to the left edge, where their pins sit on metal 2. The ring is tap, local interconnect and metal 1, closed on all four sides, and carries its pin on metal 1. A pfet pair sits in an n-well that encloses its n-tap ring.

| cell | device | units | pattern | ring |
|---|---|---|---|---|
| triode_nlvt | nfet_01v8_lvt, W/L = 2/1 | 2 + 2 | ABBA with dummies | p-tap, BODY |
| diffpair_n | nfet_01v8, W/L = 1/0.5, two fingers a unit | 4 + 4 | ABABBABA | p-tap, VSS |
| mirror_plvt | pfet_01v8_lvt, W/L = 2/0.5 | 2 + 2 | ABBA with dummies | n-tap in n-well, VDD |
| pair_p | pfet_01v8, W/L = 1/0.35 | 2 + 2 | BAAB | n-tap in n-well, VNW |

Two printed rows characterise the cells after extraction at the three corners of their specification: `triode_k`, the differential current of the triode pair over Vds times the gate split (benches/primitives/triode_pair.sp), and `mirror_copy_error`, the copy error of the pfet mirror at 20 uA (benches/primitives/mirror.sp). At tt the triode row reads 1020.6 uA/V2 on the extracted cell (`signoff run signoff/primitives.toml`). As a second simulation, the planning triode study gives K = 173.3 uA/V2 for one 2/1 device behind gx x gy = 0.35 at tt (`studies/README.md`), which is a beta of 173.3 / 0.35 x 2 = 990 uA/V2 for two units, 3 % below the row at a somewhat different bias. The mirror row reads 5.8 % at tt, 1.3 % at ss_cold and 14.1 % at ff_hot, where the output sits 0.9 V below VDD against a diode drop of about half that.

The locked specification of the primitives has no binding row, and signoff's spec check refuses a configuration without one, so that check stays open in `signoff/pending` with a 'tool:' reason.

## The multiplier's dc bench

`benches/mbts/dc.sp` sweeps Vx and Vy over the 13 x 13 grid from -0.3 V to 0.3 V in 0.05 V steps. The inputs are driven differentially around VDD/2, IBIAS takes 20 uA from an ideal source tied to ground, and each output carries 100 fF, so the current of the VDD source is the block's own supply current. The deck writes `dc_surface.dat` into its run folder: a header line `vx vy vo isupply`, then one point a line in V, V, V and A, with Vo = v(OUTP) - v(OUTN).

After each run signoff calls `target/release/inset-bridge dc-fit FILE --predicted-k K`, which fits Vo = K*Vx*Vy + Vos by least squares over the whole surface and prints:

| figure | meaning |
|---|---|
| full_scale_mv | Vo at Vx = Vy = +0.3 V, signed |
| nonlinearity_pct | largest \|Vo - K*Vx*Vy - Vos\| over the surface |
| supply_current_ma | largest supply current over the surface |
| gain_model_error_pct | 100 * (K predicted / K fitted - 1) |
| vy_feedthrough_pct | largest \|Vo(0, Vy) - Vo(0, 0)\|, the term in Vy alone of design review DR-12 |
| gain_k_per_v | fitted K |
| offset_mv | fitted Vos |

Percentages are taken against the fitted full scale \|K\| * 0.09 V2. The command refuses a file with a missing, repeated or off-grid point, an unparsed line or a NaN, and a fit whose full scale is below 1 uV, and it names the file and the line. Until the sizing code supplies its prediction, the post command passes the plan's tuned K of 1.778 per V.

The block's netlist is not written yet, so the bench has run only on `tests/cases/dcfit/ideal_multiplier.spice`, a stand-in of ideal B sources with K = 1.6 per V, which `cargo test` simulates with ngspice.

## Layout

| path | contents |
|---|---|
| `src/` | the library: `tech`, `geometry`, `device`, `pattern`, `primitive`, `cell`, `describe`, `views`, and `dcfit` for the dc bench |
| `tests/cases/patterns/` | pattern test cells and rejected descriptions |
| `tests/cases/dcfit/` | dc surfaces for `dc-fit`, written by `make_cases.sh`, and the ideal multiplier stand-in |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `benches/` | ngspice benches that signoff runs |
| `studies/` | small ngspice studies behind the design review |
| `doc/` | the design review table |
