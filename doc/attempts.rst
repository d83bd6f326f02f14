==================
Recorded attempts
==================

A binding row that the design misses gets its attempts written down here, each with what was changed, why, and the figures it reached. A row still missed after three recorded attempts stays in ``signoff/pending`` as unmet with its best figure.

The figures below are on the schematic netlist at the nine corners of the specification. The dc bench (``benches/mbts/dc.sp``) sweeps the 13 x 13 surface of Vx and Vy from -0.3 V to 0.3 V. The last netlist of each section was run with ``signoff run`` or ``signoff sim``, as its table says. The intermediate steps were run with the same surface and the same corner models on netlists that were not kept, so only their figures are recorded.

Attempt 1: the first complete netlist
=====================================

The block was built as the architecture plan describes it at the followers' design point (``blocks/mbts_multiplier.toml``): three folded followers with Ib1 = 50 uA and a return sink at each node, CSF_A as the doubled cell with half copies into both outputs, the triode pair at W/L = 4/1 with its body on VBODY = 0.85 V, and the bleed gate driver with 27.5 uA tails. The K tuning loop is not built, so gy is fixed by the driver's load-to-degeneration ratio and full scale follows beta over the corners. The plan leaves the N-bias shifters, the core and gate-level replicas, VCM and the bias network open, and the first netlist filled them in as follows.

- Each N-bias shifter is an lvt pfet follower and a poly resistor to the M1 gate node, whose drop is set by a sink. A quarter-size replica of one shifter and one M1, with its input on a 0.9 V divider tap, is held at the 0.75 V tap by an amplifier that drives every shifter's sink.
- The gate level is the gate of a diode-connected M5 replica (four 2/1 units in series) at a fixed current, standing on the core replica's node.
- VCM is a poly divider, and every current comes from IBIAS through lvt mirrors.

The first run missed three rows. Full scale was 141 mV at ff_hot and 143 mV at fs_hot. The nonlinearity reached 3.33 % at fs_hot and 2.70 % at ss_hot, and was just over 2 % at ss_cold and sf_cold. The supply peaked at 1.214 mA at ff_hot. Two faults of the filling-in showed up in the operating points. At 125 C the lvt pfet follower shifts too little, so the sink was off and the core fell to 0.62 V at ff_hot. The copies' idle mismatch (the Ib1 source against the return sink) also drove 10 to 30 uA of common mode into the outputs, which pulled the divider's tap up by 0.15 V and sat the outputs at 1.1 to 1.26 V at the cold corners.

The steps that followed, each rerun at all nine corners:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - change
     - full scale, least
     - nonlinearity, worst
     - supply, worst
     - reason
   * - first netlist, as above
     - 141 mV (ff_hot)
     - 3.33 % (fs_hot)
     - 1.214 mA (ff_hot)
     -
   * - output common-mode loop (sense resistors, amplifier, sink on VCM); the shifter resistor driven both ways by a fixed source and the sink; the M1 replica's drain on a pfet diode
     - 129 mV (ff_hot)
     - 3.47 % (fs_hot)
     - 1.274 mA (ff_cold)
     - outputs at 0.900 V and the core at 0.75 V at every corner
   * - driver loads from 19.1 um to 22 um (gy up about 15 %); shifter currents from 35 to 20 uA; the VCM divider from 60 to 10 uA
     - 147 mV (ff_hot)
     - 3.16 % (fs_hot)
     - 1.232 mA (ff_cold)
     - full scale through gy, which leaves the pair's common current alone
   * - bias mirrors at half the current density; the driver's cascode bias raised (RB from 150 um to 120 um); MP and MPC from 60 to 80 um
     - 150 mV (ff_hot)
     - 2.35 % (fs_hot)
     - 1.238 mA (ff_cold)
     - the driver's input device left saturation at 125 C, and the floating nfet of CSF_A at the cold peaks (DR-20)
   * - driver loads 23 um; shifter currents halved again; the gate-level replica from 10 to 5 uA
     - 155 mV (ff_hot)
     - 2.48 % (fs_hot)
     - 1.225 mA (fs_cold)
     - supply
   * - shifter and replica devices drawn as equal units (the replica's 0.5 um sink had set a wrong ratio, and the core sat 60 to 140 mV below 0.75 V)
     - 152 mV (ff_hot)
     - 2.76 % (fs_hot)
     - 1.140 mA (ff_hot)
     - the core at 0.75 V at every corner, so less overdrive in the pair and less common current
   * - the gate-level replica at 6.25 uA (kept)
     - 151 mV (ff_hot)
     - 2.68 % (fs_hot)
     - 1.155 mA (ff_hot)
     - between 5 uA (2.15 % at fs_cold) and 7.5 uA (150 mV at ff_hot)

The netlist of attempt 1 as kept gave, from ``signoff run signoff/mbts_multiplier.toml``:

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 9 9 9 9 9

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
   * - full scale, mV
     - 262
     - 406
     - 173
     - 355
     - 151
     - 367
     - 165
     - 396
     - 159
   * - nonlinearity, %
     - 0.84
     - 1.47
     - 1.44
     - 1.19
     - 0.82
     - 1.23
     - 0.74
     - 1.89
     - 2.68
   * - supply, mA
     - 1.091
     - 1.031
     - 1.056
     - 1.150
     - 1.155
     - 1.031
     - 1.066
     - 1.133
     - 1.150
   * - K, 1/V
     - 2.91
     - 4.53
     - 1.95
     - 3.97
     - 1.69
     - 4.11
     - 1.85
     - 4.41
     - 1.82
   * - gain model error, %
     - +1.3
     - -1.7
     - +9.6
     - -2.7
     - +7.7
     - +1.6
     - +7.6
     - -4.5
     - +9.9

Full scale, the supply current and the gain model now hold at every corner. The nonlinearity is still missed.

- **nonlinearity** at fs_hot, 2.68 % against 2 %. The largest error sits at Vx = +0.3 V and Vy = +0.25 V. It has the same sign at both signs of Vx (at most 2.68 % along Vx = +0.3 V, 2.03 % along -0.3 V, 1.97 % along -0.15 V and 0.27 % along +0.15 V), so it is a term even in Vx times Vy, mostly Vx^2*Vy, and it is larger on the negative side of Vx. That points at the followers' output resistance (DR-11) and at the X path, whose gain from the input to the triode terminals is only about 0.84 at tt. No device of the signal path is out of saturation at that point; the devices nearest their edge there are MRP2, MTG and MDR of the replicas.

The gain-model row compares the sizing code's K with the bench's. Its first run, with the sense resistors of both loops counted across their loads, predicted K 8 to 26 % high, past 20 % at five corners (26.0 % at ss_hot). The code then took the N-bias shifters as exact, while operating points of the netlist give the X path 0.935 through the pfet follower, 0.94 through the resistor path (the fixed source and the sink load it) and 0.953 through M1 with the followers' loss, 0.84 in all at tt. With the shifter modelled (``[sizing.shifter]``: the follower's gain against its own and its source's gds, and the resistor against the gate node's load, at the drop that puts the core at 0.75 V) the row holds at every corner, from -4.5 to +9.9 %, as in the table above.

The next attempt for the nonlinearity is the one the plan gives: the K tuning loop with the triode pair at 3/1, which holds full scale at about 160 mV at every corner, with a better X path gain. The design review's C-1, C-2 and C-5 add the output common-mode loop's stability, the shifters' range at fs_hot and the Ib1 matching to the same attempt.

One more fault of the bias network turned up while the shifter was modelled. The lvt pfet mirror outputs of 2.5 um and 1.875 um units copy the 20 um PREF diode with 28 to 33 % more current than their width ratio at tt (the shifter's top source gives 12.8 uA for 10 uA, the fixed source 10 uA for 7.5 uA). Drawing every mirror of the PREF and IBIAS families from one 1.25 um unit puts the currents where they were meant, but with the currents as meant full scale falls to 147 mV at ff_hot and the nonlinearity at fs_hot stays at 2.72 % (the same dc surface on that netlist, not kept), so the change waits for the next attempt, where the currents are set again.

Bandwidth from the Vx port
==========================

The ac bench (``benches/mbts/ac.sp``) drives one port with the other held at 0.3 V DC and 100 fF on each output. On the netlist of attempt 1 it gave bandwidth_x of 45 to 73 MHz (least at sf_cold), against the 100 MHz row, while bandwidth_y was 283 to 426 MHz. The X path's pole is the N-bias shifter's: the 12 um poly resistor pair to the M1 gate node, loaded by the gates of every M1.

That netlist also drew no source or drain junctions, because the netlister wrote no ``ad``, ``as``, ``pd`` or ``ps``. The netlister now gives every MOS unit the kit's own convention for them (0.29 um diffusion strips, (nf+1)/2 drain strips and (nf+2)/2 source strips of W/nf each), which adds the junction capacitance that a layout will at least have.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - change
     - bandwidth_x, least
     - bandwidth_y, least
     - peaking_y, worst
     - reason
   * - attempt 1 netlist, no junctions
     - 45 MHz (sf_cold)
     - 283 MHz
     -
     - the shifter's resistor pole
   * - junctions drawn; a 100 um2 pfet capacitor from each X input to its shifted node (CFFX, CFFN)
     - 114 MHz (sf_cold)
     - 222 MHz
     - 5.4 to 7.6 dB
     - the feed-forward capacitor carries the fast part of Vx past the resistor
   * - the driver's source capacitors CS1 and CS2 removed, a 6 um2 nfet capacitor on each load node (CL5, CL6)
     - 114 MHz (sf_cold)
     - 222 MHz (sf_hot)
     - 1.8 dB
     - the capacitors of the degeneration node made a zero near 300 MHz, and the load capacitors put a pole onto it
   * - the tails drawn as two fingers to halve the source junction
     - 114 MHz
     - 223 MHz
     - 1.9 dB
     - dropped, because the tails then copy the reference with about 1 % less current and full scale fell to 149 mV at ff_hot (dc bench at ff_hot only)
   * - one-finger tails, load capacitors 3/2 um (kept)
     - 114 MHz (sf_cold)
     - 221 MHz (sf_hot)
     - 2.1 dB (fs_hot)
     - full scale back to 151 mV at ff_hot

That netlist gave, from ``signoff sim signoff/mbts_multiplier.toml ac dc --schematic``:

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 9 9 9 9 9

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
   * - bandwidth_x, MHz
     - 136
     - 114
     - 131
     - 132
     - 167
     - 114
     - 141
     - 125
     - 163
   * - bandwidth_y, MHz
     - 269
     - 295
     - 226
     - 318
     - 257
     - 276
     - 221
     - 326
     - 264
   * - peaking_y, dB
     - 1.11
     - 1.25
     - 1.42
     - 0.58
     - 1.42
     - 0.00
     - 0.36
     - 1.85
     - 2.10
   * - output pole, MHz
     - 164
     - 153
     - 137
     - 198
     - 175
     - 174
     - 155
     - 169
     - 150
   * - sizing's output pole, MHz
     - 162
     - 151
     - 140
     - 188
     - 174
     - 166
     - 154
     - 166
     - 154
   * - CSF_B at S5, 100 kHz, Ohm
     - 47
     - 54
     - 52
     - 49
     - 40
     - 64
     - 48
     - 45
     - 51
   * - sizing's unit cell, DC, Ohm
     - 43
     - 35
     - 54
     - 36
     - 56
     - 36
     - 55
     - 35
     - 55
   * - CSF_B at S5, 100 MHz, Ohm
     - 485
     - 489
     - 682
     - 406
     - 559
     - 487
     - 667
     - 414
     - 547
   * - sizing's unit cell, 100 MHz, Ohm
     - 185
     - 129
     - 281
     - 131
     - 284
     - 128
     - 276
     - 133
     - 290
   * - full scale, mV
     - 262
     - 406
     - 173
     - 355
     - 151
     - 367
     - 165
     - 396
     - 159
   * - nonlinearity, %
     - 0.84
     - 1.47
     - 1.44
     - 1.19
     - 0.82
     - 1.23
     - 0.74
     - 1.89
     - 2.67
   * - supply, mA
     - 1.091
     - 1.031
     - 1.056
     - 1.150
     - 1.155
     - 1.031
     - 1.066
     - 1.133
     - 1.150

The output pole is the hand calculation of the bandwidth. The sizing code takes the output load across its sense resistor (5.61 kOhm at tt) and 175 fF (the 100 fF load and 75 fF of copies and sense resistors), which gives 1/(2 pi 5.61 kOhm 175 fF) = 162 MHz at tt. The bench drives a differential current into the outputs and finds 5.55 kOhm and 164 MHz, so 174 fF. bandwidth_x at tt, 136 MHz, sits below that pole, and the rest of the X path (the shifter and the followers) acts as one more pole at about 240 MHz. bandwidth_y is above the output pole because the driver's degeneration zero lifts the Y path near 300 MHz, which is also where its peaking comes from.

The followers' output resistance at low frequency agrees with the sizing code within about 10 % at tt and ss_hot, but the code gives 129 to 290 Ohm at 100 MHz where the bench finds 406 to 682 Ohm. The code takes one pole at D and no junctions, and the loop bench shows why it misses. The follower loops have only 23 to 32 degrees of phase margin at the surface corners, so their output impedance peaks below the loop's crossover.

Follower loop margin
====================

The loop bench (``benches/mbts/loop.sh``) breaks each follower's loop at the gate of its shunt driver MSF and gives the loop gain by Tian's method at idle and at the four corners of the surface. On the netlist with junctions it finds 37 to 54 degrees at idle and 16 to 27 degrees at the surface corners, least at ff_cold and fs_cold (CSF_B at Vx = Vy = -0.3 V, 16.3 degrees at 353 MHz). At that point MP carries 79 uA, MN 5 uA, and MSF runs at 73 uA where the sizing took 30 uA, because the NBB mirror copies a 1.5 um diode into 6 um units. The class-AB shunts raise the loop gain from 26 dB at idle to 38 dB there, while the poles beyond D stay where they are.

A 50 fF capacitor added at one node at a time (CSF_B, ff_cold, Vx = Vy = -0.3 V) shows no single second pole. The margin falls by 4.5 degrees for PD, 4.1 for S5, 2.3 for GP, 2.2 for E and 1.4 for ND, and rises by 3.6 degrees for D.

The attempts below were each run with the loop bench at ff_cold only, and the ones that changed the signal path also with the ac bench at all nine corners. None was kept.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 38

   * - change
     - CSF_B idle
     - CSF_B least
     - outcome
   * - netlist with junctions, as kept above
     - 49.5 deg, 204 MHz
     - 16.3 deg
     - CSF_A 45.5 and 19.4 deg
   * - CD doubled (10/5)
     - 68.0 deg, 144 MHz
     - 28.7 deg
     - bandwidth_x falls to 74 MHz at sf_cold, because above the crossover the node is held by M1 alone
   * - CN doubled (14/5)
     - 56.7 deg, 190 MHz
     - 20.0 deg
     - more loop gain near the crossover at the peaks
   * - CN halved (3.5/5)
     - 45.7 deg, 213 MHz
     - 14.8 deg
     - worse at idle and at the peaks
   * - MSE doubled (the shunt driver's current)
     - 82.3 deg, 106 MHz
     - 22.2 deg
     - costs about 120 uA of supply in the four units, and the peaks gain only 6 degrees
   * - CGE halved (20/2), then quartered (10/2)
     - 56.8 and 60.0 deg
     - 18.3 and 20.5 deg
     - the point where MN carries the peak falls from 47.6 to 38.8 and 27.1 deg
   * - MP, MPC, MN and MNC 1.5 times wider at L = 0.5 um
     - 32.4 deg
     - 6.5 deg
     - bandwidth_x 154 MHz by peaking, and the offset at tt only from -27.7 to 21.0 % to -23.6 to 18.1 % (30 seeds)
   * - source resistors under MP, MN and their copies (res_high_po_0p35, 3.5 kOhm, then 1.46 kOhm)
     -
     -
     - the shunts idle at 15 and 10 uA (then 20 and 14 uA), CSF_B rises to 112 to 183 Ohm and bandwidth_x falls to 26 to 48 MHz

The plan's own remedy is still open. The loop gain follows the load current through the shunts, while the poles beyond D sit on fixed currents, so either those poles get a current that follows the load or the compensation must track it. Every change above that was cheap in supply moved the idle margin and left the peaks within a few degrees.

Nonlinearity at fs_hot
======================

On the netlist with junctions the nonlinearity was 2.67 % at fs_hot, and a fit of the dc surface's residual to Vy, Vx^2*Vy, Vx^3*Vy and Vx*Vy^3 put 2.3 % of it into the Vx^2*Vy term, against 0.1 to 0.7 % at the other corners. Splitting the output currents by their source (a 0 V source in series with each copy, Vy = 0.3 V) showed that the term comes from the copies of CSF_B and CSF_C (2 % of the differential current) and not from the pair or CSF_A's half copies. Its cause is the Ib1 source MIB. At 125 C with slow pfets, D sits 1.45 to 1.62 V above ground, so MIB has only 0.18 to 0.35 V and its current falls from 58.8 uA to 53.5 uA as Vx goes from -0.3 to +0.3 V. M1 carries that change, and the shunts and their copies make it up. There is no room for a cascode on MIB.

D sits one Vgs of MSF above GP, and GP one Vsg of MP below VDD. MP, its copies MPC and MRP1 (MP's replica in the floating pair's bias) were therefore moved to the kit's high-VT pfet, which lowers GP and D by the threshold step and leaves the class-AB loop and its idle current as they were. The library and the sizing table gained ``pfet_01v8_hvt`` for this (``make characterise`` rerun, the other devices' records unchanged).

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 27

   * - change
     - nonlinearity, worst
     - full scale, least
     - loop margin, least
     - other
   * - netlist with junctions
     - 2.67 % (fs_hot)
     - 151.0 mV (ff_hot)
     - 16.3 deg
     - sf_cold 1.23 %
   * - MP, MPC 120 um and MRP1 18 um, high-VT
     - 1.87 % (fs_cold)
     - 152.4 mV (ff_hot)
     - 9.9 deg
     - fs_hot 1.41 %; peaking_y up to 4.0 dB
   * - MP, MPC 80 um and MRP1 12 um, high-VT (committed)
     - 1.94 % (sf_cold)
     - 152.4 mV (ff_hot)
     - 16.1 deg
     - fs_hot 1.27 %; bandwidth_x 103.7 MHz at sf_cold

The wider high-VT shunts gave a little more linearity at the cold corners but loaded GP with 50 % more gate, so the netlist keeps the 80 um shunts. With it, every binding row of the dc and ac benches holds at all nine corners on the schematic, from ``signoff sim signoff/mbts_multiplier.toml dc ac loop --schematic``:

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 9 9 9 9 9

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
   * - full scale, mV
     - 262.8
     - 405.7
     - 176.5
     - 355.4
     - 152.4
     - 366.2
     - 166.0
     - 397.6
     - 167.0
   * - nonlinearity, %
     - 0.74
     - 1.36
     - 1.08
     - 1.09
     - 0.76
     - 1.94
     - 0.70
     - 1.81
     - 1.27
   * - supply, mA
     - 1.082
     - 1.005
     - 1.043
     - 1.138
     - 1.141
     - 1.006
     - 1.054
     - 1.110
     - 1.138
   * - gain model error, %
     - +1.2
     - -1.3
     - +8.5
     - -2.7
     - +7.0
     - +2.2
     - +7.5
     - -4.7
     - +6.8
   * - bandwidth_x, MHz
     - 130
     - 109
     - 131
     - 125
     - 168
     - 104
     - 143
     - 118
     - 165
   * - bandwidth_y, MHz
     - 268
     - 296
     - 225
     - 319
     - 255
     - 276
     - 220
     - 328
     - 264
   * - CSF_B at S5, 100 kHz, Ohm
     - 51
     - 62
     - 49
     - 54
     - 38
     - 74
     - 49
     - 49
     - 40

The margins are thin: full scale 1.6 % above its row at ff_hot, the nonlinearity 0.06 % under its row at sf_cold, bandwidth_x 3.7 % above its row at sf_cold. At the cold corners the Vx^2*Vy term has the other sign (+0.7 to +1.2 %), so its cause there is a different one and is not yet found.

Follower compensation with CF
=============================

The follower loops lost their margin at the surface's peaks because the shunts' gain grows with the load while the shunt driver MSF keeps its fixed current, so the pole at GP (MSF driving MP, its copy and, through CGE, MN and its copy) stays where it was. The planning study of the compensation (Follower loop compensation, sections Cause of the low margin and What worked and why) tried about thirty changes to ``follower_core`` on copies of this netlist and kept one. CD and CN are removed and CF is added in every unit, a pfet_01v8 of 22/10 with its gate on D and its source, drain and n-well on GP. CF is an accumulation capacitor of about 1.5 to 1.7 pF at MSF's gate-source voltage, about four times the gate load at GP, so the pole at GP and the zero at gm(MSF)/CF lie close together and GP follows D at the crossover at every load. CF is a second path from D to GP, so the loop bench breaks CF's gate together with MSF's (the loop bench section of the README).

The netlist with CF was run here at nine corners with ``signoff sim signoff/mbts_multiplier.toml loop ac dc --schematic -j 3`` (commit c334822, 516 core-seconds) and gives the study's figures to the printed digit:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure, nine corners
     - CD and CN (before)
     - CF
   * - least margin over the three loops and five points
     - 16.1 deg (ff_cold)
     - 48.96 deg (fs_cold, CSF_B at nn)
   * - least margin at idle
     - 35.0 deg
     - 58.19 deg (ss_cold)
   * - bandwidth_x, least
     - 103.7 MHz (sf_cold)
     - 123.6 MHz (sf_cold)
   * - bandwidth_y, least
     - 219.9 MHz (sf_hot)
     - 175.3 MHz (sf_hot)
   * - peaking_x and peaking_y, worst
     - 0.16 and 2.77 dB
     - 1.42 dB (ss_cold) and 1.97 dB (fs_hot)
   * - full scale, nonlinearity and supply
     - 152.4 mV, 1.94 %, 1.141 mA
     - unchanged to the printed digit

The dc rows do not move, because only capacitors changed. The study also found that a small capacitor from the node to D beside CF (CN of 2/5) takes the Vx peaking from 1.42 to 1.28 dB for 7.7 MHz of bandwidth_x (115.9 MHz at sf_cold). No row holds the peaking, while design review R3-2 asks for at least 115 MHz of bandwidth_x on the schematic to leave room for extraction, so the netlist keeps CF alone and that capacitor stays the first lever if extraction raises the peaking.

Full scale at the crossings
===========================

The nine corners pair slow transistors with high resistors and fast ones with low, and the first netlist held full scale there with 152.4 mV at ff_hot. The crossings of passives against transistors were not run, and there the dc bench gave 128.6 mV at ss 125 C with low resistors and 141.5 mV at fs 125 C with low resistors (design review DR-40). Full scale was therefore raised about 20 % at every corner with gy still fixed. Each step below was run with the dc bench at the nine corners and both crossings and with the ac and loop benches at the nine corners (``signoff sim signoff/mbts_multiplier.toml dc ac loop --schematic`` and ``make crossings``), all with CF in the followers.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11 12

   * - change
     - full scale, least
     - nonlinearity, worst
     - supply, worst
     - bandwidth_x, least
     - bandwidth_y, least
     - crossings, ss and fs
     - gain model at the ss crossing
   * - CF netlist, driver loads 23 um
     - 152.4 mV (ff_hot)
     - 1.94 % (sf_cold)
     - 1.141 mA (ff_hot)
     - 123.6 MHz
     - 175.3 MHz
     - 128.6 and 141.5 mV
     - +19.3 %
   * - loads 28.5 um
     - 182.5 mV
     - 1.90 %
     - 1.142 mA
     - 123.4 MHz
     - 147.4 MHz
     - 153.8 and 169.3 mV
     - +19.71 %
   * - degeneration 55 um, loads 23 um
     - 178.1 mV
     - 1.92 %
     - 1.142 mA
     - 123.4 MHz
     - 152.4 MHz
     - 150.2 and 164.7 mV
     - +22.2 % (missed)
   * - M5 and M6 units 2.4 um wide (beta up 20 %)
     - 183.0 mV
     - 1.90 %
     - 1.221 mA at ff_cold (missed)
     - 116.2 MHz
     - 169.2 MHz
     - 156.0 and 170.6 mV
     - +17.7 %
   * - loads 29 um (kept)
     - 185.1 mV (ff_hot)
     - 1.89 % (sf_cold)
     - 1.142 mA (ff_hot)
     - 123.6 MHz (sf_cold)
     - 145.2 MHz (sf_hot)
     - 156.0 and 171.8 mV
     - +19.75 %

A shorter degeneration gives less than its ratio, because the input pair's 1/gm takes a larger share of it, and the sizing model overstates the gain there. A wider triode pair raises the pair's common current with the product and breaks the supply row at ff_cold. Longer loads change only the product current, so the supply, bandwidth_x and the follower peaks hardly move, and bandwidth_y pays, because the load node's pole falls (its peaking falls with it, from 1.97 to 1.05 dB at worst). Full scale rose by 20.3 to 21.4 % at every corner. The nonlinearity at sf_cold fell to 1.89 %, and at ff_cold it rose from 1.09 to 1.40 % with its worst point at Vx = Vy = -0.3 V, where the larger gate swing meets the core (the driver's own G5 - G6 stays within 0.42 % of its swing). The supply at ff_hot and ff_cold is 1.142 and 1.139 mA. The loop margins moved by less than 0.6 degrees.

The gain-model row limits any further step on the loads. At the ss crossing it was already +19.3 % before any change, because the sizing model scales K with the load resistors exactly, while in the netlist gy falls about 5 % with low resistors (0.624 to 0.593 at ss 125 C) and K falls about 4 % more for a reason not yet traced. The dc bench judges the gain model at the crossings with the sizing code's prediction for the transistors of ss_hot or fs_hot and the resistors of ff_hot.

Output common-mode loop
=======================

The loop that holds the outputs' mean at 0.9 V had no bench of its own, and its review found 2.6 to 27 degrees in subcircuit runs (design review C-1). The loop bench now breaks it at the gate of the sink MCS, on net VCG, and moves every unit of MCS to the probe, because a unit left on VCG closes the loop inside the break. On the CF netlist with the 23 um driver loads it gave 1.1 to 33 degrees at idle and 3.9 to 35 degrees at the surface corners, least at ss_cold at idle (1.12 degrees at 23.1 MHz). Taken apart at tt, the sink stage from VCG to the outputs' mean has a gain of 8.7 (13.6 at ss_cold) with a pole near 11.5 MHz at VCM, the sense node CMO has a pole near 100 MHz, and the amplifier's own unity gain lay near 3.7 MHz, so the crossover fell beyond the VCM pole.

Each step below was run with the loop bench at nine corners, and the kept one with the dc and ac benches at nine corners as well. The least margin fell at idle in every run. The outputs' mean is taken from operating points of a scratch deck with the dc bench's sources, not from a signoff bench.

.. list-table::
   :header-rows: 1
   :widths: 40 22 16 22

   * - change from the first loop
     - least margin
     - bandwidth_x, least
     - outputs' mean at idle
   * - first loop (MCT 5/1, about 5.4 uA of tail, MCA and MCB 16/1, MCL and MCM 2/2)
     - 1.12 deg (ss_cold, 23.1 MHz)
     - 123.6 MHz
     - 0.8986 to 0.9009 V
   * - MCT 1/1 (about 1.4 uA)
     - 27.7 deg (ss_cold, 11.5 MHz)
     - 123.6 MHz
     - up to 0.9029 V
   * - MCT 1/1, the sink degenerated by 11 um of res_high_po_0p35
     - 73.2 deg (ss_cold, 2.56 MHz)
     - 123.5 MHz
     - 0.904 to 0.922 V, VCG near the rail when cold
   * - MCT 1/1, MCS as two units with 5.5 um of degeneration
     - 61.9 deg (fs_cold, 4.75 MHz)
     - 123.4 MHz
     - up to 0.9086 V
   * - MCT 1/5 (about 0.2 uA)
     - 64.2 deg (ss_cold, 2.93 MHz)
     - 123.4 MHz
     - 0.9046 to 0.9066 V
   * - MCT 1/5, MCL and MCM 0.5/4
     - 65.5 deg (ss_cold, 2.92 MHz)
     - 123.6 MHz
     - 0.9013 to 0.9031 V
   * - MCT 1/5, MCL and MCM 0.5/4, MCA and MCB 16/2 (kept)
     - 62.2 deg (ss_cold, 2.89 MHz)
     - 123.6 MHz
     - 0.9007 to 0.9017 V
   * - the first loop with 9 um of res_high_po_0p35 in series with CCG
     - 35.7 deg (ss_cold, 45.6 MHz)
     - 123.6 MHz
     - as the first loop
   * - the kept loop with the same resistor in series with CCG
     - 76.8 deg (ss_cold, 2.99 MHz)
     - 123.4 MHz
     - as the kept loop

The loop is now slowed down instead of rebuilt. Its amplifier crosses unity near 0.25 MHz, so the loop crosses over at 0.9 to 2.9 MHz, well below the pole at VCM, and the long mirror keeps the amplifier's internal node near the sink's gate level, which holds the mean within 2 mV of 0.9 V on the nominal schematic. Degenerating the sink gave more margin but moved the mean by up to 22 mV and left VCG near its rail at the cold corners. The zero resistor in series with CCG is the next lever if extraction takes margin away. The bypass capacitors across the sense resistors and the plan's fixed VCM with matched sinks were not needed, so they were not tried. The dc and ac rows did not move (the supply fell by about 6 uA with the smaller tail), and the follower loops moved by less than 0.1 degree.

The larger full scale also lowers the offset's share of it, which is how the plan counts it. The mismatch bench on 30 seeds (``signoff sim`` with one-netlist configurations that were not kept) gave -15.5 to +14.2 % at tt and -29.4 to +26.1 % at fs_hot on the CF netlist, and -12.7 to +11.8 % and -23.9 to +21.5 % with the 29 um loads. The same bench on netlists that differ only in devices that carry no DC current (commit e1dcf10's block, the same block with CF added at the end of ``follower_core``, and the CF netlist) gave -42.7, -45.6 and -29.4 % at fs_hot, so adding or removing devices moves a 30-sample figure by about a third through the draws alone, and the offset's next attempt is judged on ``make mc``.
