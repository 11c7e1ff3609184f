# Bias generator and CMFB amplifier

## Bias generator

Every bias in the filter comes from the 1 uA reference into iref. The reference diode is one N unit in parallel with a series string of three N units, so it runs at the N unit's own current density and any N unit on iref carries 0.75 uA. Two such sinks feed the vbp replica and the vbc diode.

The vbp replica is a P unit under a cascode of a quarter of the load cascode's width, with vbp taken from the cascode drain. Its P unit therefore sees the same Vds as the load P units in the cells, and the load current follows the replica current exactly. The cascode bias vbc is a single diode-connected pfet (W=1.5, L=8) on 0.75 uA, because two stacked pfet gate drops do not fit at 1.62 V. Its size puts every load P unit 100 to 120 mV above Vdsat at all three corners.

vbn is made by three identical branches, each a cascoded P unit on vbp feeding an N unit whose drain is held at about 0.3 V by a quarter-size input device (W=5, L=1) with its gate on vcm. The N unit thus runs at the same Vds as the tails it mirrors into. As a plain diode at 0.6 V it left the tails 2% short of the loads. Together with the same effect at the vcmfb diode, that cost about 40 mV of common-mode offset. Three branches instead of one average the mismatch of the P unit and N unit that set the tail-to-load ratio of every cell (see Mismatch below).

vcm is the Vgs of a long, narrow nfet (W=0.6, L=12) in strong inversion, fed from a cascoded P unit, with 0.8 pF of MIM to vss. Its Vgs sits 0.30 to 0.32 V above the input device's Vgs at every corner and rises slightly when hot, as the tails' Vdsat does. We first considered a resistor drop on the reference current, but that falls by 20% from slow_cold to fast_hot (resistor corner and temperature coefficient) and would put the tails in triode at fast_hot. At slow_cold the input device (W=20, L=1, 3 uA, source at 0.3 V) has Vgs = 0.660 V, so the rule asks for vcm = 0.960 V, and the generator gives 0.965 V.

vbk and vbq are plain diode-connected N units fed from cascoded P units through pfet switches. While tm is low an inverter inside the cell opens the switches and clamps both nodes to vss, so neither branch draws current.

| Pin | Typical | slow_cold | fast_hot |
|---|---|---|---|
| vbn (V) | 0.607 | 0.639 | 0.566 |
| vbp (V) | 0.713 | 0.480 | 0.972 |
| vbc (V) | 0.464 | 0.246 | 0.702 |
| vcm (V) | 0.933 | 0.965 | 0.902 |
| vbk, vbq with tm high (V) | 0.606 | 0.638 | 0.565 |
| Supply current with tm low, iref included (uA) | 5.56 | 5.48 | 5.70 |
| Supply current with tm high (uA) | 7.09 | 6.97 | 7.21 |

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

Each integrator node has its own amplifier. Two nfet pairs (W=8, L=4) compare outp and outn with vcm, and each pair runs on a tail of two N units in series (0.375 uA) with a 140 kOhm res_high_po in each source. A local pmos mirror makes a standing 1.125 uA into vcmfb. The vcm side of both pairs takes 0.375 uA of it at zero error, which leaves 0.75 uA in the vcmfb diode and sets every CMFB unit on the node at its nominal share. When the output common mode rises, the vcm side takes less, the diode takes more and vcmfb rises, so the tails sink more. The amplifier draws 1.87 uA at typical (1.84 uA at slow_cold, 1.90 uA at fast_hot).

The vcmfb diode is one N unit under a quarter-size input device on vcm, for the same reason as in the bias generator. The sink of the mirror reference has a cascode on vcm for the same purpose. The drains of the two devices in each pair sit about 1 V apart, and so do those of the mirror's reference and outputs. With 2 um long devices in both places the systematic error at fast_hot was 8 mV, so both are 4 um long.

The degeneration sets the loop gain and the linear range together. With 140 kOhm per side the pairs stay linear for a 0.1 V peak on each output, and the loop crosses over at 0.8 MHz on node 1. The 1 pF grounded MIM at each output is the dominant pole. The vcmfb node is the second pole, at 3.3 to 3.5 MHz with six CMFB units on it, which is at least four times the crossover at every corner.

Loop gain was taken with Tian's method, with the probe in the vcmfb net between the amplifier and the gates of the CMFB units, around the cell netlist in spice/transconductor.spice. The testbench has three transconductors on the node (one driven, one wired as the source termination, one at vcm), one reader, 1 pF grounded MIM per side and the floating node capacitor. Nodes 2 and 3 are the same testbench with one cell turned off (four units), and test mode has two cells off (two units).

| Corner | Node 1, six units | Nodes 2 and 3, four units | Test mode, two units |
|---|---|---|---|
| typical | 72.1 deg, 0.78 MHz | 80.5 deg, 0.55 MHz | 83.8 deg, 0.30 MHz |
| slow_cold | 73.5 deg, 0.70 MHz | 81.4 deg, 0.49 MHz | 84.1 deg, 0.27 MHz |
| fast_hot | 69.9 deg, 0.83 MHz | 79.0 deg, 0.59 MHz | 82.9 deg, 0.32 MHz |

At the crossings the least node 1 margin is 69.6 deg (ff, 70 C, 1.62 V). Extra capacitance on the outputs, such as the array's bottom plates or the bridge, lowers the crossover and adds margin. These are single-loop figures. The coupling of nodes 1 and 3 through the bridge is left to the whole-circuit cmfb bench.

The cmfb_cell bench (bench/cmfb_cell.sp) closes one loop on node 2 with its real load: G_12 and G_32 drive the node, G_21, G_23 and the comparator read it, and the capacitor array (nodes 1 and 3 held at vcm) and the top's wire estimates load it. Everything is biased from the bias generator on a 1 uA reference. The loop gain comes from the same two-injection probe in the vcmfb net. In test mode G_32 and G_23 are off and the comparator is on. The figures are from `signoff sim signoff/jullowpass.toml cmfb_cell` with the drawn transconductor and every other cell as its schematic.

| Corner | Common-mode error (mV) | Loop gain at 1 kHz (dB) | Phase margin, crossover | Test mode |
|---|---|---|---|---|
| typical | 0.19 | 54.9 | 77.7 deg, 0.55 MHz | 84.0 deg, 0.28 MHz |
| slow_cold | 0.65 | 53.9 | 78.4 deg, 0.50 MHz | 84.4 deg, 0.25 MHz |
| fast_hot | -0.52 | 55.5 | 76.4 deg, 0.58 MHz | 83.3 deg, 0.30 MHz |

The common-mode error is the mean of the two outputs minus vcm, at the operating point and then with a 90 kHz differential tone of 410 to 480 mVpp on the node, averaged over five periods after settling.

| Corner | No tone, node 1 (mV) | Tone, node 1, mean and range (mV) | Tone, node 2, mean and range (mV) |
|---|---|---|---|
| typical | -1.4 | -0.6, -1.9 to +1.0 | -0.7, -1.8 to +0.5 |
| slow_cold | -1.0 | -0.3, -1.5 to +0.9 | -0.4, -1.4 to +0.6 |
| fast_hot | -1.9 | -1.3, -2.6 to +0.5 | -1.3, -2.4 to 0.0 |

The largest error without the tone at the crossings is -4.2 mV (ff, 0 C, 1.98 V). From a supply ramp of 10 us starting at zero, the node 1 common mode is within 5 mV of vcm 0.2 us after the ramp ends, at all three corners.

## Mismatch

A 16-sample mismatch run of the node 1 testbench at typical (the kit's tt_mm models) gives a common-mode error of 1.8 mV mean and 25 mV standard deviation, from -43 to +43 mV. The loop corrects a current error of about 2.5 nA per mV, and the errors it must correct are a few percent of microampere currents. The largest is the tail-to-load ratio set by one P unit and one N unit in the bias generator, which all cells share. With one vbn branch the spread was 62 mV, and three branches brought it to 34 mV. Lowering the degeneration from 280 kOhm to 140 kOhm per side brought it to 25 mV. The other terms are the mirror that sets the standing 1.125 uA, the vcmfb diode against the units it drives, and each cell's own loads against its tails.

A 3 sigma spread of 75 mV is more than the 50 mV of input common-mode error that vcm allows for, and at slow_cold it would leave the tails of the next cells about 30 mV above Vdsat at the signal trough. The mismatch runs at the corners should therefore print the node common modes. The remaining steps that would help are more copies of the vbn branch (the bias generator has 0.44 uA of its 6 uA budget left) and a larger standing mirror in the CMFB amplifier.

## What was run

Operating points of the bias generator at the three corners and the six crossings above. The CMFB loop gain, common-mode error and vcmfb pole at the three corners, the loop gain and error at four crossings, the tone at the three corners, the supply ramp at the three corners, and the mismatch run at typical only. The corners were built from the kit's parameter files (ss with resistor and capacitor high, ff with both low), since the kit's ss and ff sections keep nominal passives. The vcmfb pole was taken from an AC current into vcmfb with both outputs held at vcm.

Not run: mismatch at slow_cold and fast_hot, the tone at the crossings, and any run with the three loops closed together.
