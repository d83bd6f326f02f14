# Studies

Short ngspice runs behind the design review table. They drive the M5/M6 pair from ideal sources with the kit's models (ngspice 45, one thread, kit at `/opt/pdk/sky130A`). Every run uses W/L = 2/1, gx = 0.7, gy = 0.5 and the body 0.15 V below Vc. Copy a deck into a folder of its own before running it, because it writes beside itself.

The surface runs used the planning deck `shared/studies/triode_core.sp` and its `triode_core_fit.py` as they stand. Only the `.lib` corner, `.temp` and `.param` line were set per run, which the deck asks for, and a `.spiceinit` with `set num_threads=1` was placed beside it. `triode_margin.sp` is new and reads M5 at its worst point of the surface (Vx = +0.3 V, Vy = -0.3 V), where its drain is the highest terminal and its gate the lowest.

| deck | what it measured | run (corner, Vc, gate common mode) | figures |
|---|---|---|---|
| `shared/studies/triode_core.sp` | K and nonlinearity of the pair over Vx, Vy = ±0.3 V | tt 27 C, 0.75 V, 1.625 V | K = 173.3 uA/V2, 1.01 % |
| | | ff 125 C, 0.60 V, 1.625 V | K = 104.9 uA/V2, 0.79 % |
| | | ss -40 C, 0.85 V, 1.625 V | K = 250.0 uA/V2, 2.28 % |
| | | ss -40 C, 0.85 V, 1.70 V | K = 252.9 uA/V2, 1.52 % |
| | | tt 27 C, 0.855 V, 1.625 V | K = 176.3 uA/V2, 1.16 % |
| | | tt 27 C, 0.855 V, 1.70 V | K = 174.6 uA/V2, 1.03 % |
| | | ss -40 C, 0.86 V, 1.625 V | K = 248.5 uA/V2, 2.47 % |
| | | ss -40 C, 0.86 V, 1.70 V | K = 253.2 uA/V2, 1.60 % |
| | | ss 125 C, 0.85 V, 1.625 V | K = 106.5 uA/V2, 1.20 % |
| | | ss 125 C, 0.85 V, 1.70 V | K = 104.1 uA/V2, 1.03 % |
| `triode_margin.sp` | VT, Vgs - VT, Vds, Vgd - VT and Vdsat of M5 | tt 27 C, 0.75 V, 1.625 V | 0.498, 0.406, 0.208, 0.198, 0.324 V |
| | | tt 27 C, 0.855 V, 1.625 V | 0.498, 0.301, 0.209, 0.093, 0.256 V |
| | | tt 27 C, 0.855 V, 1.70 V | 0.498, 0.376, 0.208, 0.168, 0.305 V |
| | | ss -40 C, 0.85 V, 1.625 V | 0.580, 0.225, 0.209, 0.016, 0.191 V |
| | | ss -40 C, 0.86 V, 1.625 V | 0.580, 0.215, 0.209, 0.006, 0.185 V |
| | | ss -40 C, 0.86 V, 1.70 V | 0.580, 0.289, 0.208, 0.081, 0.232 V |

The fit script prints K with a negative sign, which comes from the direction of the sense sources, so the table gives its magnitude. The first four surface runs repeat the rows of the planning study and match them. The model reports Vds inside its series resistance, so it reads 0.208 to 0.209 V where the sources apply 0.21 V. A Vdsat below Vds means the model already treats M5 as saturated at that point.
