# Transconductor and capacitor array

## Transconductor

The cell is an nfet_01v8 pair (W=40 L=2) with split tails and a res_high_po degeneration resistor R between the two sources. Each tail is four N units (W=4 L=8) on vbn and one CMFB unit (W=3 L=6) on vcmfb, and each load is five P units (W=5 L=4) on vbp under a W=10 L=1 wide-swing cascode on vbc, so each side carries 3.75 uA. The input of one side pulls current from the opposite output, so a positive differential input raises outp and the cell delivers Gm (v(inp) - v(inn)) into outp.

Each input device has an nfet cascode (W=10 L=0.5) between its drain and the output. Without it the cell's DC gain equals the input device's own gm/gds, about 160, far short of the 400 that test mode needs. The cascode gate is made inside the cell. A pfet follower (W=5 L=2, body on its source) sits on the midpoint of R, which carries the source common mode, and a pfet at twice a P unit's length (W=5 L=8) feeds it from load_gate. The cascode sources therefore sit one pfet Vgs minus one nfet Vgs above the input sources, about 0.25 V, and follow the input common mode and the corner.

The degeneration is made of one unit resistor (w=0.69 l=5.8, about 3.26 kOhm including its head), so the binary weights hold with the head resistance included. Each half is eight fixed units at the source end followed by segments of 8, 4, 2 and 1 units for t3 to t0, with the smallest segment next to the midpoint. The segments near the midpoint see the least signal, which keeps the switch resistance out of the distortion. An nfet_01v8 switch at L=0.15 (W of 3, 6, 12 and 24 um) shorts each segment whose bit is low, so its Ron stays near a fortieth of the segment and adds little supply and temperature drift. The switches are driven from four small inverters inside the cell.

R at code 8 is about 100 kOhm rather than 126 kOhm. The input pair's body effect makes the source follow the gate by only about 1/(1 + gmb/gm), so Gm = 1/(R (1 + gmb/gm) + 2/gm). R is sized for about 6.6 uS at code 8, typical. Code 0 gives Gm +70% and code 15 gives -26% (cell bench on the drawn cell, typical).

Two anti-parallel nfet_01v8 capacitors (W=2 L=3) across R provide the excess-phase compensation. They sit at 0 V, in depletion. The lag in this cell comes from the input devices' Cgs and from the input cascode sources (drain_p, drain_n), and the capacitors' zero, which advances the phase, cancels it. Capacitance from the sources to ground advances the phase as well, so the capacitors are sized on the extracted cell rather than from a pole estimate (see Excess phase below).

With en low, the local tail gates and the cascode gate go to vss and the load gates to vdd. vbn and vcmfb reach the cell through nfet pass devices, and vbp through a transmission gate because it sits near mid-supply. No switch is in the signal path. Three minimum pfets on en hold the midpoint of R and both input cascode sources (drain_p and drain_n) at vdd, and the resistor string holds both sources there too, so the input devices are off whatever the node voltage. A transmission gate across each load cascode (a minimum pfet on en and a minimum nfet on en_n) ties its source to the output at every output level. With the pfet alone the source could not follow the output below a threshold, and in power-down, with the outputs at vss, it was held only in weak inversion. Without these the off cell's inner nodes sat between off devices and took whatever level the leakage gave (design notes, "Nodes held only by leakage" and "Islands in power-down"). The off cell carries no current and its outputs stay high impedance. Its input capacitance at a node voltage of 0.93 V is 130 fF per side at slow_cold (scratch AC run on the schematic cell, 100 kHz). When the midpoint was held at vss instead, the input devices were on in strong inversion and gave 610 fF, which moved the test-mode count at slow_cold (design notes, "Off cells' input devices on in test mode").

## Cell results

The cell bench (bench/transconductor.py with bench/transconductor_cell.spice) biases the cell from the bias generator on a 1 uA reference, so the common mode and the bias currents are the corner's own. It loads the integrating copy with node 1's capacitance, its own CMFB amplifier and the input of the next cell. Excess phase is the phase lag of the short-circuit transadmittance at 100 kHz, which is the term that enters the resonator's damping next to 1/A. A negative value is a phase advance. The bench runs three copies of the cell at code 8:

| Copy | Figure | Netlist |
|---|---|---|
| as simulated | excess_phase_mrad | the netlist under test |
| drawn junctions | excess_phase_true_mrad | the same, with the capacitors' ad, as, pd and ps set to the schematic's values |
| uncompensated | excess_phase_uncomp_mrad | the same, with the capacitors across R left out |

The capacitors are drawn as single fingers, so their schematic junction terms are their drawn ones. The bench stops if an extracted capacitor's W or L differs from the schematic's. On the schematic the first two copies are the same netlist. The reason for the second copy is under Extraction of the compensation capacitors below.

The figures below come from `signoff run signoff/transconductor.toml` (SIGNOFF PASS, finished at 2026-12-23 22:55 UTC, with the bypass nfets), which runs the bench on the extracted cell (wiring capacitance included) at the specification's three corners.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| gm_us (code 8) | 6.69 | 6.19 | 7.24 |
| gm_code0_us | 11.36 | 10.65 | 12.01 |
| gm_code15_us | 4.93 | 4.55 | 5.39 |
| rout_mohm (differential) | 690 | 559 | 654 |
| dc_gain | 4610 | 3460 | 4740 |
| excess_phase_true_mrad | 0.24 | -0.22 | 0.83 |
| excess_phase_mrad (as extracted) | -0.13 | -0.69 | 0.56 |
| excess_phase_uncomp_mrad | 0.76 | 0.35 | 1.34 |
| idd_ua | 7.93 | 7.78 | 8.10 |
| gm_off_us | 8e-10 | 8e-10 | 8e-10 |
| rout_off_mohm (differential) | 1.4e5 | 1.4e5 | 1.4e5 |
| iout_off_na | 0.007 | 0.004 | 0.011 |
| idd_off_na | 0.39 | 0.13 | 21 |
| cin_ff (per side) | 175.1 | 170.1 | 183.4 |
| cout_ff (per side) | 22.0 | 23.0 | 21.1 |
| vout_cm_offset_mv (loaded copy) | 0.24 | -0.13 | 1.46 |
| vds_tail_mv (least, headroom cases) | 207 | 201 | 224 |
| vds_input_cascode_mv (least) | 148 | 166 | 139 |

The en-low clamp and switches left the on-state cell as it was. Against the previous drawing (the same bench at the three corners), gm at every code is unchanged to four digits, the true excess phase moved by 0.0005 mrad at most, the output resistance fell by 0.04% at most, and each output gained 0.8 fF, from the switch's junction and from en's riser. The off cell's differential output resistance fell from 3.0e5 to 6.3e5 MOhm to 1.3e5 to 1.7e5 MOhm, because the input cascodes now see zero Vgs instead of a negative one. That is still a hundred times the on cell's own. Moving the clamp on the midpoint to vdd and adding the two on the input cascode sources left gm at every code unchanged to four digits and moved the true excess phase by 0.016 to 0.017 mrad (0.219, -0.233 and 0.814 mrad before), from the clamps' junctions and the risers on drain_p and drain_n. The loaded copy's output common-mode offset at fast_hot rose from 0.91 to 1.46 mV. The bypass nfets left gm, the output resistance, the supply current, the loaded copy's offset and the true excess phase as they were to the digits in the table. Each output gained 3.7 to 3.8 fF, from the nfet's junction and the en_n riser beside the output riser (not separated), the off cell's output resistance fell from 1.7e5 to 1.4e5 MOhm and its output leakage from 0.009 to 0.007 nA at typical.

The headroom case puts the input common mode 50 mV low with a 0.1 V trough on one side (and 50 mV high with a 0.1 V peak), and holds the outputs at vcm +- 0.1 V. The margins below are Vds - Vdsat at slow_cold, read from the devices in a development copy of the bench on the earlier cell (W=20 L=1 pair, W=4 L=4 tails, W=5 L=2 P units). They were not rerun for the present sizes, and the least Vds of each group in the table above is the current check. The committed bench prints the least Vds of each group because device names are not stable under sign-off.

| Device group | vcm 0.95 V | vcm 1.00 V | vcm 1.05 V |
|---|---|---|---|
| tail | 108 mV | 149 mV | 190 mV |
| input | 199 mV | 192 mV | 184 mV |
| input cascode | 113 mV | 127 mV | 143 mV |
| P unit | 153 mV | 153 mV | 152 mV |
| load cascode | 225 mV | 176 mV | 126 mV |

Note that the P unit margin depends on vbc, which the bias generator makes from its diode (pfet W=1.5 L=8 at 0.75 uA, about Vdsat + 150 mV).

## Edge over supply and temperature

The trim code is chosen at 27 C and 1.8 V and then held, so whatever moves Gm over the supply and temperature range moves the edge. Gm = 1/(R (1 + gmb/gm) + 2/gm), and the three terms that move it are these:

- The resistor's own coefficient. The kit gives res_high_po's body +0.514e-3/K, and the body is about 88% of a unit, so R rises about 1.9% from 27 to 70 C. R carries about 85% of 1/Gm, which lowers Gm by about 1.6%.
- The 2/gm term. The pair is in weak inversion at a fixed current, so gm = I/(n Vt) falls as the absolute temperature rises, by about 14% from 27 to 70 C. With this term about 15% of 1/Gm at 3.75 uA, Gm falls by about another 2%.
- The supply, through the trim switches. A switch sized at a tenth of its segment has an Ron that follows its gate drive (vdd less the source voltage) and the mobility, so the first cell lost 1.9% of Gm between 1.8 and 1.62 V and a further 1% of drift over temperature. The switches are now three times wider at L=0.15, about a fortieth of their segment.

The trim bench prints the held edge at the crossings and at the middle of each side of the range, which splits the drift into its two parts. The figures below are from `signoff sim signoff/jullowpass.toml trim --samples 0` at each corner (drawn cell, 2026-12-22 22:46 to 22:47 UTC). The first cell's row is from the same bench at slow_cold before the change (19:12 UTC), which had no side points, so its two parts are read at 1.62 V and at 0 C.

| Corner, code | Edge at 27 C, 1.8 V | 0 to 70 C at 1.8 V | 1.62 to 1.98 V at 27 C | Worst held, part half a step off |
|---|---|---|---|---|
| first cell, slow_cold, code 4 | 101.32 kHz | -8.2% (1.62 V) | +3.1% (0 C) | 10.1% |
| typical, code 8 | 100.04 kHz | -5.5% | +0.7% | 6.5% |
| slow_cold, code 4 | 102.38 kHz | -6.1% | +0.9% | 7.6% |
| fast_hot, code 13 | 100.91 kHz | -5.4% | +0.4% | 5.8% |

What is left is almost all temperature, from the resistor and the Vt term. A bias current that tracks absolute temperature would cancel the Vt term, and a development run of the cell alone at the ss process with an ideal reference proportional to absolute temperature brought the cell's drift from 0 to 70 C to 2.1%. That needs a reference that the chip does not provide today, so the present cell stays on the 1 uA reference. The larger trim steps at low codes (7.2% below code 4 at slow_cold) set most of the residual at slow_cold.

## Layout

The cell is drawn by a Magic Tcl script from the kit's device generators, and `make layout` writes it to build/layout/transconductor.gds. It measures 67.4 by 140.6 um (9476 um2). The picture below is made by `make layout-picture`.

![Transconductor layout](transconductor_layout.png)

### Floorplan

The devices sit in these rows, from the bottom:

1. the logic pfets with the clamp on the midpoint of R, the cascode-gate follower and its bias, in their own nwell
2. the logic nfets and the trim switches
3. the degeneration resistor array
4. the tail array, five rows in two columns
5. the input pair, the input cascodes and the two compensation capacitors
6. two rows of P units, with the clamps on the input cascode sources at either end of the first
7. the load cascodes and the bypass pfets across them, in one nwell with the P units
8. the two bypass nfets, above the well at either end, next to the output and cascode risers

Each row has a wiring channel on either side, one for the gates and one for the sources and drains. A channel is a set of horizontal metal2 tracks, and each terminal drops to its track on metal1. Channels are joined by metal3 risers. The nets of the p side rise on the left, their n-side twins at mirrored places on the right, and the vss and vdd straps run up the left and right edges. Substrate tap strips lie between the channels of neighbouring rows, where no drop crosses them. The well of the P units has a tap strip below its first row as well as above, because the first row would otherwise sit more than 15 um from a tap (LU.3). The follower's well is tied to its source (cascode_gate), as in the schematic, and is kept 1.8 um from the well of row 1. en reaches the switches in row 7 by a riser outside the resistor array on the left, which steps in on a track above the input row. en_n reaches the bypass nfets in row 8 by two risers at x = -27 and 27 um, each beside its own output's riser, so the outputs keep the same neighbours. A first riser through the array put 0.1 fF from en on the sources and more on the resistors next to them, and advanced the excess phase by 0.007 mrad in all three copies of the cell bench.

Each trim switch is drawn as one to four single-finger devices side by side (one W=3 for t3, one W=6 for t2, two for t1 and four for t0), which LVS merges into the schematic's device. The kit's generator puts the gate contacts of a multi-finger device at L=0.15 alternately above and below the diffusion, where they would meet the source and drain drops.

### Matching

The tail array has two columns with a dummy row below and above. A tail_gate device is two W=4 L=8 units of one side on a shared drain strip. Each side has one such device in either column (rows 1 and 3 in the order p n and n p), so the tail_gate units of both sides share one centroid, and the mirror about the cell's vertical axis maps every p device onto an n device. The two CMFB units take the middle row, one per side at mirrored places. The assignment of rows to sides and gates is one list at the top of the script, so the CMFB share can move without touching the wiring. The shared drain halves the source nets' tail junction and leaves it almost no sidewall. The units keep the schematic's W=4 per finger, because a narrower finger falls in another bin of the kit's model than the bias generator's W=4 diode.

The ten P units sit in two mirrored rows of nine slots, with pfet dummies on vdd. Five units a side cannot share a centroid in one mirrored row, since the slot positions of five units always add up to an odd number of half pitches. The first row holds three units a side in the order d n p n d p n p d, and the second two a side in the order d p d n d p d n d. The p units' slot sums are 2 and -2, so both sides share the centroid in both directions.

The two degeneration halves share one row of 46 unit resistors at 1.17 um pitch, with a dummy on vss at each end. Unit k of the p half sits next to unit k of the n half, and the pairs alternate p n, n p along the row, so each segment of one half lies among the units of the same segment of the other. Each chain runs up and down the row, with its odd units upwards, so the four trim taps of each half come out in the bottom channel and the midpoint in the top one. The trim switches sit in row 2, each next to the taps of its own segment.

The input pair (each device as four fingers of W=10, with the source on the two inner strips), the input cascodes and the compensation capacitors are mirrored about x = 0, and so are their wires. Each capacitor sits on its own side's source run (compensation_n, whose drain and source are on source_p, on the left), so the two source runs below the input row are mirror images on one track and only the capacitors' gates cross the axis. The two source nets rise at the centre, 1.8 um apart, with a grounded metal3 riser between them. Any capacitance from one source to the other adds to the compensation capacitors twice over. In every source channel each source track has the same neighbours as its twin, and in the resistor array's channel neither lies next to vss. The extracted cell has 19.0 fF from source_p to vss and 18.5 fF from source_n, and 2.6 fF between them (wiring only, extraction of the signed-off run).

### Results

`signoff run signoff/transconductor.toml` gives zero DRC errors in Magic's full rules and in the kit's KLayout deck, and LVS matches the schematic. It then runs the cell bench on the extracted netlist at the three corners (the table under Cell results). The configuration's row holds Gm at code 8 between 5.5 and 7.9 uS, and the run gives 6.69, 6.19 and 7.24 uS. Below that range the trim codes 3 to 15 would no longer reach the edge at slow_cold, and above it they would no longer reach it at fast_hot. The layout fault tests/faults/layout_compensation_gate.patch, which wires one capacitor's gate onto its own source net, is caught by LVS in the same run.

### Extraction of the compensation capacitors

Magic's extraction gives a MOS whose drain and source share one net the whole net's diffusion as its source junction. In the extracted cell each compensation capacitor comes out with ad=0.58 pd=4.58 (its own drawn strip) but as=10.15 ps=74.06, the sum of every strip on its source net, while every other device on that net keeps its own strips. Each source net is therefore simulated with about twice its junction.

A two-device test layout outside the project separates drawing from extraction. A W=1 L=0.5 nfet with its drain and source tied, and a W=4 L=1 nfet with its drain on the same net, were drawn from the kit's generator and extracted with the sign-off commands (flattened GDS, `extract all`, `ext2spice lvs`, `ext2spice cthresh 0`, Magic 8.3.629). The drawn diffusion, measured on the GDS as diffusion less poly, is 0.29 um2 and 2.58 um for each capacitor strip and 1.16 um2 and 8.58 um for the other device's drain. The extraction gave the capacitor ad=0.29 pd=2.58 and as=1.74 ps=13.74, the net's total, and the other device its own 1.16 and 8.58. The same came out without `ext2spice lvs`. The doubling is the extraction's, not the drawing's.

The cell bench's second copy restores the drawn terms, and excess_phase_true_mrad is the figure the design is held to. The extra junction advances the phase by 0.37, 0.48 and 0.27 mrad at typical, slow_cold and fast_hot (excess_phase_mrad against excess_phase_true_mrad, signed-off run). Every whole-filter bench in signoff/jullowpass.toml simulates the extracted netlist as it comes, so the seven cells there carry the extra junction.

The en-low clamps and the four bypass devices have no terminal shared with another of their own, so they come out with their drawn junctions (ad = as = 0.12 um2, pd = ps = 1.42 um). The clamps on drain_p and drain_n stand outside the first row of P units, at either end, and their nets rise on their own columns from the input row's drain runs, mirrored about the axis. Compared device by device with the previous extraction, every other device kept its terms, apart from one tail dummy with all its terminals on vss, which took the clamp's vss strip as well.

### Excess phase on the drawn cell

Without its capacitors the drawn cell lags by 0.74, 0.33 and 1.32 mrad (typical, slow_cold, fast_hot). The W=40 L=2 input pair's Cgs gives most of the lag. The source nets' capacitance to ground works the other way, which is why the tails share their drain strips and the input sources take the inner strips. The capacitors were sized on the true figure with these cell-bench runs on the final drawing:

| Capacitors | typical | slow_cold | fast_hot |
|---|---|---|---|
| none | 0.74 | 0.33 | 1.32 |
| W=3.5 L=1 | 0.29 | -0.18 | 0.92 |
| W=4 L=1 | 0.21 | -0.26 | 0.86 |
| W=2 L=2 | 0.37 | -0.07 | 0.97 |
| W=2 L=3 (chosen) | 0.22 | -0.23 | 0.81 |

The W=4 L=1, W=2 L=2 and W=2 L=3 runs had an empty track on either side of the source runs in the tail and input channels. That moved the uncompensated figure by less than 0.03 mrad, so the tracks were taken out again, and the last row is the signed-off run. The phase advance of a long capacitor varies less over the corners. At W=2 L=3, slow_cold gets 1.08 times the typical advance and fast_hot 0.98 times, against 1.13 and 0.88 times at W=4 L=1, so W=2 L=3 leaves more margin at both ends. With it the true excess phase is 0.22 mrad at typical, and smaller in magnitude than without the capacitors at every corner. The uncompensated cell's spread over the corners (1 mrad) is larger than any fixed capacitor can follow, and fast_hot keeps a lag of 0.81 mrad.

`make compensation` runs the whole filter with the drawn cell in all seven places three times in one deck, at the trimmed code (code 4) at slow_cold: with the capacitors as extracted, with them at their drawn junctions, and without them. The three edges are 104.63, 104.77 and 104.92 kHz, and the ripple is 0.491, 0.490 and 0.488 dB. The largest gain from 50 to 110 kHz is 0.003 dB below DC as extracted, and 0.005 dB and 0.014 dB above it with the drawn junctions and without the capacitors, so none of the responses peaks near the edge. The run finished at 2026-12-22 21:15 UTC, with every other cell as its schematic. doc/compensation.png shows the three responses and their differences from the one without the capacitors.

![Response near the edge with and without the compensation capacitors, drawn cell, slow_cold](compensation.png)

## Capacitor array

Each node's differential capacitance is c_n Gm / (2 pi 100 kHz) with Gm = 6.60 uS. Half of every grounded capacitance on a node counts towards it: the 1 pF grounded MIM per output, the bottom-plate estimate, the transconductor inputs and outputs on the node (50.6 fF and 17.5 fF per side each), and on node 3 the 1 pF output load. The floating capacitors make up the rest, each split into anti-parallel halves.

| Node | Target (differential) | Floating | Devices | Cells per side | Bottom plate per side |
|---|---|---|---|---|---|
| 1 | 15.94 pF | 15.32 pF | 2 x 5 of 27.53 um | 154 fF (3 outputs, 2 inputs) | 81.8 fF |
| 2 | 10.64 pF | 10.05 pF | 2 x 3 of 28.79 um | 136 fF (2 outputs, 2 inputs) | 46.0 fF |
| 3 | 15.94 pF | 14.83 pF | 2 x 5 of 27.08 um | 136 fF (2 outputs, 2 inputs) | 79.9 fF |
| bridge | 1.08 pF | 2.15 pF per side | 2 x 2 of 23.05 um | | |

The table gives the array as first sized, before it was drawn. The drawn array builds every capacitor from one unit and replaces the estimate with extracted bottom plates and wiring (doc/capacitor_array.md). The grounded MIM is one 22.21 um device (1.00 pF) per output, with its bottom plate on vss. The bottom-plate estimate takes each met3 plate 0.2 um larger than its MIM, at Magic's met3-to-substrate figures (12.37 aF/um2 and 40.99 aF/um). The input capacitance of the cmfb amplifiers, the comparator and the kick source is not counted, and will lower the edge slightly.

Note that the array was sized for the earlier cell. The present cell's input capacitance is 175 fF per side at typical (cell bench, signed-off run above), against the 50.6 fF in the table, so each node, with two inputs per side, carries about 0.12 pF more differential capacitance than planned (1.2% of node 2's). The whole filter was not rerun with the present cell, apart from `make compensation` (under Excess phase on the drawn cell).

While sizing the array, a development ladder (seven transconductors, this array, ideal common-mode loops on vcmfb) was run in AC at code 8. It gave an edge of 100.2 kHz, DC gain -6.03 dB, ripple 0.50 dB and attenuation 40.0 dB at typical. In the whole filter with its real CMFB amplifiers and bias generator, the ac bench gives 99.97 kHz at code 8, typical, and the trim bench picks code 4 at slow_cold and code 13 at fast_hot (clean-clone CI runs of 99511f7 and 4b1eb6c, figures in the README). At 27 C and 1.8 V, the ss corner with res and cap high lands between codes 4 (102.1 kHz) and 5 (95.9 kHz), and the ff corner with res and cap low between codes 13 (102.2 kHz) and 14 (98.5 kHz). The Gm step near code 4 is 6.2 to 6.6%, slightly above the planned 6%.

## Not run

Noise, distortion, mismatch and transient runs of the cell alone were not run. `signoff run signoff/jullowpass.toml` was not run with the present cell, so the README's whole-filter figures belong to the earlier cell.
