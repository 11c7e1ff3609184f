# Transconductor and capacitor array

## Transconductor

The cell is an nfet_01v8 pair (W=20 L=1) with split tails and a res_high_po degeneration resistor R between the two sources. Each tail is three N units on vbn and one on vcmfb, and each load is four P units on vbp under a W=10 L=1 wide-swing cascode on vbc, so each side carries 3.0 uA. The input of one side pulls current from the opposite output, so a positive differential input raises outp and the cell delivers Gm (v(inp) - v(inn)) into outp.

Each input device has an nfet cascode (W=10 L=0.5) between its drain and the output. Without it the cell's DC gain equals the input device's own gm/gds, which is about 160 for nfet_01v8 at these lengths and currents (L=4 still gives only 280), far short of the 400 that test mode needs. The cascode gate is made inside the cell. A pfet follower (W=5 L=2, body on its source) sits on the midpoint of R, which carries the source common mode, and a P unit at twice its length (W=5 L=4, about 0.33 uA) feeds it from load_gate. The cascode sources therefore sit one pfet Vgs minus one nfet Vgs above the input sources, about 0.25 V, and follow the input common mode and the corner. This costs about 0.33 uA per cell.

The degeneration is made of one unit resistor (w=0.69 l=6.26, about 3.47 kOhm including its head), so the binary weights hold with the head resistance included. Each half is six fixed units at the source end followed by segments of 8, 4, 2 and 1 units for t3 to t0, with the smallest segment next to the midpoint. The segments near the midpoint see the least signal, which keeps the switch resistance out of the distortion. An nfet_01v8 switch (L=0.5, W of 1, 2, 4 and 8 um) shorts each segment whose bit is low, so its Ron stays near a tenth of the segment at every code. The switches are driven from four small inverters inside the cell.

R at code 8 is about 100 kOhm rather than 126 kOhm. The input pair's body effect makes the source follow the gate by only about 1/(1 + gmb/gm), so Gm = 1/(R (1 + gmb/gm) + 2/gm). We sized R for Gm = 6.60 uS at code 8, typical, which keeps the linear range I R (1 + gmb/gm) near the planned 0.38 V. Code 0 gives Gm +64% and code 15 gives -25%.

Two anti-parallel nfet_01v8 capacitors (W=1 L=0.5) across R provide the excess-phase compensation. They sit at 0 V, in depletion. The lag in this cell comes from the input cascode sources (drain_p, drain_n) and from Cgs, and the capacitor's zero, which advances the phase, cancels it. Capacitance from the sources to ground advances the phase as well, so the capacitors were sized on the cell bench rather than from a pole estimate. On the schematic, W=4 cancelled the lag at typical. The drawn cell's source wiring already supplies most of that phase advance, so the capacitors were cut to W=1 against the extracted cell (see Layout below).

With en low, the local tail gates and the cascode gate go to vss and the load gates to vdd. vbn and vcmfb reach the cell through nfet pass devices, and vbp through a transmission gate because it sits near mid-supply. No switch is in the signal path.

## Cell results

The cell bench (bench/transconductor.py with bench/transconductor_cell.spice) biases the cell from the bias generator on a 1 uA reference, so the common mode and the bias currents are the corner's own. It loads the integrating copy with node 1's capacitance, its own cmfb amplifier and the input of the next cell. Excess phase is the phase lag of the short-circuit transadmittance at 100 kHz, which is the term that enters the resonator's damping next to 1/A. A negative value is a phase advance. The uncompensated copy is the same netlist with the capacitors across R left out, so the bench serves the schematic and the extracted cell alike.

The figures below come from `signoff run signoff/transconductor.toml`, which runs the bench on the extracted cell (wiring capacitance included) at the specification's three corners.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| gm_us (code 8) | 6.64 | 6.16 | 7.13 |
| gm_code0_us | 11.00 | 10.29 | 11.45 |
| gm_code15_us | 4.94 | 4.57 | 5.37 |
| rout_mohm (differential) | 961 | 886 | 823 |
| dc_gain | 6380 | 5460 | 5870 |
| excess_phase_mrad | -1.06 | -1.52 | -0.58 |
| excess_phase_uncomp_mrad | -0.57 | -0.90 | -0.21 |
| idd_ua | 6.44 | 6.32 | 6.59 |
| gm_off_us | 8e-11 | 8e-11 | 9e-11 |
| iout_off_na | 0.004 | 0.004 | 0.004 |
| idd_off_na | 0.27 | 0.02 | 21 |
| cin_ff (per side) | 50.5 | 49.0 | 52.7 |
| cout_ff (per side) | 17.5 | 18.4 | 16.7 |
| vds_tail_mv (least, headroom cases) | 201 | 196 | 217 |
| vds_input_cascode_mv (least) | 146 | 165 | 133 |

The headroom case puts the input common mode 50 mV low with a 0.1 V trough on one side (and 50 mV high with a 0.1 V peak), and holds the outputs at vcm +- 0.1 V. The margins below are Vds - Vdsat at slow_cold, read from the devices in a development copy of the bench. The committed bench prints the least Vds of each group instead, because device names are not stable under sign-off.

| Device group | vcm 0.95 V | vcm 1.00 V | vcm 1.05 V |
|---|---|---|---|
| tail | 108 mV | 149 mV | 190 mV |
| input | 199 mV | 192 mV | 184 mV |
| input cascode | 113 mV | 127 mV | 143 mV |
| P unit | 153 mV | 153 mV | 152 mV |
| load cascode | 225 mV | 176 mV | 126 mV |

The least margin at fast_hot is 88 mV (input cascode, vcm 0.95 V). Note that the P unit margin depends on vbc, which the bench makes from its own diode (pfet W=1 L=8 at 0.75 uA, about Vdsat + 150 mV).

## Layout

The cell is drawn by a Magic Tcl script from the kit's device generators, and `make layout` writes it to build/layout/transconductor.gds. It measures 67.4 by 95.3 um (6423 um2). The picture below is made by `make layout-picture`.

![Transconductor layout](transconductor_layout.png)

### Floorplan

The devices sit in seven rows, from the bottom:

1. the logic pfets, the cascode-gate follower and its bias, in their own nwell
2. the logic nfets and the eight trim switches
3. the degeneration resistor array
4. the tail units
5. the input pair, the input cascodes and the two compensation capacitors
6. the P units
7. the load cascodes, in one nwell with the P units

Each row has a wiring channel on either side, one for the gates and one for the sources and drains. A channel is a set of horizontal metal2 tracks, and each terminal drops to its track on metal1. Channels are joined by metal3 risers. The nets of the p side rise on the left, their n-side twins at mirrored places on the right, and the vss and vdd straps run up the left and right edges. Substrate tap strips lie between the channels of neighbouring rows, where no drop crosses them. The follower's well is tied to its source (cascode_gate), as in the schematic, and is kept 1.8 um from the well of row 1.

### Matching

The eight tail units form one row in the order p n n p n p p n, with a dummy at each end whose gate, source and drain are on vss. Both sides have their centroid at the middle of the row, and the mirror about the cell's vertical axis maps every p unit onto an n unit. The two cmfb units take the two middle places, one per side. The assignment of units to tail_gate and cmfb_gate is one list at the top of the script, so the cmfb share can move without touching the wiring. The P units use the same order, with pfet dummies on vdd.

The two degeneration halves share one row of 44 unit resistors at 1.17 um pitch, with a dummy on vss at each end. Unit k of the p half sits next to unit k of the n half, and the pairs alternate p n, n p along the row, so each segment of one half lies among the units of the same segment of the other. Each chain runs up and down the row, with its odd units upwards, so the four trim taps of each half come out in the bottom channel and the midpoint in the top one. The trim switches sit below their own segments in row 2.

The input pair (each device as two fingers of W=10), the input cascodes and the compensation capacitors are mirrored about x = 0, and so are their wires. The two source nets rise at the centre, 1.8 um apart, with a grounded metal3 riser between them. Any capacitance from one source to the other adds to the compensation capacitors, and the shield brings the extracted coupling from 7.1 fF down to 2.2 fF. Both source nets carry the same length of wire out of the resistor array.

### Results

`signoff run signoff/transconductor.toml` gives zero DRC errors in Magic's full rules and in the kit's KLayout deck, and LVS matches the schematic. It then runs the cell bench on the extracted netlist at the three corners (the table under Cell results). The configuration's row holds Gm at code 8 between 5.5 and 7.9 uS. Below that range the trim codes 3 to 15 would no longer reach the edge at slow_cold, and above it they would no longer reach it at fast_hot. The cell measures 67.4 x 95.3 um (6423 um2).

### Excess phase on the drawn cell

The drawn cell advances the phase at 100 kHz even without the compensation capacitors. The two source nets carry about 15 fF more to vss than the schematic's estimate (about 19 fF each in the extraction), and the resistor array's wiring adds more along the chain. To the differential half-circuit this capacitance sits across R/2 just as the compensation capacitors do, so it supplies the phase advance that they were sized for. With the schematic's W=4 capacitors the extracted cell gave -1.43, -1.95 and -0.89 mrad (typical, slow_cold, fast_hot), and -0.60, -0.94 and -0.23 mrad with them left out. We cut them to W=1, which gives -1.06, -1.52 and -0.58 mrad. No capacitor size reaches zero on this layout. The remaining step is less wiring on the source nets, which belongs with the layout of the whole ladder. Every figure stays inside the 3 mrad that the test-mode resonator and the ripple budget allow.

`make compensation` runs the whole filter with the drawn cell in all seven places twice in one deck, with and without the capacitors, at the trimmed code (code 4) at slow_cold, where the cell's phase advance is largest. It gives an edge of 102.88 kHz and 0.500 dB of ripple with the capacitors, and 103.05 kHz and 0.498 dB without them. Neither response peaks near the edge (the largest gain from 50 to 110 kHz is 0.024 dB and 0.015 dB below DC). doc/compensation.png shows the two responses and their difference.

![Response near the edge with and without the compensation capacitors, drawn cell, slow_cold](compensation.png)

With the drawn cell in all seven places and the W=4 capacitors, `signoff sim signoff/jullowpass.toml ac --corner typical` gave an edge of 99.43 kHz and a 10 kHz tone gain of -6.151 dB, against 99.92 kHz and -6.152 dB on the schematic. `signoff sim signoff/jullowpass.toml count --corner typical` still gave a ring of 139.8 mV at the end of the window and an oscillation at 77.45 kHz. The whole-filter figures at every corner with the W=1 capacitors are in the README.

## Capacitor array

Each node's differential capacitance is c_n Gm / (2 pi 100 kHz) with Gm = 6.60 uS. Half of every grounded capacitance on a node counts towards it: the 1 pF grounded MIM per output, the bottom-plate estimate, the transconductor inputs and outputs on the node (50.6 fF and 17.5 fF per side each), and on node 3 the 1 pF output load. The floating capacitors make up the rest, each split into anti-parallel halves.

| Node | Target (differential) | Floating | Devices | Cells per side | Bottom plate per side |
|---|---|---|---|---|---|
| 1 | 15.94 pF | 15.32 pF | 2 x 5 of 27.53 um | 154 fF (3 outputs, 2 inputs) | 81.8 fF |
| 2 | 10.64 pF | 10.05 pF | 2 x 3 of 28.79 um | 136 fF (2 outputs, 2 inputs) | 46.0 fF |
| 3 | 15.94 pF | 14.83 pF | 2 x 5 of 27.08 um | 136 fF (2 outputs, 2 inputs) | 79.9 fF |
| bridge | 1.08 pF | 2.15 pF per side | 2 x 2 of 23.05 um | | |

The grounded MIM is one 22.21 um device (1.00 pF) per output, with its bottom plate on vss. The bottom-plate estimate takes each met3 plate 0.2 um larger than its MIM, at Magic's met3-to-substrate figures (12.37 aF/um2 and 40.99 aF/um). The input capacitance of the cmfb amplifiers, the comparator and the kick source is not counted, and will lower the edge slightly.

While sizing the array, a development ladder (seven transconductors, this array, ideal common-mode loops on vcmfb) was run in AC at code 8. It gave an edge of 100.2 kHz, DC gain -6.03 dB, ripple 0.50 dB and attenuation 40.0 dB at typical. In the whole filter with its real CMFB amplifiers and bias generator, the ac bench gives 99.94 kHz at code 8, typical, and the trim bench picks code 4 at slow_cold and code 13 at fast_hot (figures in the README). At 27 C and 1.8 V, the ss corner with res and cap high lands between codes 4 (102.1 kHz) and 5 (95.9 kHz), and the ff corner with res and cap low between codes 13 (102.2 kHz) and 14 (98.5 kHz). The Gm step near code 4 is 6.2 to 6.6%, slightly above the planned 6%.

## Not run

Noise, distortion, mismatch and transient runs of the cell alone were not run. The whole filter's noise, distortion and mismatch figures come from the project's benches and are listed in the README.
