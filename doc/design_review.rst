=============
Design review
=============

The design is the four-quadrant multiplier in the modified bridged-triode scheme, moved to a single 1.8 V supply in SKY130, as the architecture plan describes it before any part is built. An outside reader raised three cases against that plan, and this table records each with the shortest run or arithmetic that settles it.

We ran the planning triode study (``triode_core.sp`` with its fit script, corner, temperature and levels set per run) and the new ``studies/triode_margin.sp``, both with W/L = 2/1, gx = 0.7, gy = 0.5 and the body 0.15 V below Vc. The study first gave the plan's own rows again (tt 27 C at Vc = 0.75 V gives 1.01 %). Case R2-2 needed only K from the same study, and nothing was simulated for R2-3. Every run and its figures are listed in ``studies/README.md``. All three cases hold. Their parts are not built, so each fix below is a rule for the part's description and each case stays open.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 24 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2-1
     - The pair's distortion figures were taken at core levels that the follower stacks cannot reach. The section Headroom budget puts the lowest terminal at 0.75 V at tt, and the terminals span Vc ± 0.105 V (0.21 V), so Vc must be at least 0.855 V. The tt row used 0.75 V, a terminal at 0.645 V. At Vc = 0.855 V the triode study gives 1.16 % with the gates at 1.625 V (1.03 % at 1.70 V) against 1.01 %, and M5's overdrive at the highest terminal falls from 0.198 V to 0.093 V (``triode_margin.sp``, tt 27 C). At ss -40 C the peak-current levels allow terminals from 0.82 V to 0.90 V, 0.08 V against 0.21 V, so no Vc fits (the closed window of DR-16 in the first design review). The replica moves Vc and leaves the width alone. At the window centre (ss -40 C, Vc = 0.86 V) the pair gives 2.47 % at 1.625 V gates and 1.60 % at 1.70 V, with terminals still outside the window. At 1.625 V M5 sits at the edge of triode (Vgd - VT = 6 mV, Vds 0.209 V against the model's Vdsat of 0.185 V).
     - high
     - The follower's description must require that the core window, taken at the peak current of every device, holds the 0.21 V terminal span with triode margin at every corner, for example by folding the local loops so that the drains of M1 and M2 sit one saturation voltage from the rails. The triode study is then repeated at the Vc that window allows.
     - Nothing covers it yet. The sizing code's window report at peak current at all nine corners and the triode study at the reachable Vc will cover it, then the dc bench's nonlinearity row at ss_cold.
   * - R2-2
     - The mismatch bench searches the trim code in every run, so one ss sample can pass at -40 C and at 125 C with two codes, while a chip has one. Within one process K really moves with temperature. The triode study gives 250.0 uA/V2 at ss -40 C and 106.5 uA/V2 at ss 125 C (Vc = 0.85 V, gates at 1.625 V), a ratio of 2.35, nearly all of the plan's 2.4 from ss -40 C to ff 125 C (2.38 in our run). A trim current fixed in amps that cancels the 17 % level term at -40 C is then worth 0.17 x 2.35 = 40 % of the smaller full scale at 125 C and leaves -23 % if the term keeps its share, as the case assumes (-17 % with the case's factor of two, so its arithmetic is right). A code searched at 125 C and held at -40 C leaves about +10 %.
     - high
     - The trim's description and the mismatch bench must carry the rule that each seed and process gets one static code, searched at one stated temperature and held at -40 C and 125 C, with the offset row taken from those runs.
     - Nothing covers it yet, because neither the trim nor the mismatch bench exists. The offset row run with the held code at both temperature corners of each process will cover it.
   * - R2-3
     - The centroid check takes gate positions from the GDS but each unit's identity from the compiler's placement sidecar (the plan, section Invariants and who checks them). If a router fault wires an ABBA group as ABAB while the sidecar still says ABBA, LVS passes, because each device still has two units on its own nets. The check then reports both centroids at 1.5 unit pitches, whereas the wired A and B centroids lie at 1.0 and 2.0, one pitch apart.
     - medium
     - The centroid check's description must take each unit's identity from the nets traced in the GDS to its gate, source and drain, and compare it with the block description instead of the sidecar's labels.
     - Nothing covers it yet. A centroid-check test with ABBA labels and ABAB wiring, which must fail, will cover it.
