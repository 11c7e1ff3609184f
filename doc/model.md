# Real-number model

model/jullowpass.sv is a real-number SystemVerilog model of the ladder, the test-mode oscillator and the comparator. It runs in Icarus (iverilog -g2012) on a fixed 10 ns step of its own, and every parameter comes from block runs of the cells at one corner. It carries the runs that are too long for transistors (the distortion spectra and the full trim sweep, `make model-spectra` and `make model-trim`, recorded in the model records), and the logic testbench uses it in place of the analog core.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| vin | in | real | differential input, V |
| trim | in | logic [3:0] | trim code (8 t3 + 4 t2 + 2 t1 + t0). An unknown code is a $fatal |
| tm | in | logic | test mode, active when exactly 1 |
| kick | in | logic | start-up kick, active when exactly 1 |
| vout | out | real | differential output (node 3), V |
| vnode2 | out | real | differential voltage of node 2, V |
| comp | out | logic | comparator output, low while tm is low |

The parameter file is named by the plusarg `+model_params=FILE`. Each line is `name value` in SI units, and lines starting with `#` are comments. A missing, repeated or unparsed parameter stops the run with $fatal, so there are no defaults.

## Equations

Every voltage and current is differential. A cell with input v delivers a current i into the p side of its output node and takes it out of the n side, so a node with differential capacitance C follows C dv/dt = i. The cells are

    i = (k0 + k2 v^2) (v - tau dv/dt),    tau = excess_phase / (2 pi 100 kHz)

where v is the cell's differential input. With the signs of the leapfrog, the three nodes obey

    C11 dv1/dt + C13 dv3/dt = G_in(vin) - G_s(v1) - G_21(v2) - 3 g_out v1
    C22 dv2/dt             = G_12(v1) - G_32(v3) - 2 g_out v2
    C13 dv1/dt + C33 dv3/dt = G_23(v2) - G_l(v3) - 2 g_out v3

and vout is v3. Nodes 1 and 3 share the bridging capacitor, so their derivatives come from the 2 x 2 capacitance matrix at every evaluation. The node capacitances are built from the block figures:

| Term | Value |
|---|---|
| C11 | c_array1 + (3 c_out + 2 c_in + c_wire1) / 2 |
| C22 | c_array2 + (2 c_out + 2 c_in + c_wire2) / 2 |
| C33 | c_array3 + (2 c_out + 2 c_in + c_wire3 + c_load) / 2 |
| C13 | -c_bridge / 2 |

Half of a grounded capacitance per side counts towards the differential value. The array's node 1 and node 3 values are measured with the other nodes held, so they already hold half of the bridge. The bridge joins like-signed sides, so it enters the off-diagonal term with a minus sign.

The excess phase is modelled as the first-order term of a delay, i.e. a current proportional to the input's derivative. We chose this over a delay or a first-order lag because the drawn cell leads at 100 kHz (about -1 mrad), and neither a delay nor a lag can lead. The derivative is taken from the previous step, which is a one-step delay on a term a thousand times smaller than the cell current.

The state advances by classical fourth-order Runge-Kutta with vin held over each step. At 10 ns the step is about 1/1600 of a period at 100 kHz, and the phase error of the integration is far below the excess phase itself.

## Test mode

With tm high, G_in, G_s, G_23 and G_32 are off. They carry no current and load their output nodes with g_out_off instead of g_out. Their terminals also carry an off cell's capacitance (c_in_off and c_out_off) in place of an on cell's, so the three nodes take these values in test mode:

| Term | Test-mode value | Off cells' terminals on the node |
|---|---|---|
| C11 | c_array1 + (c_out + 2 c_out_off + c_in + c_in_off + c_wire1) / 2 | outputs of G_in and G_s, input of G_s |
| C22 | c_array2 + (c_out + c_out_off + c_in + c_in_off + c_wire2) / 2 | output of G_32, input of G_23 |
| C33 | c_array3 + (c_out + c_out_off + c_in + c_in_off + c_wire3 + c_load) / 2 | output of G_23, input of G_32 |

The off cell's input devices are held on with their sources at vss (transconductor notes), so its input is a gate over a channel in strong inversion. At code 8 the model bench's block run gives c_in_off of 620, 623 and 615 fF per side at typical, slow_cold and fast_hot, against c_in of 175 fF at typical, and c_out_off of 65, 70 and 63 fF against c_out of 19 fF. In test mode node 1 then carries 269 fF more than in normal mode and node 2 246 fF more at typical, or 1.6% and 2.3%. Node 3 takes no part in the ring, but it reaches node 1 through the bridge, so its value changes by the same rule.

Node 1 also sees the kick source

    i = -(g_kick + g3 v1^2) v1,    g3 = -4 g_kick / (3 A^2)

where g_kick is the small-signal conductance (negative) and A is the amplitude at which its describing function crosses zero, so the ring on node 1 settles at a peak of A. While kick is high the kick current is added into node 1.

The comparator compares v2 with its trip points. Its decision rises when v2 exceeds trip_high and falls when v2 drops below trip_low, and comp follows the decision after delay_rise or delay_fall. The crossing is interpolated within the step, so comp is not quantised to the 10 ns grid. With tm low the comparator is off and comp is low, and a change still waiting for its delay when tm falls is dropped.

The ring's ratio to the edge at code 8, from the model's test-mode run and its own edge at each corner's parameters, before and after the model carried these capacitances, and on transistors:

| Ratio of ring to edge, code 8 | typical | slow_cold | fast_hot |
|---|---|---|---|
| Model without the off cells' capacitance (count, ring) | 0.7828 (80, 78.22 kHz) | 0.7841 (66, 64.36 kHz) | 0.7783 (98, 95.47 kHz) |
| Model with it (count, ring) | 0.7669 (79, 76.62 kHz) | 0.7690 (65, 63.12 kHz) | 0.7638 (96, 93.69 kHz) |
| Transistors, count bench (count, ring) | 0.7652 (78, 76.24 kHz) | 0.7704 (65, 62.99 kHz) | 0.7617 (96, 92.96 kHz) |
| Model, off cells' input devices held off (count, ring) | 0.7814 (80, 78.06 kHz) | 0.7827 (66, 64.23 kHz) | 0.7783 (98, 95.47 kHz) |
| Transistors, off cells' input devices held off (count, ring) | 0.7789 (80, 77.60 kHz) | 0.7810 (66, 63.85 kHz) | 0.7776 (98, 94.91 kHz) |

The model figures come from the row function of the model records' trim sweep (tools/model_records.py), called at codes 4, 8 and 13 only, on the parameter files before and after `make model-params` added c_in_off and c_out_off (2026-12-23, 21:20 to 21:31 UTC), whose other values did not change beyond their sixth digit. The transistor figures are from `signoff sim signoff/jullowpass.toml count --corner CORNER -j 1` at slow_cold (21:13 to 21:16 UTC) and fast_hot (21:39 to 21:42 UTC), whose typical reference gave the typical column both times. The model's ring came down by 2.0%, 1.9% and 1.9%, and its ratio now lies within 0.3% of the transistors' at every corner, where it lay 1.8 to 2.3% above them. The off cells now hold their input devices off, with 138 fF of input per side in place of 620 fF at typical. The last two rows are from that circuit: the model's ring from the logic bench's code-8 case on the parameters of `make model-params` (2026-12-23, 22:55 to 22:59 UTC) over the model bench's own edge at the corner, and the transistors' from the count bench in the CI run of commit 6ab4fd5. The model lies within 0.3% of the transistors at every corner.

## Parameters

The model bench (bench/model.py) writes the parameters into its run folder as params.txt at each corner. `make model-params` runs the bench at the three corners and copies its files to model/params/CORNER.txt, which the records and the logic testbench read.

| Parameter | Unit | Block run |
|---|---|---|
| k0_code0 to k0_code15 | S | transconductor, one copy at every code, outputs held at vcm, AC at 1 Hz |
| k2_code0 to k2_code15 | S/V^2 | the same copies, DC sweep of the differential input over +-0.3 V. The cubic of a fifth-order odd fit within +-0.25 V, so it is the curve's own Taylor term |
| g_out, g_out_off | S | differential output conductance at code 8, cell on and off (en low), AC at 1 Hz |
| excess_phase | rad | phase lag of the short-circuit transadmittance at 100 kHz, code 8. Negative is a lead |
| c_in, c_out | F | input and output capacitance per side at 100 kHz, code 8 |
| c_in_off, c_out_off | F | the same with the cell off (en low), inputs and outputs at vcm, code 8 |
| c_array1 to c_array3, c_bridge | F | capacitor array, AC run at 100 kHz (the deck of bench/capacitors.sp). c_bridge is per side |
| c_wire1 to c_wire3 | F | routing estimate per side, read from the top netlist (cw_n1p and friends) |
| c_load | F | output load per side, read from the test fixture (cload_p) |
| kick_current | A | kick charge over the 4 us kick, less the standing current (the deck of bench/kick.sp) |
| kick_conductance, kick_limit | S, V | the kick source's current-voltage curve with tm high, by measure/conductance.py |
| trip_high, trip_low | V | comparator ramps (the deck of bench/comparator.sp) |
| delay_rise, delay_fall | s | comparator steps of -20 to +20 mV and back, from the same deck |

The transconductor runs are the extracted cell with its wiring capacitance, biased from the bias generator on a 1 uA reference. The k2 values are negative, i.e. the cells compress. At typical, code 8 gives k2 = -1.84 uS/V^2, which is 1.1% of Gm at 0.2 V.

## The model bench

The bench makes its own block runs, writes the parameters, runs the model's impulse response at code 8 and simulates the whole filter's AC on transistors at the same corner and code. The model's gain is the discrete Fourier sum of its impulse response on the transistor run's frequencies (100 per decade from 1 Hz to 20 MHz), with the held pulse's sinc divided out. Both edges come from measure/response.py passband_edge. The bench then runs the trim search of the trim bench (bench/common.py trim_search) on the same transistor filter, which picks the code whose edge at 27 C and 1.8 V is nearest 100 kHz, and prints the model's attenuation at that code as attenuation_db, with the code as trim_code and the model's attenuation at code 8 as attenuation_code8_db. The edge comparison stays at code 8. The bench took about 2 minutes a corner before the trim search was added, most of it ngspice loading the PDK's models once in each of its five runs, and 3.7 minutes at typical with it.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Model edge, code 8 (kHz) | 100.05 | 82.73 | 121.41 |
| Transistor edge, code 8 (kHz) | 99.57 | 82.38 | 120.86 |
| edge_error_pct | 0.49 | 0.43 | 0.46 |
| Model ripple (dB) | 0.504 | 0.503 | 0.504 |
| Model attenuation, code 8 (dB) | 40.02 | 39.97 | 33.79 |

These come from `make model-params`, which ran `signoff sim signoff/jullowpass.toml model --corner CORNER -j 1` at each corner. The model's edge sits about 0.5% above the transistors' at every corner. The model leaves out the input capacitance of the three CMFB amplifiers, the comparator and the kick source on the nodes, which lowers the transistors' edge by a few tenths of a percent.

With the off cells' capacitances added to the block runs (`make model-params`, 2026-12-23, 21:20 to 21:31 UTC), the bench gave edge_error_pct of 0.252, 0.159 and 0.312% at typical, slow_cold and fast_hot, as in the sign-off run of 1838683, because the capacitances enter in test mode only.

The table's attenuation comes from the bench as it was then, at code 8. With the trim search, `signoff sim signoff/jullowpass.toml model --corner typical -j 1` chose code 8 and gave the same 40.02 dB. The slow_cold and fast_hot corners have not been run with the trim search.

The row model_attenuation holds the specification's 30 dB on the model's own attenuation at the trimmed code, which is the code a part is used at. The planted fault tests/faults/bridge_crossed.patch joins the bridging capacitor to unlike-signed outputs. With it the bench at typical gave an edge error of 0.47%, so the model still agrees with the circuit, and a model attenuation of 24.49 dB at code 8 against 24.58 dB on transistors. The fault raises the transistors' edge at code 8 to 108.6 kHz, so the trim search chose code 10, where the model's attenuation was 26.27 dB and the row catches the fault.

## What the model leaves out

- The common mode and the CMFB loops. Every node is a differential voltage only.
- Noise and mismatch.
- The input capacitance of the CMFB amplifiers, the comparator and the kick source.
- Gm terms above the cubic, the output conductance's dependence on swing, and any frequency dependence of k2.
- Supply and temperature within a corner. A parameter file holds one corner's supply, temperature and process.
- The comparator's delay as a function of overdrive, and its offset beyond the measured trip points.
- The kick source's real curve, which is replaced by a cubic with the same small-signal conductance and limit amplitude.
