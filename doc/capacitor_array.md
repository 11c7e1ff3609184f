# Capacitor array

The array holds every capacitor of the filter's three integrating nodes: the floating capacitor of each node, the bridge from node 1 to node 3, and the grounded capacitor on each of the six outputs, which sets the dominant pole of that node's CMFB loop. Every capacitor is built from one sky130_fd_pr__cap_mim_m3_1 unit of 9.98 by 9.98 um, so the ratios between the nodes are ratios of unit counts and hold under process spread of the MIM. The node values themselves come from doc/transconductor.md (Capacitor array), where each node's differential total is c_n Gm / (2 pi 100 kHz) at Gm = 6.60 uS.

## Units

| Capacitor | Between | Units | MIM, kit model |
|---|---|---|---|
| node 1 | n1p, n1n | 35 + 35 anti-parallel | 14.48 pF |
| node 2 | n2p, n2n | 23 + 23 anti-parallel | 9.51 pF |
| node 3 | n3p, n3n | 34 + 34 anti-parallel | 14.06 pF |
| bridge, p side | n1p, n3p | 5 + 5 anti-parallel | 2.07 pF |
| bridge, n side | n1n, n3n | 5 + 5 anti-parallel | 2.07 pF |
| grounded, nodes 1 and 2 | each output, vss | 5 | 1.03 pF |
| grounded, node 3 | each output, vss | 4 | 0.83 pF |
| dummies | vss, vss | 68 | |

The kit's model gives a unit 0.2068 pF (2.0 fF/um2 and 0.19 fF/um of edge). Magic also extracts about 10 fF from each unit's top plate to its own bottom plate, so a unit counts about 0.215 pF in the extracted array. The bottom plates and the wiring add 0.27 to 0.49 pF from each output to vss, and that is why the grounded MIM is smaller than the 1 pF of the schematic before drawing. Each output still has 1.25 pF or more to vss in all.

The counts are the integers that bring the four figures of bench/capacitors.sp closest to what the schematic gave before the array was drawn, once the wiring is counted. The unit size then sets the common level. Note that a unit side must be a multiple of 0.01 um, because the script places the plates by their half widths on Magic's 5 nm grid.

## Layout

layout/capacitor_array.tcl places 300 copies of one generated unit in 15 rows of 20, and `make layout` writes build/layout/capacitor_array.gds. The array measures 275.2 by 337.2 um. The outer ring of 66 units and two slots inside are dummies with both plates on vss.

![Capacitor array layout](capacitor_array_layout.png)

### Placement and matching

The script holds the placement as a map of letters, one row of text for each row of units, bottom row first. Each letter names the two nets of a unit, top plate first (for example A for n1p over n1n and a for n1n over n1p). The right half of every row mirrors the left half, and each unit there is flipped and has p and n exchanged. Each node's p and n sides therefore see the same plates and the same wiring, and the anti-parallel halves come out of the mirror by themselves. The left half was filled by a short search that placed the centroids of node 1, node 2, node 3 and of each bridge side within 0.05 pitch of the array's centre in both directions, while keeping the number of nodes in each row small. Under a linear gradient of the MIM's capacitance per area the ratios of the nodes and the bridge then stay as drawn. The grounded units only set the CMFB poles, and they sit within 0.5 pitch of the centre, apart from the fifth unit of nodes 1 and 2, which took a spare slot at the edge of the middle rows.

### Wiring

Below every row runs a channel of horizontal met2 tracks at 1.0 um pitch. Each unit drops its top plate on met4 and its bottom plate on met3 to the tracks of its nets, through via3 and via2. The tracks run out to met3 risers outside the array, with the p nets on the left, their n twins at mirrored places on the right, and a vss riser on either side. A channel carries only the nets of its row. The p tracks of the nodes come first, each followed by a vss track that shields it from the next node, then the innermost node's p and n tracks side by side, and then the n tracks in reverse order. A bridge unit's plates therefore never couple to the track of the opposite sign. The bottom-plate drops reach the lower tracks across the upper ones, so seven of the thirteen rows put their n tracks on top. A substrate tap below the array ties the substrate to vss, so the plates' capacitance to the substrate is capacitance to vss. Every port is labelled on its riser.

## Results

`signoff run signoff/capacitor_array.toml` ends in SIGNOFF PASS. Magic's full rules and the kit's KLayout deck find no errors, LVS matches, and the extracted netlist holds the schematic's 300 units with the same plates, top plate first (the 68 dummies drop out of the comparison as shorted). The extraction gives 4718 fF of wiring capacitance. The configuration's row holds the worst error of C2/C1, C3/C1 and bridge/C1 against the schematic before drawing within 1%. The run gives 0.404% at typical, 0.389% at slow_cold and 0.422% at fast_hot, the largest part in C2/C1.

bench/capacitors.sp measures the array alone at 100 kHz. The table compares the schematic before drawing (run build/caparray/before on bebff30, `signoff sim signoff/jullowpass.toml capacitors --corner typical`) with the extracted array (the signed-off run above).

| Figure | Schematic | Drawn, typical | Change | Drawn, slow_cold | Drawn, fast_hot |
|---|---|---|---|---|---|
| c_node1_pf | 16.941 | 16.925 | -0.09% | 19.088 | 14.911 |
| c_node2_pf | 10.573 | 10.605 | +0.30% | 11.959 | 9.345 |
| c_node3_pf | 16.446 | 16.459 | +0.08% | 18.553 | 14.510 |
| c_bridge_pf | 2.153 | 2.150 | -0.14% | 2.429 | 1.890 |
| c_node1_side_pf | 3.235 | 3.726 | +15.2% | 4.144 | 3.336 |

Each side of node 1 carries 0.49 pF more to vss than before, the wiring less the grounded MIM given up. In the extracted array n1p has 491.4 fF to vss and n1n 488.9 fF, n2p 280.3 fF and n2n 274.4 fF, and n3p and n3n 424.4 fF each. Like-signed coupling between nodes is 29 fF from node 1 to node 2 and 32 fF from node 2 to node 3 on each side.

### Whole filter

signoff/jullowpass.toml now simulates the extracted array in every whole-filter bench. The trim bench at typical (`signoff sim signoff/jullowpass.toml trim --corner typical -j 1 --samples 0`) was run on bebff30 with the schematic array (run build/caparray/trim_before, its nominal part) and with the drawn array (run build/caparray/trim).

| Figure | Schematic array | Drawn array |
|---|---|---|
| trim_code | 8 | 8 |
| edge at code 8, 1.8 V, 27 C | 99.988 kHz | 99.742 kHz |
| edge_error_pct | 0.012 | 0.258 |
| edge_drift_pct | 4.002 | 4.136 |
| edge_held_residual_pct | 6.446 | 6.358 |
| ripple_db | 0.4947 | 0.4912 |
| attenuation_db | 40.116 | 40.119 |

The edge at code 8 is 0.25% lower, within the spread of the array's own figures against the schematic (up to 0.30%), and every row of the bench stays well inside its limit. The larger capacitance to vss slows the CMFB loops a little. The cmfb bench at typical with the drawn array (run build/caparray/cmfb) gives a least phase margin of 70.8 degrees, against 66.6 degrees in the README's table for the earlier array, and a common-mode error of 0.22 mV. The other whole-filter benches were not run with the drawn array, and none was run at slow_cold or fast_hot.

## Faults

tests/faults/layout_array_shield.patch leaves out the vss track between each node's p track and the next node's. LVS cannot see it, but n1p then runs beside n3p over the whole array, and the bridge's p side gains about 40 fF. The ratio row catches it in the signed-off run, at 1.84 to 1.93% over the three corners. tests/faults/bridge_crossed.patch crosses the bridge to unlike-signed outputs in the schematic and in the drawing alike, and it is aimed at spec:model_attenuation in signoff/jullowpass.toml. The model bench at typical (`signoff sim signoff/jullowpass.toml model --corner typical -j 1 --samples 0`) gives 40.09 dB on a clean copy and 26.40 dB on a patched one, where the trim search moves to code 10 and the ripple to 0.74 dB. Note that bench/kick.sp still places bias_generator without its pd port, so on this commit the model bench stops at its kick run. Both copies had that port tied to 0 in bench/kick.sp, and the fault was not run at the other corners.
