# Bias generator and CMFB amplifier

## Bias generator

Every bias in the filter comes from the 1 uA reference into iref. The reference diode is one N unit in parallel with a series string of three N units, so it runs at the N unit's own current density and any N unit on iref carries 0.75 uA. Two such sinks feed the vbp replica and the vbc diode.

The vbp replica is a P unit under a cascode of a quarter of the load cascode's width, with vbp taken from the cascode drain. Its P unit therefore sees the same Vds as the load P units in the cells, and the load current follows the replica current exactly. The cascode bias vbc is a single diode-connected pfet (W=1.5, L=8) on 0.75 uA, because two stacked pfet gate drops do not fit at 1.62 V. Its size puts every load P unit 100 to 120 mV above Vdsat at all three corners.

vbn is made by nine identical branches, each a cascoded P unit on vbp feeding an N unit whose drain is held at about 0.3 V by a quarter-size input device (W=5, L=1) with its gate on vcm. The N unit thus runs at the same Vds as the tails it mirrors into. As a plain diode at 0.6 V it left the tails 2% short of the loads. Together with the same effect at the vcmfb diode, that cost about 40 mV of common-mode offset. The branches average the mismatch of the P unit and N unit that set the tail-to-load ratio of every cell, which was the largest term in the node common mode under mismatch (see Mismatch below). Nine branches cost 6.75 uA.

vcm is the Vgs of a long, narrow nfet (W=0.6, L=12) in strong inversion, fed from a cascoded P unit, with 0.8 pF of MIM to vss. Its Vgs sits 0.30 to 0.32 V above the input device's Vgs at every corner and rises slightly when hot, as the tails' Vdsat does. We first considered a resistor drop on the reference current, but that falls by 20% from slow_cold to fast_hot (resistor corner and temperature coefficient) and would put the tails in triode at fast_hot. At slow_cold the input device (W=20, L=1, 3 uA, source at 0.3 V) has Vgs = 0.660 V, so the rule asks for vcm = 0.960 V, and the generator gives 0.965 V.

vbk and vbq are plain diode-connected N units fed from cascoded P units through pfet switches. While tm is low an inverter inside the cell opens the switches and clamps both nodes to vss, so neither branch draws current. The cascode drains above the open switches (vbk_drain and vbq_drain) are then pulled to vdd through their P units and cascodes, which stay on, so no node of the generator rests on leakage in either mode. In power-down a minimum pfet holds each of them at vdd. With tm high they add about 1.5 uA.

| Pin | Typical | slow_cold | fast_hot |
|---|---|---|---|
| vbn (V) | 0.607 | 0.639 | 0.566 |
| vbp (V) | 0.713 | 0.480 | 0.972 |
| vbc (V) | 0.464 | 0.246 | 0.702 |
| vcm (V) | 0.933 | 0.965 | 0.902 |
| vbk, vbq with tm high (V) | 0.606 | 0.638 | 0.565 |
| Supply current with tm low, iref included (uA) | 10.1 | 10.0 | 10.3 |

The bias bench (bench/bias.sp) runs the generator on a 1 uA reference with tm high and biases one transconductor at code 8 from it. The cell's p input sits 150 mV below vcm (50 mV of input common-mode error plus a 100 mV signal trough) and outp 0.1 V above vcm, so source_p and the outp cascode have their least Vds. Replica units whose terminals follow the cell's nodes give each unit's Vdsat from the model, and single units on iref, vbn, vbp, vbk and vbq, with their drains held where their cells hold them, give the branch currents. The figures are from `signoff sim signoff/jullowpass.toml bias` with the drawn transconductor and every other cell as its schematic.

| Figure | Typical | slow_cold | fast_hot |
|---|---|---|---|
| Unit current on iref, vbn and vbp (uA) | 0.763, 0.765, 0.760 | 0.748, 0.751, 0.746 | 0.775, 0.777, 0.773 |
| Unit current on vbk and vbq (uA) | 0.779, 0.746 | 0.765, 0.729 | 0.791, 0.762 |
| vcm less the input device's Vgs at 3 uA (mV) | 310 | 307 | 323 |
| Tail unit at the trough, Vds less Vdsat (mV) | 115 (Vdsat 86) | 118 (Vdsat 79) | 120 (Vdsat 97) |
| Load P unit, Vds less Vdsat (mV) | 116 (Vdsat 99) | 109 (Vdsat 94) | 127 (Vdsat 108) |
| Load cascode with outp at vcm + 0.1 V, Vds less Vdsat (mV) | 448 | 256 | 631 |
| Generator supply current with tm high, iref excluded (uA) | 6.09 | 5.97 | 6.21 |

The same operating point was run at six crossings: ff at 70 C and 1.62 V, ff at 0 C and 1.98 V, ss at 70 C and 1.62 V, ss at 0 C and 1.98 V, and tt at 1.62 V with 0 C and 70 C. The lowest tail Vds at the trough is 154 mV (ff, 0 C, 1.98 V) and the least PMOS headroom is 0.54 V (ss, 70 C, 1.62 V). There is no self-biased loop in the cell, so it needs no start-up circuit.

## CMFB amplifier

Each integrator node has its own amplifier. Two nfet pairs (W=8, L=4) compare outp and outn with vcm, and each pair runs on a 0.75 uA tail with a 70 kOhm res_high_po in each source. A tail is two strings of two N units in series, which carries one N unit's current on four units' area. A pmos mirror makes a standing 1.5 uA into vcmfb from a reference of the same four-unit sink. The vcm side of both pairs takes 0.75 uA of it at zero error, which leaves 0.75 uA in the vcmfb diode and sets every CMFB unit on the node at its nominal share. When the output common mode rises, the vcm side takes less, the diode takes more and vcmfb rises, so the tails sink more. The amplifier draws about 3.0 uA at every corner.

The vcmfb diode is one N unit under a quarter-size input device on vcm, for the same reason as in the bias generator. The sink of the mirror reference has a cascode on vcm, so it sits near the pair tails' Vds. The mirror's pfets (W=20, L=4) each stand on a 150 kOhm source resistor of about 0.11 V, because the mirror's error reaches the node almost undivided (see Mismatch). At L=8 the two sources ran 1.6% above the reference at fast_hot, where their Vds is 0.45 V larger than the diode's, which gave 7.6 mV of systematic error. The resistors cost headroom at slow_cold, where the reference cascode keeps only 20 mV above Vdsat (Vds 85 mV).

The degeneration sets the loop gain and the linear range together. I R is 52 mV, as in the first amplifier (0.375 uA and 140 kOhm), so the pairs' linear range is unchanged while their Gm doubled. The 1 pF grounded MIM at each output is the dominant pole and the vcmfb node is the second. The whole-filter cmfb bench opens each loop in turn with the other two closed, in normal mode and in test mode.

| Figure (cmfb bench) | typical | slow_cold | fast_hot |
|---|---|---|---|
| Phase margin, normal mode, least of three (deg) | 70.0 | 71.0 | 67.9 |
| Crossover of that loop, node 2 (MHz) | 1.12 | 1.02 | 1.20 |
| Phase margin, test mode, least of three (deg) | 81.4 | 81.7 | 80.3 |
| Node 1 and 2 move for a 0.2 uA common-mode step (mV) | 13.9, 23.9 | 14.5, 24.0 | 14.0, 22.5 |
| Largest overshoot of that step (%) | 6.9 | 5.8 | 9.2 |
| Common-mode error, quiet and with a 400 mVpp 90 kHz input (mV) | 2.2, 2.2 | 1.8, 1.8 | 2.8, 2.7 |

The cmfb_cell bench (bench/cmfb_cell.sp) closes one loop on node 2 with its real load: G_12 and G_32 drive the node, G_21, G_23 and the comparator read it, and the capacitor array (nodes 1 and 3 held at vcm) and the top's wire estimates load it. Everything is biased from the bias generator on a 1 uA reference. The loop gain comes from the same two-injection probe in the vcmfb net. In test mode G_32 and G_23 are off and the comparator is on. The figures are from `signoff sim signoff/jullowpass.toml cmfb_cell` with the drawn transconductor and every other cell as its schematic.

| Corner | Common-mode error (mV) | Loop gain at 1 kHz (dB) | Phase margin, crossover | Test mode |
|---|---|---|---|---|
| typical | 0.19 | 54.9 | 77.7 deg, 0.55 MHz | 84.0 deg, 0.28 MHz |
| slow_cold | 0.65 | 53.9 | 78.4 deg, 0.50 MHz | 84.4 deg, 0.25 MHz |
| fast_hot | -0.52 | 55.5 | 76.4 deg, 0.58 MHz | 83.3 deg, 0.30 MHz |

Nodes 1 and 3 keep more margin (78 to 93 deg), because their crossover falls to 0.3 to 0.8 MHz with the floating and bridging capacitance. From the start-up bench the nodes settle 1.7 us (typical), 3.4 us (slow_cold) and 0.5 us (fast_hot) after the supply reaches 90%.

## Mismatch

The loops have a large gain around them, but what holds a node's common mode against a current error is the CMFB transconductance alone. Each output carries N CMFB units (three on node 1, two on nodes 2 and 3), mirrored 1:1 from the diode, and the diode current moves by G, the change in the vcm-side current of both pairs per volt of output common mode. A current error dI at an output therefore leaves dI / (N G) of common-mode error, and the step figures above are that resistance (70 kOhm on node 1 and 120 kOhm on node 2, typical). An error inside the amplifier (the standing current or the diode) appears at the diode and reaches the node as dI / G, whatever N is. An error in the bias generator is shared by every cell, so it grows with N as fast as the loop does and is the same on every node.

We found the share of each group of devices by running the common_mode bench (operating point, worst node) with 8 fixed-seed samples at slow_cold, with the kit's mismatch left on in one group only (scratch copies of the cells in which the other devices carry the kit's mult parameter at 1e12, which scales their mismatch to nothing and changes nothing else). The three columns are node 1, node 2 and node 3, in mV of standard deviation over the 8 samples.

| Group | First amplifier, three vbn branches | Pair current doubled, three branches |
|---|---|---|
| Every device | 34.5, 23.5, 17.0 | 15.5, 13.6, 13.2 |
| vbn branches of the bias generator | 24.2, 23.3, 23.4 | 12.8, 12.6, 12.6 |
| CMFB standing mirror and its reference sink | 8.9, 13.8, 13.5 | 5.9, 4.5, 2.5 |
| CMFB diode | 3.4, 7.8, 5.4 | 3.5, 3.8, 2.3 |
| Transconductor loads | 7.9, 6.7, 8.4 | 3.3, 5.9, 4.7 |
| Transconductor tails | 5.1, 2.9, 6.6 | 2.2, 2.4, 2.5 |
| CMFB pairs | 1.2, 1.7, 1.6 | 1.0, 1.3, 1.1 |
| Input pairs, cascodes, follower, R, switches | under 0.1 | under 0.1 |

The vbn branches dominated. One P unit and one N unit set the tail-to-load ratio of every cell, so their error reaches every output at once (a 1% error is 30 nA from each cell on each side). Next came the mirror that sets the standing current, whose error the loop sees divided by G alone. The loads and tails of the cells themselves and the pairs' own offsets were small. We made three changes:
- The pairs run at 0.75 uA with 70 kOhm, which doubles G at the same linear range. The vbn term halved, as expected, and the least margin fell from 76.3 to 67.9 deg (fast_hot).
- The standing mirror uses larger pfets on source resistors, and its reference sink and the pair tails are four-unit composites.
- The vbn branch is built nine times instead of three, for 4.5 uA.

With all three, the supply current at typical is 64.1 uA (idle bench), against 56.2 uA before. The common_mode bench with 8 samples then gives:

| Corner | Node 1 (mV) | Node 2 (mV) | Node 3 (mV) | Worst node, 8 samples (mV) |
|---|---|---|---|---|
| typical | -16.8 to +19.4, sigma 11.4 | -20.9 to +4.5, sigma 9.2 | -20.8 to -3.1, sigma 7.6 | 20.9 |
| slow_cold | -17.1 to +20.9, sigma 12.0 | -21.5 to +5.3, sigma 9.7 | -21.6 to -2.6, sigma 8.1 | 21.6 |
| fast_hot | -16.7 to +17.5, sigma 10.7 | -20.3 to +3.5, sigma 8.6 | -20.0 to -3.4, sigma 7.1 | 20.3 |

Without mismatch the error is -2.2, -1.8 and -2.7 mV at the three corners. Before the changes the same seeds gave a worst node of 56.9, 60.0 and 53.7 mV.

### How much error a node may carry

The transconductor was sized with its input common mode 50 mV from vcm (the interface's own range) and a 0.1 V signal peak. At slow_cold, the corner with least headroom, its least margin above Vdsat is then 108 mV in the tails and 113 mV in the input cascodes, with outputs at vcm and 0.1 V of swing (Transconductor and capacitor array, section Cell results). Every cell except G_in takes its input from a node, so a node error below 50 mV keeps those cells inside the case they were sized for. On the output side, a node error takes margin from the cells that drive the node one for one, from the input cascodes at a trough (113 mV) and from the load cascodes at a peak (176 mV with vcm 50 mV high). Node 3 drives the chip's ADC driver, whose input range the specification does not give, so we hold it to the same range as the filter's own input.

The CMFB pairs see the node error plus the signal. A purely differential swing cancels between the two pairs, but with an error present the pairs' average Gm over a cycle falls and the error grows. With I R = 52 mV and n Vt near 30 mV at 0 C, a pair keeps half its small-signal Gm up to about 0.11 V. We ran 8 samples at slow_cold with a 400 mVpp 90 kHz input, the tone of the cmfb bench, and compared each node's mean common mode over the last two periods with its operating point. No node's error grew by more than 1.7 mV, and the worst node went from 21.6 mV to 23.2 mV. These runs used scratch copies of the bench and are not in the project.

We set the limit at 40 mV at the operating point, across 8 samples at every corner. That keeps every node, with its growth under a full-scale signal, inside the 50 mV case, leaves the input cascodes at least 70 mV above Vdsat at slow_cold, and keeps the pairs inside the range where their gain holds for the signal. The row is cm_error_mismatch (common_mode bench), and it stands at 21.6 mV. Three standard deviations of node 1 at slow_cold (36 mV, on a systematic error of -1.8 mV) also fit.

Larger steps are left. By our estimate a stiffer loop (G doubled again) would take the margin at fast_hot below 60 deg unless the vcmfb pole moves up, which needs CMFB units with less gate area in the transconductor. More vbn branches give little now that the terms are of similar size.

## Power-down

With pd high every branch of both blocks is off, and each node sits next to a device that is on, so that it has a DC path without a current flowing. The generator opens its reference switch and pulls iref to vdd, and holds its lines at these levels:

| Line | Level with pd high | Held by | What it does |
|---|---|---|---|
| reference | vss | nfet on pd | turns the sinks on vbc and vbp off |
| vbp | vss | nfet on pd | turns every P unit fully on, so each holds its drain at vdd |
| vbc | vdd | pfet on pd_n | turns every cascode off, with no voltage across those on vbn |
| vbn | vdd | pfet on pd_n | turns every N unit on, so its stack, tail or branch node sits at vss |
| vcm | vss | nfet on pd | turns the vbn replicas, the CMFB pairs and the reference cascode off |
| vbk_drain, vbq_drain | vdd | pfet on pd_n | the drains between an off cascode and an open switch |
| ref_third1, ref_third2 | vss | nfet on pd | the reference string's midpoints, whose gates sit at vss |
| vbk, vbq | vss | the tm clamps | the top drives tm low in power-down |

The cells take neither vbp nor vbn with en low, since their pass devices are off and their own clamps hold the local gates. Each CMFB amplifier holds vcmfb and both outputs at vss on pd and hold, and has its own pd inverter, so that a minimum pfet can hold the P mirror's diode (pref) at vdd, where it would otherwise sit between its off cascode and its own source resistor. A minimum nfet on pd holds the vcmfb diode's drain, between the off replica and the off diode, at vss. With vbp and vbc at vdd and vbn at vss, as first drawn, every branch was off as well, but 85 nodes of the whole filter rested on leakage (design notes, "Islands in power-down").

The generator draws 0.04 nA, 0.92 nA and 80 nA with pd high at slow_cold, typical and fast_hot (bias bench, reference returning through the pin), and the whole filter, at code 8, 4.7 nA at typical and 0.29 uA at fast_hot (power_down bench). Wake-up takes 11.4 us at typical and 10.2 us at fast_hot.

## What was run

Operating points of the bias generator at the three corners and the six crossings above (with the three-branch vbn). The whole-filter cmfb, common_mode, startup and idle benches at the three corners with the present cells, common_mode with 8 samples at the three corners, the group-by-group mismatch runs and the tone runs at slow_cold (scratch copies, not in the project).

The supply current row of the bias generator table comes from the whole filter's operating point at the three corners (the generator's pfet currents plus iref).

Not run with the present cells: the bias generator alone at the crossings, and the cmfb bench under mismatch.

## Layout

Both blocks are drawn by Magic Tcl scripts from the kit's device generators (layout/cmfb_amplifier.tcl and layout/bias_generator.tcl), in the transconductor's style: rows of devices, a channel of metal2 tracks on either side of each row, metal1 drops from every terminal, metal3 risers between channels, and the vss and vdd straps on metal3 at the left and right edges. `make layout` writes build/layout/NAME.gds, and `make layout-picture` draws the pictures below.

### CMFB amplifier

The cell measures 76.4 by 118.1 um (9023 um2). From the bottom it holds two rows of tail strings, the sense and reference pairs, a row with the vcmfb diode, its replica, the reference cascode, the four switches and the pd inverter's nfet, the resistor row, and the P mirror in its own well with the inverter's pfet and the pref clamp beyond its dummies.

![CMFB amplifier layout](cmfb_amplifier_layout.png)

Each string of two N units in series is one two-finger device whose middle strip is the string's midpoint. The two rows hold the strings in the orders A B P and P B A, so both tails and the mirror's reference sink share one centroid, with an N unit dummy on vss at each row end. Each W=8 pair device is drawn as two W=4 halves at mirrored places in one row (sA rA sB rB rB sB rA sA, dummies at the ends), so each pair and both pairs share one centroid. The W=20 mirror pfets are two W=10 halves each, in the order s1 p s2 s2 p s1 between vdd dummies.

Every resistor is built from units of l=37.5 in one row of 22 at 1.2 um pitch, with a dummy on vss at each end. Each 150k mirror resistor takes four units, two on either side of the row at mirrored places, so the three share one centroid. The four degeneration resistors take two units each in the middle of the row, in the order sA rA rA sA sB rB rB sB. Each degeneration resistor has both ends in the channel below the row, next to the pairs and tails, and each mirror resistor has both ends in the channel above, next to the mirror.

Splitting the pair and mirror devices into halves puts them in other bins of the kit's model than the schematic's single devices. Every device of a matched group is split alike, and the operating point moved by 0.2 mV (cmfb_amplifier bench at typical, schematic against drawn).

### Bias generator

The cell measures 80.0 by 95.2 um (7616 um2). From the bottom it holds the switches, inverters and vcm diode, the reference diode with its sinks and the two clamps on its string beyond the dummies, the six vbn diodes under their replicas, the ten P units under their cascodes with the logic pfets in one well, and the 20 by 20 um MIM on vcm at the top.

![Bias generator layout](bias_generator_layout.png)

The reference's string of three is one three-finger device, and the vbc and vbp sinks stand either side of it between dummies. The six vbn diodes share one row at 9.6 um pitch between dummies, all in one orientation, and each replica stands over its diode with its source strip right above the diode's drain. The ten P units on vbp share one row between dummies in the order vbk, three vbn, vbp, vcm, three vbn, vbq, so the six vbn units share the row's centre with the vbp replica. Each cascode stands over its unit in the same way. Every net that leaves its channel rises on its own metal3 column, and the MIM's top plate reaches the vcm column on metal4.

### Results

`signoff run signoff/cmfb_amplifier.toml` and `signoff run signoff/bias_generator.toml` give zero DRC errors in Magic's full rules and the kit's KLayout deck, and LVS matches each schematic. Both benches run on the extracted block, with the neighbours that they need (transconductor, bias generator, comparator and capacitor array) included as schematics through each configuration's own spice section. Only the dummies, whose terminals are all on one rail, come out of the extraction with the whole rail's diffusion.

| Row (signoff run of each configuration) | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| cmfb_node2_phase_margin (deg) | at least 55 | 66.8 | 68.3 | 64.5 |
| bias_generator_current (uA) | at least 7, at most 15 | 8.35 | 8.19 | 8.52 |
| bias_generator_pd_current (uA) | at most 0.2 | 0.0009 | 0.00004 | 0.080 |

These are from the signoff runs of 2026-12-23 at 22:08 UTC, with the power-down devices drawn. The cmfb_amplifier bench also gives node 2's common-mode error as -1.64, -2.18 and -0.25 mV and its loop gain at 1 kHz as 58.7, 57.4 and 59.6 dB. Before the power-down changes, and before the comparator lost its preset, it gave 67.1, 68.4 and 65.0 deg and -1.65, -2.18 and -0.80 mV. With the schematic at typical (`signoff sim ... --schematic`) it gives -1.44 mV and 68.3 deg.

The whole filter was run at typical with the blocks as drawn, against the configuration of the commit before them, in the same worktree (`signoff sim signoff/jullowpass.toml cmfb --corner typical -j 1` and `signoff sim signoff/jullowpass.toml common_mode --corner typical -j 2 --samples 8`, the transconductor drawn in every run):

| Whole-filter bench at typical | Both blocks as schematics | CMFB amplifier drawn | Both drawn |
|---|---|---|---|
| cmfb, phase margin, normal and test mode (deg) | 66.6, 84.2 | 65.9, 83.5 | 65.9, 83.6 |
| cmfb, common-mode error, quiet and with the tone (mV) | 0.22, 0.59 | 0.03, 0.38 | 0.03, 0.38 |
| common_mode, 8 samples, worst cm error (mV) | 16.75 | 18.06 | 17.41 |
| common_mode, 8 samples, worst PSRR (dB) | 52.5 | 52.4 | 54.1 |
| common_mode, 8 samples, worst CMRR (dB) | 71.5 | 71.5 | 69.9 |

The extracted netlist holds more devices than the schematic, so the same seeds give each device another mismatch draw, and the 8-sample figures differ by about as much as the spread of one sample set.

Note that bench/bias.sp still sizes its tail replicas as W=4 L=4 and its load replicas as W=5 L=2 with four units, while the cells use W=4 L=8 tails and five W=5 L=4 loads. Its unit currents and margins for the tails and loads therefore do not describe the present cells, and the bias generator's row uses the generator's own supply current instead.
