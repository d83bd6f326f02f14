=============
Design review
=============

The design is the four-quadrant multiplier in the modified bridged-triode scheme, moved to a single 1.8 V supply in SKY130, as the architecture plan describes it. Two reviews have raised cases against that plan. This table records each case with the run or arithmetic behind it, what the plan changed and what covers it.

The first review (DR-1 to DR-32) was of the plan itself, held in rounds before any part was built. Each round had fresh reviewers who saw the requirements, the plan, the specification and the planning studies under ``shared/studies/``, and a figure in doubt was rerun on the study decks. DR-11 and DR-12 came from the signal-path studies that checked the first fixes. DR-18 to DR-32 came after case R2-1 and cover the folded followers, their design point and the tuning of K. The plan's compensation, output common-mode loop and offset trim had one more review by a fresh reviewer, which gave DR-38 to DR-41 from short schematic runs. DR-40 stands in the table, and DR-38, DR-39 and DR-41 join it with the offset trim that they concern. DR-33 to DR-37 concern the block layout and join it with the layout. The first five were simulated on the folded-follower study's decks, and DR-28 to DR-32 come from short runs on copies of its scripts. Every finding changed the plan, and the fix column names the section of the architecture plan that now holds the change.

The second review came from an outside reader, who raised three cases (R2-1 to R2-3). We settled them with the planning triode study (``triode_core.sp`` with its fit script, corner, temperature and levels set per run) and the new ``studies/triode_margin.sp``, both with W/L = 2/1, gx = 0.7, gy = 0.5 and the body 0.15 V below Vc. The study first gave the plan's own rows again (tt 27 C at Vc = 0.75 V gives 1.01 %). Case R2-2 needed only K from the same study, and nothing was simulated for R2-3. Every run and its figures are listed in ``studies/README.md``. All three cases hold.

The first block netlist filled in what the plan leaves open and departed from it in five points (the output common mode, the N-bias shifters, the gate level, the fixed gy and the bias network). One fresh reviewer saw only the specification, the plan and a description of those points, built the parts from the description with ideal sources around them, and reported C-1 to C-5. Where the block's own dc runs differ from the reviewer's subcircuit runs, the row says so.

The work on the ac bench and the nonlinearity row departed from the plan in three more points: a MOS capacitor from each X input past its N-bias shifter's resistor to the M1 gate node, small MOS capacitors on the gate driver's load nodes in place of those on its source nodes, and the high-VT pfet for the shunt MP, its copies and its replica (``doc/attempts.rst``). One fresh reviewer was given the specification, the plan and a description of those three points, built the parts from the description with ideal sources around them, and reported R3-1 to R3-5. Its figures come from those subcircuits, not from the block, and none of the five is fixed yet, though R3-2 is partly answered on the schematic.

A held-out run of 140 random pair and array descriptions, built and judged as a new user would, raised one more case against the layout library (H-1). Its fix follows the plan's section Placement strings.

The covered-by column says what exists today and what does not. Today there is the sizing code (``inset-bridge size blocks/mbts_multiplier.toml``, whose report at nine corners is committed as ``sizing/report.txt``) with its unit tests, the schematic of the whole block in ``blocks/mbts_multiplier.toml``, and the dc, ac, loop and mismatch benches under ``benches/mbts/``, which ``signoff`` runs on that schematic at all nine corners (the mismatch bench on 30 seeds, and ``make mc`` on 500). There is no block layout or extraction yet, so every bench figure comes from the schematic. The pattern cells, with the common-centroid arrays and the deep n-well pair, are drawn and pass signoff's drc, lvs, lef and pex and our centroid, dummy and ring checks. The M6 fault is a ``[[fault]]`` of the block's configuration, and ``make crossings`` runs the dc bench at two crossings of passives against transistors. The tran and noise benches and the other three faults of the block do not exist yet, and rows that wait for them say "not yet". The plan no longer builds the K tuning loop, so its rows say that they do not arise.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 24 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The stacks of the headroom budget took their gate-source voltages at 100 nA per square (``vt_survey.sp``). A 10/4 mirror at 30 uA runs at 12 uA per square, where ``device_density.sp`` puts the nfet diode at 0.74 V and the lvt pfet diode at 1.13 V (1.22 V at 40 uA). At tt M1 of CSF_B then has its drain below its source and cannot source current.
     - high
     - Each level is taken at the real current density of its device. Mirrors stay near L = 1 um (nfet) and 0.5 um (pfet) at a few uA per square (0.59 V and 0.53 V at 40 uA), and the sizing code prints the level window of each stack at all nine corners. The folded followers later took the diodes out of the signal path (section Headroom budget).
     - ``sizing/report.txt`` prints the level window of each stack at the peak current of its devices at all nine corners, and the dc bench runs the schematic at all nine corners.
   * - DR-2
     - Full scale assumed that the followers lose nothing. With G = 0.6 mS in each triode device the series loss ``d = 1/((1 + G/gmB)(1 + G/gmB + 2G/gmA))`` is 0.45 to 0.59 at tt and 0.26 to 0.47 at ff 125 C, which puts full scale at about 76 to 142 mV, below the 150 mV row. The first-order form of d left the predicted K 44 % low (arithmetic on the plan's figures).
     - high
     - K is computed with the series form of d, and the design target is set at ff 125 C with low resistors. The followers run in strong inversion at an idle current of at least a quarter of the peak triode current, so d costs gain and not linearity (sections The followers' output resistance, Full scale and bandwidth).
     - The sizing unit test of d against a hand calculation, K and full scale with d in ``sizing/report.txt``, and the dc bench's gain_model row at all nine corners.
   * - DR-3
     - The offset budget assumed mirrors of L = 4 um, whose poles are 73 MHz (nfet) and 41 MHz (pfet) in ``device_density.sp``, which puts both bandwidths near 42 MHz. Mirrors fast enough for 400 MHz copy with 2.5 % and 3.4 % sigma (``mirror_mismatch.sp``), and the offset then comes to about 9 % of full scale at three sigma before the common-mode copies are counted. The plan's arithmetic also gave 2.0 mV where 2.9 mV follows.
     - high
     - Long mirrors were taken off the signal path, and offset became the second risk of the design, with the sizing code printing the expected offset with each copy counted. A row still missed after three recorded attempts stays printed as unmet with its best figure (sections Offset budget, Risks).
     - ``sizing/report.txt`` prints the shunt-gate pole and the expected offset at three sigma at all nine corners, the ac bench runs from both ports at nine corners, and the mismatch bench's offset row with 30 seeds at nine corners, which misses at every corner on the schematic (``doc/attempts.rst``).
   * - DR-4
     - A load-resistor fault cannot fail the offset row while R_L carries almost no DC current. Removing one unit moves the output by 0.3 to 1.5 mV against a row of 15 to 30 mV, and LVS does not compare resistor bodies.
     - high
     - The fault deletes one unit body from the built GDS, which opens the series string and pulls that output toward a rail. Its expected shift is worked out and written beside it when it is added. If the built design does not fail the row, the fault is listed as a miss, and no DC current is added to R_L to catch it (section Faults).
     - Not yet. The load-unit ``[[fault]]`` entry, which must fail the offset row, comes with the drawn load resistors.
   * - DR-5
     - A short between the outputs planted as a patch to the block description changes the netlist and the GDS together, so netgen matches them and LVS cannot fail.
     - medium
     - Each fault is planted in the layer where the real mistake would sit. The output short is a metal1 bridge added to a copy of the built GDS (section Faults).
     - Not yet. The outputs-shorted ``[[fault]]`` entry, which must fail LVS, needs the block layout.
   * - DR-6
     - An open-loop CSF level leaves the window at the skewed corners. At sf -40 C (``vt_survey.sp``, pfet VSG 0.632 V and nfet VGS 0.566 V at Vsb = 0.6 V) Vc rises by about 0.12 V, and M1 of CSF_A has about -0.02 V left at Vx = +0.3 V. At fs 125 C Vc falls by a similar amount and M2 leaves saturation at Vx = 0.
     - high
     - The CSF level comes from a replica that cancels the skew between nfet and pfet, and VBODY is taken from that replica. The windows are printed at all nine corners (section Headroom budget).
     - The N-bias shifters with their core-level replica loop in the block schematic, the window report in ``sizing/report.txt``, and the dc bench at sf_cold and fs_hot.
   * - DR-7
     - The nonlinearity budget does not close at ss -40 C. The pair alone gives 1.52 % with its gates at 1.70 V (``triode_core.sp``), and at that level the gate driver's loads drop only about 0.1 V and split 1:7 at full Vy, which adds 0.7 to 1.4 %. While the row is open, the M6 fault that names it has no passing figure to break.
     - high
     - The cold slow corner became the first risk, with three levers: a smaller gx with a larger beta, a gate driver whose swing stays inside its load drop, and a VBODY that tracks the replica. The row follows the three-attempt rule, and the M6 fault is added once the nonlinearity row passes (sections Nonlinearity budget, Risks).
     - The dc bench's nonlinearity row at ss_cold, and the M6 ``[[fault]]`` of ``signoff/mbts_multiplier.toml``, which plants M6 at half width and must fail the nonlinearity row. Its hand figure and the measured one at tt stand beside the entry, and ``tests/m6_fault.rs`` holds them within 25 % of each other.
   * - DR-8
     - A rule of point symmetry over the whole array rejects ABBA/BAAB, although both of its centroids lie at (1.5, 0.5). A rule applied row by row accepts ABA/BAB, whose A and B centroids lie on different rows, so an accepted pattern would break the centroid invariant.
     - medium
     - A pattern is accepted when, for each device, the sum of its doubled unit coordinates equals its unit count times the doubled centre of the array (section Placement strings).
     - The pattern tests in ``src/pattern.rs`` accept ABBA/BAAB and AB/BA and reject ABA/BAB, and ``tests/cases/patterns/rejected/aba_bab.toml`` must be refused. ``make check`` runs our centroid check on every accepted pattern cell, among them ``triode_cc`` (ABBA/BAAB), ``diffpair_cc`` (AB/BA) and ``mirror_3cc`` (ABCCBA/CBAABC), and reports 0 nm for each. The drawn centroids of a rule-accepted pattern can still part at a diffusion break, which H-1 covers.
   * - DR-9
     - The ring check learned which rings exist from the compiler's sidecar. A ring that was never drawn is in neither the GDS nor the sidecar, so the check passes with nothing to test, and LVS treats taps as wires.
     - medium
     - The required rings follow from a rule on the block description. Each matched group and the deep n-well pair need a ring tied to a named net, and a missing ring fails the check (section Invariants and who checks them).
     - ``description_naming_a_ring_net_the_gds_lacks_fails`` and the ring tests in ``tests/checks.rs``, and the ``ring_opened`` fault of ``signoff/primitives.toml``, which signoff's faults check shows caught.
   * - DR-10
     - The CI budget counted its single-thread runs as 40 minutes of wall time. On a machine with two cores they take about 160 minutes, far over the 60-minute limit.
     - medium
     - The budget is kept in core-minutes (about 70 planned), the tran bench has a short CI form, and each issue that adds runs reports its measured core-minutes (section Flow and CI).
     - The core-minutes measured and reported in the closing note of each issue that adds runs. Not yet: the tran bench and its short CI form.
   * - DR-11
     - A triode device is degenerated more by resistance at its source than at its drain, so a follower output resistance at S5 and S6 makes K depend on the sign of Vx, which is a Vx^2*Vy term. At W/L = 4/1 and tt, ``follower_resistance.sp`` gives 4.5 % nonlinearity at 300 Ohm (3.2 % of it Vx^2*Vy) and 2.5 % at 100 Ohm. The plain class-AB followers at about 90 uA reached 12.5 % and 87 mV of full scale at 1.15 mA (``signal_path.sp``).
     - high
     - Each CSF gets local feedback to reach about 50 Ohm at a small idle current, and the sizing code reports the output resistance of each follower. The folded followers now provide the feedback (section The followers' output resistance).
     - The output resistance at DC and at 100 MHz in ``sizing/report.txt``, its unit test against a small-signal ngspice run of one follower cell, and the dc bench's nonlinearity row at all nine corners. Not yet: the ac bench's figure of the output resistance.
   * - DR-12
     - When CSF_A is not a true copy of CSF_B, X and S5 sit about 5 mV apart at Vx = 0 (``signal_path.sp``), and beta*gy*Vy times that difference is a term in Vy alone.
     - medium
     - CSF_A is the CSF_B cell with each device doubled, at the same drain voltages (sections The multiplier, The followers' output resistance).
     - CSF_A as the doubled cell in the block schematic, and the dc bench's nonlinearity row and Vy feedthrough figure (printed, with no limit) at all nine corners.
   * - DR-13
     - Two stiff follower loops on one node fight each other. With 50 Ohm units and the kit's mismatch constants (lvt nfet 5.46 mV um, lvt pfet 10.9 mV um), two CSF_A units differ by about 4.8 mV and circulate about 48 uA at one sigma, more than twice the 20 uA idle current. Inside one super source follower the pinned M1 and M2 leave the feedback devices idling at a current set by mismatch (about 34 uA at one sigma).
     - high
     - Each node has one loop, so CSF_A is the CSF_B cell doubled, and each follower has a class-AB control loop that sets the idle current of its shunts (section The multiplier).
     - CSF_A doubled with one loop in the block schematic, the idle supply current in ``sizing/report.txt``, and the dc bench's supply_current row at all nine corners. Not yet: the idle current of each follower over the mismatch seeds, which needs the mismatch bench.
   * - DR-14
     - The offset budget fails on its own terms. At 20 uA the fast mirrors copy with 3.1 % (nfet 20/1) and 4.4 % (pfet 40/0.5) sigma, CSF_A's copies add to that, and the 4.8 mV level difference between CSF_B and CSF_C costs 1.2 % of full scale per mV through G = 0.5 mS. The sum is about 23 % at three sigma at tt against the 10 % row.
     - high
     - The budget counts all four terms at the weakest corner. The levers, in order, are larger level-setting devices, lower idle current, longer mirrors within the pole, a common-mode removal with no idle current at zero input, and last an offset trim with a static code searched per sample (section Offset budget).
     - The expected offset at three sigma with four terms in ``sizing/report.txt``, and the mismatch bench's offset row with 30 seeds at nine corners, which misses at every corner on the schematic (``doc/attempts.rst``).
   * - DR-15
     - The follower loops lose their 50 Ohm before 100 MHz. With the feedback device's gate also serving as the mirror input, its pole is 282 MHz (nfet) and 366 MHz (pfet) at 20 uA at tt and about 245 MHz at 125 C. Each CSF is then about 110 + j370 Ohm at 100 MHz at tt, d falls from 0.93 to 0.80, and both bandwidth rows sit near -3 dB at 100 MHz at tt and -5.5 dB at 125 C.
     - high
     - The loop node stays above about 1 GHz, or the mirror input is kept off it, and the sizing code reports the output resistance at DC and at 100 MHz (section The followers' output resistance).
     - The output resistance at 100 MHz and the shunt-gate pole in ``sizing/report.txt``, and the ac bench's bandwidth rows and CSF_B's impedance at 100 MHz at all nine corners on the schematic. Not yet: the same after extraction.
   * - DR-16
     - The headroom window was taken with the diodes at 40 uA. At Vx = Vy = +0.3 V the nfet under S5 carries about 68 uA and the pfet over X about 52 uA per unit, which need 0.67 V and 0.75 V at ss -40 C. Vc must then be at least 0.93 V and at most 0.80 V, a window closed by 0.13 V.
     - high
     - Each window is taken at the peak current of its devices at all nine corners (section Headroom budget). R2-1 then confirmed the closed window by simulation, and the folded followers replaced the diode-sensed ones.
     - The window report at peak current in ``sizing/report.txt`` and the dc bench at ss_cold.
   * - DR-17
     - The nonlinearity budget is over at tt. Behind 50 Ohm followers the pair gives 1.97 % with ideal gate drive and sensing (``follower_resistance.sp``), so the followers cost 0.6 %, and the gate driver's 0.3 % takes tt to about 2.3 % before the mirrors.
     - medium
     - The followers are budgeted at their simulated cost. The first levers are the pair's own distortion (smaller gx and gy with a larger beta, a longer triode device) and a lower follower resistance (sections The followers' output resistance, Nonlinearity budget).
     - The dc bench's nonlinearity row at tt and the other eight corners.
   * - DR-18
     - Inside the followers alone the Vx path misses 100 MHz at the cold corners. With Vy at 0.3 V DC and the output taken as the difference of the copy currents (no output pole), the folded-follower study gives -3 dB at 108 MHz at tt, 51 MHz at ss -40 C and 57 MHz at sf -40 C, which is -8.6 dB at 100 MHz at ss -40 C. The 108 and 51 MHz figures were rerun and agree. G grows with K to about 0.5 mS at ss -40 C, where the node impedance above the loop crossover (about 1/gm of M1, 2.25 kOhm at 100 MHz) is also highest, so G*Z is about 1.1. A lighter node does not help (49 MHz with 30 to 40 fF).
     - high
     - The ac bench at all nine corners is the followers' sizing gate, run on the schematic before any block layout. The levers raise the node's transconductance above the loop crossover or lower G at the cold corners without multiplying the supply current (section Full scale and bandwidth).
     - The ac bench's bandwidth_x and bandwidth_y rows at all nine corners on the schematic, where both hold. ``sizing/report.txt`` prints the output resistance at 100 MHz and the output pole, but no bandwidth. Not yet: the rows after extraction.
   * - DR-19
     - More current in M1, the bandwidth lever, breaks the supply row. Ib1 is drawn about eight times (four M1 units with CSF_A doubled, and 2*Ib1 of common mode in each output to cancel). In the folded-follower study the three cells peak at 842 uA over the DC surface at sf -40 C with Ib1 = 20 uA, about 1.10 mA with the rest of the block. At Ib1 = 32 uA, the most the row allows, the follower path reaches 87 MHz at ss -40 C. At 80 uA it reaches 237 MHz, but the supply is about 1.58 mA, and raising VCM by 2*Ib1*R_L instead would need 1.86 V.
     - high
     - Bandwidth and supply are budgeted together at the peak of the DC surface, with each Ib1 term counted. Levers that do not multiply Ib1 come first, led by an Ib1 return sink at each node so that the copies carry no Ib1 (sections Full scale and bandwidth, Current budget).
     - The Ib1 return sinks in the block schematic, the idle and peak supply current in ``sizing/report.txt``, and the dc bench's supply_current row at all nine corners. Not yet: the bandwidth side, which needs the ac bench.
   * - DR-20
     - The follower ceiling depends on the VSG of MP at the real peak current, which the window check (-80 to +80 uA) never reached. The surface drives 205 uA of copy current in a unit cell and 271 uA in MP of CSF_A. At sf -40 C, Vx = -0.3 V and Vy = +0.3 V, MP of CSF_B sources 165 uA at VSG = 1.32 V, D falls to 1.003 V with S5 at 0.920 V, and M1 is left with 82 mV of VDS against 82 mV of saturation voltage. That point carries the whole 3.19 % (0.07 % at Vx = +0.3 V) in the folded-follower study.
     - high
     - Each window is checked at the simulated peak currents of the surface at all nine corners, and the ceiling is raised by a wider MP or a larger D-to-GP shift (sections Headroom budget, The followers' design point).
     - The window report at peak current in ``sizing/report.txt`` and the dc bench's nonlinearity row at sf_cold.
   * - DR-21
     - The offset budget set the idle currents of tt against the full scale of fs 125 C. At fs 125 C the shunts idle at 53.1 uA (MN) and 32.1 uA (MP), so the first term alone is 2.27 uA differential at one sigma, 24.6 % of the 27.7 uA full-scale current at three sigma (not 16 %), and about 31 % with the other terms. With the copy error of the plan's 20/1 row scaled to the nearer current density (4.2 % for the nfet), the first term reaches 35 %.
     - medium
     - Each offset term is taken at the idle current and density of the weakest corner. The mismatch bench runs before a lever is chosen, and a trim range, if one is needed, is sized from it (section Offset budget).
     - The expected offset at three sigma, with its four terms taken at each corner's own currents, in ``sizing/report.txt``, and the mismatch bench's offset row with 30 seeds at nine corners, which misses at every corner on the schematic (``doc/attempts.rst``).
   * - DR-22
     - The follower loop has about 7 degrees of phase margin at 125 C. In the folded-follower study at ff 125 C a 20 uA step into 130 fF rings at 190 MHz and falls only from 18.6 mV to 1.36 mV between 30 and 70 ns, a Q of about 6.9. The X path already peaks by 1.5 dB at 100 MHz at ff and fs 125 C, and less compensation, the lever the plan then named, moves it toward oscillation before any extracted parasitics.
     - medium
     - A loop-break phase margin at all nine corners is part of the sizing before any lever that touches the loop, and the compensation gets a zero (a series resistor with the D-to-node capacitor) where it needs one (sections The followers' output resistance, Full scale and bandwidth).
     - The loop bench breaks each follower's loop at nine corners on the schematic (16 to 26 degrees at the surface's peaks, a project row in ``signoff/pending``). Not yet: the peaking of the bandwidth rows on the extracted netlist.
   * - DR-23
     - With the output pole added, the Vx bandwidth misses the row at the cold corners. At ss -40 C with high resistors (R_L = 6.64 kOhm), 100 fF of load, 20 fF of wiring and the drains of the copies and CSF_A half copies on each output, the block reaches 88.7 MHz (89.3 MHz at sf -40 C, 96.7 MHz with nominal resistors) at the folded followers' design point. The four 40 um cascode drains on each output add about 55 fF in the models and about 85 fF with four-finger junctions, against the 30 fF allowed, and at -40 C the 175 MHz follower path stacks on a 130 to 160 MHz output pole. The Vy port passes at 255 MHz.
     - high
     - The followers are sized against the block's ac bench at ss and sf -40 C with high resistors and the drawn output capacitance. The follower path needs about 250 MHz from a lever that adds no supply current (feed-forward from the N-bias shifter, smaller output cascodes), because ff -40 C already peaks at 1008 uA in the cells (sections Full scale and bandwidth, The followers' design point).
     - The output pole in ``sizing/report.txt`` and its unit test against a hand calculation, and the ac bench's bandwidth_x row at all nine corners on the schematic (104 MHz at sf_cold the least). Not yet: sf -40 C with high resistors (a crossing), and the row after extraction.
   * - DR-24
     - Full scale fails at 125 C with low resistors, and a larger R_L makes DR-23 worse. At ff_hot (ff 125 C, low resistors) the design point's 177 mV falls by the low resistor at 125 C (a factor of 0.904) and by the gy of the real gate driver to 149 mV, just under the 150 mV row. At fs 125 C with low resistors, a crossing that only the crossings run holds, 168 mV falls to 140 mV with a gy of 0.462. R_L = 6.5 kOhm takes the DR-23 case to 84.1 MHz, so no R_L meets both rows.
     - high
     - Full scale comes from gy (about 0.53) or from the triode beta with R_L held, and constraint (7) and the nonlinearity are rerun at that point (section The followers' design point). K is now held by tuning gy (section Holding K over the corners).
     - K and full scale in ``sizing/report.txt``, and the dc bench's full_scale row at ff_hot. Not yet: fs 125 C with low resistors, which needs the crossings run, and the bandwidth rows at the cold corners, which need the ac bench.
   * - DR-25
     - A replica of M5 sets the gates about 50 mV below the studied levels. The folded-follower study took VT for a body 0.15 V below the core, while the body sits 0.1 V above it, where the kit's threshold is 50 to 54 mV lower at all seven corners, so the study really ran at about 0.32 V of overdrive. A replica on VBODY set to 0.27 V lowers the gates by 50 mV, and with ideal gate drive the nonlinearity becomes 2.07 % at sf -40 C and 1.90 % at ss -40 C, before the driver's own 0.11 to 0.21 %.
     - high
     - The gate level is VT at the real VBODY plus the studied 0.32 V, and the surface is closed with the replica in the loop (section The followers' design point).
     - The gate-level replica of M5 in the block schematic and the dc bench's nonlinearity row at sf_cold and ss_cold.
   * - DR-26
     - The gate driver cannot reach the replica's level at 125 C. The gate-driver study covers 1.50 to 1.70 V, while the design point asks for 1.40 to 1.59 V. At ff 125 C with a 1.400 V target it gives 1.409 V with nominal resistors and 1.440 V with low ones, with the bleed down to 0.3 to 0.7 uA and the common-mode loop railed, because the loads' floor is 1.8 V - 18.0 kOhm x 20 uA = 1.44 V. fs 125 C at 1.456 V is 10 mV off (29 mV with low resistors) against the 3.9 mV claimed, and at the level of DR-25 the errors grow to 67 to 88 mV.
     - medium
     - Each tail is raised to about 27 uA (about 14 uA more supply), so that the bleed keeps at least 2 uA at 1.35 V with low resistors at 125 C, and the driver's range is shown down to 1.30 V at the resistor corners (section The multiplier).
     - The bleed gate driver with 27.5 uA tails and its common-mode loop in the block schematic, and the dc bench's nonlinearity row at ff_hot. Not yet: a figure of the driver's common-mode error at ff_hot and at fs 125 C with low resistors (crossings run).
   * - DR-27
     - The Ib1 return sinks add an offset term that nearly fills the row alone. The mismatch between each node's source and sink at 50 uA passes through the shunts to the output one to one. The kit's constants give 0.86 mV of threshold spread for the 320/1 lvt pfet sources and 1.06 mV for the 20/1 nfet_01v8 sinks, and with gm/Id of 12.2 and 11.1 per volt at fs 125 C the output sigma is 0.79 uA. Three sigma is 2.37 uA, 8.5 % of the 28 uA full-scale current against the 10 % row. Scaled copies, lower idle current and longer shunts do not touch it.
     - medium
     - The Ib1 sources and sinks are sized for a sigma of 0.2 uA or less in strong inversion and drawn as large common-centroid arrays, and the term is carried in the offset budget (section Offset budget).
     - The Ib1 term among the four of the expected offset in ``sizing/report.txt``, and the mismatch bench's offset row with 30 seeds at nine corners, which misses at every corner on the schematic (``doc/attempts.rst``). Not yet: the common-centroid arrays for the sources and sinks.
   * - DR-28
     - The low end of the gy trim falls into weak inversion or out of range. The trimmed driver still had 20 uA tails, where its common-mode loop rails at 125 C (1.441 V against 1.400 V at ff 125 C). With the 28 uA tails of DR-26 and the trim off, gy is 0.284 at ss -40 C, 0.281 at sf -40 C with high resistors and 0.276 at fs -40 C. The target of 0.291 at fs -40 C needs the trim gate at 0.86 V, in weak inversion, where the driver alone has 3.6 % of nonlinearity and the signal path 3.43 % with K on target. At the other two cold corners the loop rails at zero trim and full scale is 168 and 179 mV.
     - high
     - The degeneration is lengthened until the lowest gy needed, with the replica's spread below it (DR-29), is reached with the trim device at least 0.2 V above threshold over its whole source swing, and the trim range is shown again with the 28 uA tails (section Holding K over the corners).
     - Does not arise: the plan no longer builds the tuning loop (section Holding K over the corners), so gy stays fixed and full scale is held by sizing at the crossings (DR-40).
   * - DR-29
     - The replica turns its own offsets into a gain error. The loop holds ``beta*Vds*(gy*Vsplit + e)`` at the reference, so a DC error e in the replica's gate split becomes a gain error of ``e/(gy*Vsplit)``, and at fs -40 C the split is only 87 mV. A 3/1 lvt replica pair has 4.45 mV of threshold difference, its driver's 20 kOhm loads add 2.25 mV and its input pair 0.56 mV, 5.0 mV in all or 5.75 % of K at one sigma. With an ideal loop set at tt the mean full scale at fs -40 C is 158.3 mV, about 18 % of parts fall below 150 mV, and minus three sigma is 131 mV (124 mV at sf -40 C with high resistors). The tracking itself holds, with 157.2 to 162.1 mV over eleven corners.
     - high
     - The replica devices and the loads of the replica driver are large series-parallel arrays of the main units (8 in series by 2 in parallel of 3/1 gives about 1.1 mV), the target K keeps minus three sigma of the residual at or above 150 mV, and the sizing code budgets the residual. Chopping the replica would come next, but it needs a clock that the block does not have (section Holding K over the corners).
     - Does not arise: the plan no longer builds the tuning loop (section Holding K over the corners), so gy stays fixed and full scale is held by sizing at the crossings (DR-40).
   * - DR-30
     - The gate driver is not flat at the low end of the trim. Its source capacitors were sized for 67.6 kOhm of degeneration, which is now 180 um long with the trim device's capacitance beside it. At sf -40 C with high resistors and 60 fF per gate it peaks 6.8 dB at 294 MHz with the trim at 0.81 V and 7.45 dB with the trim off, and its gain is 1.72 to 1.82 times the DC value at 100 MHz and 1.8 to 2.1 % high at 10 MHz. At fs 125 C with low resistors it peaks only 0.85 dB.
     - medium
     - The source capacitors are sized against the degeneration and the trim device together, and the driver is shown flat within 1.3 dB at both ends of the trim at all nine corners (section Holding K over the corners).
     - Does not arise: the plan no longer builds the tuning loop (section Holding K over the corners), so gy stays fixed and full scale is held by sizing at the crossings (DR-40).
   * - DR-31
     - The supply row has no room for the tuning loop. A full-size 3/1 replica pair at Vds = 0.145 V draws 104 uA at ff -40 C (101 uA at fs -40 C), so the cells' 864 uA, the other branches' 180 uA, a 60 uA replica driver and the replica reach 1208 uA at ff -40 C before the reference and the loop amplifier are counted.
     - medium
     - The replica is a series-parallel array that keeps the main device's model bin at about a quarter of the current (about 25 uA for the pair, which also serves DR-29), and the replica driver and the loop have their own lines in the current budget (section Current budget).
     - Does not arise: the plan no longer builds the tuning loop (section Holding K over the corners), so gy stays fixed and full scale is held by sizing at the crossings (DR-40).
   * - DR-32
     - Trimming gy down to 0.25 magnifies the main driver's offset into Vx feedthrough. Its load offset (2.98 mV at one sigma at sf -40 C with high resistors) acts as a Vy of offset/gy = 11.9 mV, which gives 4.0 % of feedthrough at one sigma and 11.9 % at mean plus three sigma against the 5 % stretch row, twice the figure at gy = 0.5.
     - low
     - The loads of the main driver are drawn as series-parallel units large enough to match within 0.4 % (section Holding K over the corners).
     - Does not arise: the plan no longer builds the tuning loop (section Holding K over the corners), so gy stays fixed and full scale is held by sizing at the crossings (DR-40).
   * - DR-40
     - With the tuning loop dropped, full scale misses at the crossings of passives against transistors, which the nine corners do not pair. The dc bench on the first netlist gave 128.6 mV at ss 125 C with low resistors and 141.5 mV at fs 125 C with low resistors, against the 150 mV row. A flat K would not mend it for free, because it would scale the trimmed offset's share of full scale at the cold corners.
     - high
     - Full scale is raised about 20 % at every corner with gy fixed, through the driver's load-to-degeneration ratio or the triode's beta, with the nonlinearity and the supply shown again, and both crossings become rows of the crossings run (section Holding K over the corners). The driver's loads went from 23 to 29 um (``doc/attempts.rst``, Full scale at the crossings): full scale rose 20.3 to 21.4 % at the nine corners, the crossings give 156.0 and 171.8 mV, sf_cold 1.89 % and ff_hot 1.142 mA.
     - ``make crossings`` (``signoff/mbts_multiplier_crossings.toml``, the dc bench at ss and fs 125 C with low resistors, outside CI), and the full_scale row at nine corners. ``tests/crossings.rs`` runs that configuration on two ideal stand-ins with one crossing just under 150 mV, which must be reported as missed.
   * - R2-1
     - The pair's distortion figures were taken at core levels that the follower stacks cannot reach. The section Headroom budget puts the lowest terminal at 0.75 V at tt, and the terminals span Vc ± 0.105 V (0.21 V), so Vc must be at least 0.855 V. The tt row used 0.75 V, a terminal at 0.645 V. At Vc = 0.855 V the triode study gives 1.16 % with the gates at 1.625 V (1.03 % at 1.70 V) against 1.01 %, and M5's overdrive at the highest terminal falls from 0.198 V to 0.093 V (``triode_margin.sp``, tt 27 C). At ss -40 C the peak-current levels allow terminals from 0.82 V to 0.90 V, 0.08 V against 0.21 V, so no Vc fits (the closed window of DR-16 in the first design review). The replica moves Vc and leaves the width alone. At the window centre (ss -40 C, Vc = 0.86 V) the pair gives 2.47 % at 1.625 V gates and 1.60 % at 1.70 V, with terminals still outside the window. At 1.625 V M5 sits at the edge of triode (Vgd - VT = 6 mV, Vds 0.209 V against the model's Vdsat of 0.185 V).
     - high
     - The follower's description must require that the core window, taken at the peak current of every device, holds the 0.21 V terminal span with triode margin at every corner, for example by folding the local loops so that the drains of M1 and M2 sit one saturation voltage from the rails. The triode study is then repeated at the Vc that window allows.
     - The sizing code's window report at peak current at all nine corners (``sizing/report.txt``) and the dc bench's nonlinearity row at ss_cold, run on the schematic. Not yet: the triode study repeated at the reachable Vc.
   * - R2-2
     - The mismatch bench searches the trim code in every run, so one ss sample can pass at -40 C and at 125 C with two codes, while a chip has one. Within one process K really moves with temperature. The triode study gives 250.0 uA/V2 at ss -40 C and 106.5 uA/V2 at ss 125 C (Vc = 0.85 V, gates at 1.625 V), a ratio of 2.35, nearly all of the plan's 2.4 from ss -40 C to ff 125 C (2.38 in our run). A trim current fixed in amps that cancels the 17 % level term at -40 C is then worth 0.17 x 2.35 = 40 % of the smaller full scale at 125 C and leaves -23 % if the term keeps its share, as the case assumes (-17 % with the case's factor of two, so its arithmetic is right). A code searched at 125 C and held at -40 C leaves about +10 %.
     - high
     - The trim's description and the mismatch bench must carry the rule that each seed and process gets one static code, searched at one stated temperature and held at -40 C and 125 C, with the offset row taken from those runs.
     - Nothing covers it yet, because the trim does not exist; the mismatch bench runs untrimmed. The offset row run with the held code at both temperature corners of each process will cover it.
   * - R2-3
     - The centroid check takes gate positions from the GDS but each unit's identity from the compiler's placement sidecar (the plan, section Invariants and who checks them). If a router fault wires an ABBA group as ABAB while the sidecar still says ABBA, LVS passes, because each device still has two units on its own nets. The check then reports both centroids at 1.5 unit pitches, whereas the wired A and B centroids lie at 1.0 and 2.0, one pitch apart.
     - medium
     - The centroid check's description must take each unit's identity from the nets traced in the GDS to its gate, source and drain, and compare it with the block description instead of the sidecar's labels.
     - ``make planted`` (``tests/faults/abab_wiring.sh``): ``mirror_phvt`` built from a library patched to draw ABBA as ABAB, while the netlist and the compiler's own record keep ABBA, fails the centroid check with 1280 nm, one unit pitch.
   * - C-1
     - The output common-mode loop on VCM is barely stable. Broken at the sink gate at ss_cold with 30 uA of common-mode current per output, it has 59 dB at DC, crosses over at 28 MHz and has 2.6 degrees of phase margin, and 2.6 to 27 degrees over the nine corners at 10 to 30 uA. VCM is a high-resistance node that sees both outputs' capacitance through R_L, and the sense node adds a pole near crossover, so the sink gate's 1.7 pF is not the dominant pole. The sense resistors also cost 5.6 % of K.
     - high
     - Fixed by slowing the loop down. The loop bench broke it at the sink's gate and found 1.1 to 33 degrees at idle on the block, least at ss_cold (1.12 degrees at 23.1 MHz), because the amplifier's own unity gain (about 3.7 MHz) lay beyond the pole at VCM (about 11.5 MHz). Its tail went from about 5.4 uA to 0.2 uA (MCT 1/5), its pair to 16/2 and its mirror to 0.5/4, so the loop crosses over at 0.9 to 2.9 MHz, and on the nominal schematic the outputs' mean stays within 2 mV of 0.9 V (``doc/attempts.rst``, Output common-mode loop). The loop can only pull VCM down, so in mismatch samples whose copies draw a net current out of the outputs the sink turns off and the outputs' mean falls well below 0.9 V. The sense resistors' share of K is unchanged.
     - The loop bench's common-mode probe, at the gate of every MCS unit at five points and nine corners: at least 62.2 degrees (ss_cold at idle, 2.89 MHz) on the schematic. ``tests/loop_bench.rs`` holds Tian's figure at tt against an L/C break at the same gate (1.92 MHz and 71.33 degrees by both). Not yet: the loop on the extracted block, and with the trim DAC of the plan on the outputs.
   * - C-2
     - The N-bias shifter's range would be too narrow at the skew corners. With a plain M1 of the plan's size the core spans 0.40 V (fs_hot) to 0.95 V (sf_cold) before the resistor's drop, and the drop moves it by about 0.4 V, so fs_hot stops at 0.57 V.
     - high
     - Not fixed yet. In the block its replica loop holds the core between 0.747 and 0.758 V at all nine corners (operating points of the committed netlist at Vx = 0 with the dc bench's sources, run once and not kept as a bench), but at fs_hot the loop's sink carries only 0.5 uA and at ff_hot 3.2 uA, so the upward range is nearly used up. The sizing code, which now models the shifter, finds it exhausted at both corners (its table takes VGS at one width a length). The lever is a larger fixed source with a larger follower current, as the review proposes.
     - ``sizing/report.txt`` prints the shifter's drop, follower current and sink current at nine corners. Not yet: the same figures printed by a bench.
   * - C-3
     - The gate replica at constant current gives 0.23 to 0.24 V of overdrive at the four cold corners and 0.38 to 0.39 V at the hot ones, against the plan's 0.32 V. The 4/1 pair alone from ideal terminals at gy = 0.48 then reaches 2.56 to 2.74 % at the cold corners.
     - high
     - None yet. In the block, with its gy of 0.60 to 0.69 (the same operating-point runs as C-2), the cold corners give 1.19 to 1.89 % (fs_cold the highest). The lever is a replica at low density that gives VT, plus 0.32 V from a poly ratio of VDD.
     - The dc bench's nonlinearity row at the four cold corners.
   * - C-4
     - The supply row has no room once the overdrive of C-3 is restored: the pair's peak summed current at the cold corners rises from about 210 to about 290 uA, and CSF_A and its half copies repeat it (reasoned from the earlier 1.20 to 1.23 mA).
     - high
     - The plan's answer: a 3/1 pair with K held by tuning gy. The block as committed peaks at 1.155 mA (ff_hot), because the core now sits at 0.75 V where it had fallen to 0.61 to 0.70 V.
     - The dc bench's supply row at all nine corners. Not yet: the tuning loop.
   * - C-5
     - The Ib1 sources and sinks, uncascoded at the bias diodes' density, differ between the CSF_B and CSF_C nodes by 0.98 uA at one sigma (30 seeds at tt), which reaches the outputs one to one: 16.3 mV at three sigma, 10.5 % of the 155 mV full scale at ff_hot on its own. Their systematic part is also the common-mode current of C-1.
     - medium
     - Not fixed yet. Long, strong-inversion, cascoded, common-centroid Ib1 sources and sinks sized for 0.2 uA of sigma or less, each sink referenced to a copy of its own source.
     - The sizing report's Ib1 offset term (3.8 to 6.8 %), and the mismatch bench's offset row with 30 seeds at nine corners, which misses at every corner on the schematic (``doc/attempts.rst``).

   * - R3-1
     - The driver's load capacitors slow the gate driver on its own. The 3/2 nfet capacitor is in inversion at the gate level and adds 47 to 48 fF to each of G5 and G6, and without the source capacitors nothing puts a zero back on the load pole. In the reviewer's driver subcircuit its own -3 dB falls from 85 to 118 MHz to 49 to 67 MHz over the corners (49 MHz at ss_hot), so a bandwidth_y that meets its row rests on the followers' peaking. The block's 2.1 dB of Vy peaking is also over the plan's 1.3 dB flatness rule for the driver (DR-30).
     - high
     - Not fixed. The followers' compensation with CF took the Vy peaking from 2.77 to 1.97 dB, and the longer driver loads of DR-40 (29 um) lowered the load pole further, so bandwidth_y is now 145.2 MHz at sf_hot on the schematic with at most 1.05 dB of peaking at any corner. The row therefore no longer leans on peaking, but the driver's own bandwidth is lower than the review's figure, and no source capacitors are drawn.
     - The ac bench's bandwidth_y and peaking_y at nine corners on the schematic. Not yet: a run of the driver alone.
   * - R3-2
     - Both bandwidth rows have almost no margin for extraction. bandwidth_x is 103.7 MHz at sf_cold on the schematic. Scaled by DR-23's loss from nominal to high resistors (8.3 %), sf_cold with high resistors comes to about 95 MHz, before the drawn copy drains lower the output pole. The followers' 16 to 26 degrees at the surface's peaks also feed the peaking that both rows lean on (arithmetic on the reported figures).
     - high
     - Partly answered on the schematic. CF raised the followers' least margin at the peaks from 16.1 to 48.9 degrees, and bandwidth_x is 123.6 MHz at sf_cold with at most 1.42 dB of peaking. A scratch run of the ac bench at sf -40 C with high resistors gave 119.2 MHz of bandwidth_x and 144.3 MHz of bandwidth_y (``signoff sim`` with a one-corner configuration that was not kept). Extraction is not done.
     - The ac and loop benches at nine corners on the schematic, and ``make crossings`` for the dc bench at two crossings. Not yet: the ac bench at the crossings as a committed run, and extraction.
   * - R3-3
     - The feed-forward MOS capacitor sits at its C-V knee. With 0.27 to 0.45 V across it, the two 10/5 pfet units give 708 fF at tt and 746 fF at ss_cold but 484 fF at ff_hot, so the X path's high-frequency gain no longer matches the shifter's DC gain when hot. In the reviewer's X-path subcircuit the gain relative to DC at 100 MHz is 0.92 at tt and 0.72 to 0.74 at ff_hot and fs_hot.
     - medium
     - Not fixed yet. A MIM capacitor across the shifter's resistor alone, or a MOS capacitor of at least 15 to 20 times the node capacitance.
     - The ac bench's bandwidth_x at nine corners on the schematic. Not yet: the X path's gain at 100 MHz as a figure.
   * - R3-4
     - The high-VT shunts take headroom from the cold corners. At the peak shunt current the threshold step lowers D by 62 mV at sf_cold and 81 mV at ss_cold, so in the reviewer's subcircuit M1 of CSF_B keeps 112 to 144 mV at sf_cold instead of 185 to 216 mV, where its output conductance is 2.0 to 2.6 times that at 0.4 V. sf_cold is the worst nonlinearity corner at 1.94 %.
     - medium
     - Not fixed yet. The reviewer's alternative is the standard-VT shunt with a higher class-AB floor current, counted against the supply row, or a longer Ib1 source.
     - The dc bench's nonlinearity row at sf_cold and ss_cold on the schematic, on the grid's points only, which step over the class-AB handover of CSF_B at sf_cold (``README.md``, The multiplier's dc bench).
   * - R3-5
     - The feed-forward capacitor loads the inputs with about 0.1 pF each and the capacitor's n-well junction, against about 30 fF of shifter gate before. The benches drive the inputs from ideal sources, so no row sees it (arithmetic).
     - low
     - Not fixed yet. State the input capacitance in the port table, and check it against the oscillator's load when that block is designed.
     - Nothing yet.
   * - H-1
     - The pattern rule counts units, but a diffusion break adds 560 nm (a second 290 nm region and the 270 nm space of difftap.3) to the pitch of every unit after it. Five of the held-out descriptions had the members' drains apart, their sources shared and rows in which some neighbours share diffusion and others break, and were drawn with their centroids 280 nm apart though the pattern passed and DRC, LVS and LEF were clean (ABAABA, ABA/ABA with three fingers a unit, AABA/ABAA among them).
     - medium
     - The compiler draws every pattern with the fewest breaks, with mirrored breaks and on one pitch, computes the members' centroids from each drawing and keeps the narrowest that coincides, or refuses the pattern with the distance and writes nothing. Rows are stacked on one row pitch, so uneven track counts cannot move the centroids vertically (section Placement strings).
     - ``split_abaaba``, ``split_aba_aba``, ``split_aaba_abaa``, ``mirror_aba`` and ``onepitch_n`` in ``tests/cases/patterns/``, built by ``make``, judged by ``make check`` (0 nm each) and by ``signoff run signoff/primitives.toml`` (drc, lvs, lef, pex), and built and checked by name in ``tests/placement.rs``, which also builds and checks 552 descriptions of every accepted pattern up to eight units in a row. ``make planted`` (``tests/faults/fewest_breaks.sh``) requires a library limited to the fewest breaks to refuse ``split_abaaba`` at 280 nm, and the unit tests of ``src/primitive.rs`` compute 280 nm on a made-up row with one break and 0 nm without it.
