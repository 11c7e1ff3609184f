# jullowpass datasheet

jullowpass is a third-order elliptic gm-C lowpass for SKY130. It is placed ahead of a 1 MS/s SAR ADC as its anti-aliasing filter, with a 100 kHz passband edge, 0.5 dB of passband ripple and a transmission zero just above 300 kHz. It draws under 80 uA from a 1.62 to 1.98 V supply and works from 0 to 70 C. A 4-bit trim moves the edge by about 5% a step, and a production test mode turns the first resonator into an oscillator whose frequency a small controller counts, so a tester can read the edge and set the trim without an analog measurement.

The circuit is hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The controller (test_controller) is SystemVerilog.

## Block diagram

The ladder is a doubly terminated prototype (shunt C1, series L2 bridged by C2, shunt C3) simulated by a leapfrog of seven identical transconductors. Each transconductor is a resistor-degenerated nfet pair with split tails and wide-swing cascoded pfet loads. An nfet MOS capacitor across each degeneration resistor adds a lead zero that cancels the cell's parasitic pole, which keeps the passband from peaking. The trim code switches segments of the same degeneration resistor in all seven cells, so every Gm and therefore the edge scale together.

```
              +gm             +gm             +gm
  inp,inn --> [G_in] --+--> [G_12] --+--> [G_23] --+--> outp,outn
                       |             |             |
                    node 1        node 2        node 3
                     (C1)          (L2)          (C3)
                       |  ^          |  ^          |  ^
                       +--+ G_s      |  |          +--+ G_l      (-gm, the terminations)
                          ^--[G_21]--+  +--[G_32]--+             (-gm)
                    node 1 ====== C_bridge (C2) ====== node 3

  node 2 --> comparator --> comp --> test_controller --> kick --> kick_source --> node 1
  one CMFB amplifier on each node; bias_generator from the 1 uA reference into iref
```

In test mode (tm high) G_in, G_s, G_23 and G_32 are switched off. Nodes 1 and 2 then form a resonator that rings at about 0.78 times the passband edge (tester bench at the three corners, section Production test and trim). The kick source starts it and holds a small negative conductance on node 1 that keeps the ring near 140 mV peak on node 2, and the comparator squares node 2 for the controller.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | in | 1 uA bias reference, sunk into the pin; pulled to vdd in power-down |
| inp, inn | in | differential input |
| outp, outn | out | differential output, high impedance |
| vcm | out | output common-mode reference for the stage ahead, drives gates only |
| t0, t1, t2, t3 | in | static trim code, 8 t3 + 4 t2 + 2 t1 + t0 |
| tm | in | test mode, high to turn on the oscillator, comparator and kick source |
| pd | in | power-down, high to turn every block off; overrides tm |
| kick | in | from test_controller, starts the oscillation |
| comp | out | to test_controller, comparator output |

| test_controller pin | Direction | Function |
|---|---|---|
| clk | in | 1 MHz clock |
| rst_n | in | asynchronous reset, active low |
| test_mode | in | starts a test on its rising edge (tied to tm) |
| comp | in | from the filter |
| kick | out | to the filter, high for 4 cycles at the start of a test |
| sdo | out | serial result, MSB first |
| sdo_valid | out | high for the 20 cycles of the frame |
| done | out | high from the end of the frame until test_mode falls |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Reference current into iref | | 1 | | uA |
| Input common mode, from vcm | -50 | 0 | +50 | mV |
| Differential input for 200 mVpp differential output | | 400 | | mVpp |
| Load on outp and outn, each side to ground | | 1 | | pF |
| Source resistance in each input | | 10 | | kOhm |
| Controller clock | | 1 | | MHz |

The passband gain is -6.02 dB, as in the doubly terminated ladder. The outputs must see a static load (the chip's ADC driver buffers them). The trim code must be static in normal operation. Code 8 is the middle of the range and higher codes lower the edge.

The corners used for every result are typical (tt, 1.8 V, 27 C), slow_cold (ss with resistors and capacitors high, 1.62 V, 0 C) and fast_hot (ff with resistors and capacitors low, 1.98 V, 70 C).

## Power-down and overload

With pd high every block is off and the filter draws 4.8 nA at typical and 0.29 uA at fast_hot with code 8, tm low or high (row pd_current, at most 1 uA). The trim pins keep their levels in power-down and each set bit adds leakage, so at fast_hot a code with more bits set, such as the trimmed code 13, draws more than 0.29 uA. Every integrator node and both outputs are held at vss, vcm too, and comp is low. The chip need not stop its reference current: in power-down the filter disconnects iref from its diode and pulls the pin to vdd, so a reference sourced from vdd has no voltage across it and delivers nothing. When pd falls, every node is back within 10 mV of its final common mode and differential value in 10.3 to 12.8 us (row wake_up, at most 20 us). These figures are from the CI run of commit 6ab4fd5 (Results).

pd overrides tm. A test started while pd is high ends after the controller's 512-cycle arming window with count 0 and span 0, and done stays high until tm falls. Every integrator node is held at vss in power-down, node 2 too when tm is high, so a test that overlaps power-down either ends with that reject or counts a ring that the kick source's own limit holds. To trim, leave power-down first and then raise tm, so that the kick starts the ring.

After an overload of four times the nominal input (1.6 Vpp differential at 10 kHz for 200 us), the output is back within 1% of its undisturbed waveform and its common mode within 10 mV in 9.7 to 18.9 us at code 8 (row overload_recovery, at most 100 us). At code 8 the common mode of every node moves by 6.9 mV at most during the overload. At fast_hot with code 13 it moves by more than 6.9 mV on node 1 and at the outputs.

These figures are from the power_down and overload benches at the three corners in the CI run of commit 82711d9 on a fresh clone, with every block drawn and extracted. doc/power_down.md describes the circuits and the benches.

## Trim

At typical the edge runs from 170.7 kHz at code 0 to 73.1 kHz at code 15, and code 8 gives 100.0 kHz (trim bench at typical, 27 C and 1.8 V, `signoff sim signoff/jullowpass.toml trim --corner typical --samples 0`, 2026-12-22 22:47 UTC). The step near the middle is about 5.1%, and it grows toward code 0 (7.2% below code 4 at slow_cold). The code is chosen at 27 C and 1.8 V and then held. The edge then falls by 5.4 to 6.1% from 0 to 70 C and rises by 0.4 to 0.9% from 1.62 to 1.98 V (trim bench at the three corners, same runs). A part that the nearest code leaves half a step from 100 kHz stays within 7.6% of 100 kHz over the whole range at the worst corner (row edge_held_residual), which leaves room for the ring-frequency trim's own error of about 1%. The causes of the drift are given in the transconductor notes, section Edge over supply and temperature.

## Production test and trim

The tester trims by counting the test-mode oscillation. The count tracks the edge because both are set by the same Gm/C ratio. A test proceeds as follows:

1. Set the trim code on t0 to t3 and hold inp equal to inn. The input must stay quiet from 50 us before tm rises until done.
2. Raise tm, which also drives test_mode of the controller. The controller asserts kick for 4 clock cycles, waits 32 cycles and then opens a 512-cycle window on the first change of the comparator. It counts every change of the comparator in the window and keeps the span in cycles from the first to the last counted change.
3. Wait for sdo_valid. While sdo_valid is high, sample sdo on each falling edge of clk. The 20 bits are count[9:0] followed by span[9:0], both MSB first.
4. Compute the ring frequency as f_osc = (count - 1) / (2 x span) MHz, with the clock at 1 MHz.
5. Lower tm. done falls two clock edges after the controller samples test_mode low, and a new test needs a fresh rising edge.

| Frame bits, in order sent | Field | Meaning |
|---|---|---|
| 1 to 10 | count[9:0] | comparator changes in the window, the opening change included |
| 11 to 20 | span[9:0] | cycles from the first to the last counted change |

A test takes about 0.6 ms from tm rising to the end of the frame. The span resolves the frequency to about 0.2%, where the count alone resolves about 1.3%. A frame with count 0 and span 0 means that the comparator did not change within 512 cycles of the window being armed (no ring, or a comparator stuck at one level), and the part must be rejected. The controller never hangs in that case.

The tester compares f_osc with 77.9 kHz, which is the ring frequency of a filter whose edge is exactly 100 kHz (ratio 0.779 at typical). For example, a frame reading count 80 and span 509 gives f_osc = 79 / 1018 MHz = 77.60 kHz, so the edge is about 77.60 / 0.779 = 99.6 kHz. That frame is the one the tester bench read at typical code 8, whose edge on AC was 99.60 kHz. The constant comes from `signoff sim signoff/jullowpass.toml tester --corner typical -j 1` on 2026-12-23 from 22:25 to 22:33 UTC, which counted codes 8 and 9 at ratios of 0.7788 and 0.7794, and it was checked by the same bench with 77.9 kHz (22:41 to 22:45 UTC), which counted codes 7 and 8 at 0.7797 and 0.7788.

The ratio changes a little with the corner and the code. The table gives it at the two codes either side of 100 kHz, at 27 C and 1.8 V on each corner's process, from the tester bench in the CI run of commit 6ab4fd5 on a fresh clone (2026-12-23, 23:31 to 23:56 UTC). The row count_ratio holds the count over edge at code 8 and the corner's own supply and temperature within 3% of its typical value.

| Corner | Code, edge, ratio | Code, edge, ratio |
|---|---|---|
| typical | 7, 104.73 kHz, 0.7800 | 8, 99.60 kHz, 0.7792 |
| slow_cold | 4, 101.63 kHz, 0.7798 | 5, 95.35 kHz, 0.7799 |
| fast_hot | 13, 100.89 kHz, 0.7836 | 14, 96.76 kHz, 0.7848 |

Because a higher code always gives a lower edge, four tests set the code by successive approximation from t3 down to t0. Start with code 8. If f_osc is at or above 77.9 kHz the bit under test stays high, otherwise it goes low, and the next bit down is set high for the next test. This finds the highest code whose edge is still at or above 100 kHz. Then test the code one above it, if that one has not been tested yet, and keep whichever of the two gives f_osc nearer to 77.9 kHz. If code 15 is still at or above 77.9 kHz it is kept. If every test goes low, code 0 is tested too, and the nearer of codes 0 and 1 is kept. At typical, for example, the sequence tries codes 8 (77.60 kHz, low), 4 and 6 (both high) and 7 (81.69 kHz, high). It ends on code 7 (edge 104.73 kHz), whose neighbour code 8 was already tested, and keeps code 8 (99.60 kHz), which lies 0.30 kHz from the constant against 3.79 kHz. At slow_cold the sequence is 8, 4, 6, 5 and keeps code 4 (101.63 kHz), and at fast_hot it is 8, 12, 14, 13 and keeps code 13 (100.89 kHz). At every corner this is the code that the AC edge picks for the row edge_trimmed. The row edge_tester_trimmed holds the edge of the tester's code within 5% of 100 kHz. The trim must be done at 27 C and 1.8 V, the conditions under which both rows are judged.

The model's full trim sweep (`make model-trim`, all 16 codes at each corner's parameters, which are taken at the corner's own supply and temperature) shows how well this works over the whole range. It was made before the model carried the off cells' capacitance in test mode, with a constant taken from the model's own typical code 8. The ratio of ring frequency to edge moves by 0.8 to 1.2% over the codes at one corner, and by 0.3% at code 8 between corners. A trim by ring frequency picks the same code as a trim by edge at typical and fast_hot. At slow_cold codes 4 and 5 lie 3.1% either side of 100 kHz, and it picks code 5 (96.9 kHz). A trim by count alone, without the span, resolves only 1/80 and picks code 12 (102.4 kHz) instead of 13 (98.5 kHz) at fast_hot, so the tester should use the span.

## Results

The table below holds every row of the specification at the three corners, from the last sign-off run of each configuration. A figure marked schematic comes from a whole-filter bench that simulates all six drawn blocks extracted with their wiring capacitance, the kit's standard cells from their SPICE netlists and the wiring between blocks as estimates. signoff calls this schematic because the standard cells and the top are netlists. A figure marked extracted comes from one drawn block alone, and one marked model from the real-number model. An empty cell means that the row is judged at fewer corners (function_typical and supply_current at typical, and the mismatch row ripple_mismatch on 8 samples at typical). Stretch rows gate nothing.

<!-- results: generated by tools/results_table.py from build/signoff/{jullowpass,transconductor}/spec/values.csv -->
| Row | Specification | Limit | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|---|
| function_typical | Passband edge at the mid trim code (8), untrimmed, whole filter on transistors | >= 95 and <= 105 kHz | 99.66 (schematic) |  |  | signoff/jullowpass.toml |
| function_corners | Gain of a 10 kHz tone through the whole filter, transient, mid trim code (ladder gain -6.02 dB) | >= -7 and <= -5 dB | -6.111 (schematic) | -6.122 (schematic) | -6.115 (schematic) | signoff/jullowpass.toml |
| edge_trimmed | Passband edge error from 100 kHz at 27 C and 1.8 V, trim code chosen at the process corner | <= 5 % | 0.4026 (schematic) | 1.632 (schematic) | 0.8882 (schematic) | signoff/jullowpass.toml |
| edge_held | Passband edge error from 100 kHz over 1.62 to 1.98 V and 0 to 70 C, trim code held | <= 10 % | 4.213 (schematic) | 4.688 (schematic) | 3.114 (schematic) | signoff/jullowpass.toml |
| ripple | Passband ripple from DC to 80 kHz, trim code held | <= 1 dB | 0.4913 (schematic) | 0.4871 (schematic) | 0.4954 (schematic) | signoff/jullowpass.toml |
| ripple_mismatch | Passband ripple from DC to 80 kHz across mismatch, trimmed in each sample | <= 1 dB | 0.4826 to 0.4947 (8 samples) (schematic) |  |  | signoff/jullowpass.toml |
| attenuation | Attenuation from 300 kHz, trim code held | >= 30 dB | 40.13 (schematic) | 40.06 (schematic) | 40.23 (schematic) | signoff/jullowpass.toml |
| hd3 | HD3 at 200 mVpp differential output, 10 kHz, trimmed code | <= -40 dBc | -58.22 (schematic) | -53.74 (schematic) | -61.44 (schematic) | signoff/jullowpass.toml |
| hd3_stretch (stretch) | HD3 stretch goal | <= -50 dBc | -58.22 (schematic) | -53.74 (schematic) | -61.44 (schematic) | signoff/jullowpass.toml |
| noise | Differential output noise, 1 Hz to 100 kHz, from .noise, trimmed code | <= 200 uV | 97.26 (schematic) | 81.54 (schematic) | 113.4 (schematic) | signoff/jullowpass.toml |
| noise_stretch (stretch) | Output noise stretch goal | <= 120 uV | 97.26 (schematic) | 81.54 (schematic) | 113.4 (schematic) | signoff/jullowpass.toml |
| supply_current | Supply current with test mode off, reference current included | <= 80 uA | 72.08 (schematic) |  |  | signoff/jullowpass.toml |
| count_ratio | Test-mode count over passband edge, deviation from its typical value, mid trim code | <= 3 % | 0 (schematic) | 0.5321 (schematic) | 0.00841 (schematic) | signoff/jullowpass.toml |
| cmfb_phase_margin | Least phase margin of the three CMFB loops | >= 55 deg | 70.05 (schematic) | 70.74 (schematic) | 68.17 (schematic) | signoff/jullowpass.toml |
| startup | Time from the supply reaching 90% until every integrator node is within 10 mV of its final common mode and differential value | <= 200 us | 10.59 (schematic) | 12.44 (schematic) | 8.975 (schematic) | signoff/jullowpass.toml |
| model_agreement | Passband edge of the real-number model against the transistors, parameters from block runs at the same corner | <= 2 % | 0.2354 (model) | 0.1461 (model) | 0.2878 (model) | signoff/jullowpass.toml |
| logic_bench | Failures of the controller's self-checking bench around the model | <= 0 | 0 (RTL and model) |  |  | signoff/jullowpass.toml |
| logic_reset | Outputs unknown after reset, Icarus | <= 0 | 0 (RTL and model) |  |  | signoff/jullowpass.toml |
| flow_violations | Routing, antenna and DRC violations of the controller through the kit's stock OpenROAD flow | <= 0 | 0 (routed layout) |  |  | signoff/jullowpass.toml |
| flow_setup_slack | Worst setup slack of the routed controller at slow and fast corners with a 5% derate | >= 0 ns | 797.2 (routed layout) |  |  | signoff/jullowpass.toml |
| flow_hold_slack | Worst hold slack of the routed controller at slow and fast corners with a 5% derate | >= 0 ns | 0.198 (routed layout) |  |  | signoff/jullowpass.toml |
| supply_current_corners | Supply current with test mode off, reference current included, at every corner | <= 80 uA | 72.08 (schematic) | 70.78 (schematic) | 73.62 (schematic) | signoff/jullowpass.toml |
| edge_held_residual | Passband edge error from 100 kHz over supply and temperature, trim code held, for a part trimmed half a step off | <= 10 % | 6.304 (schematic) | 7.628 (schematic) | 5.733 (schematic) | signoff/jullowpass.toml |
| hd3_stretch_held | HD3 at 200 mVpp differential output, 10 kHz, trimmed code, held at the stretch goal | <= -50 dBc | -58.22 (schematic) | -53.74 (schematic) | -61.44 (schematic) | signoff/jullowpass.toml |
| noise_stretch_held | Differential output noise, 1 Hz to 100 kHz, from .noise, trimmed code, held at the stretch goal | <= 120 uV | 97.26 (schematic) | 81.54 (schematic) | 113.4 (schematic) | signoff/jullowpass.toml |
| ring_at_window_end | Node 2 oscillation amplitude, peak differential, when the count window closes, mid trim code | >= 60 mV | 144.7 (schematic) | 144.7 (schematic) | 143.8 (schematic) | signoff/jullowpass.toml |
| cm_error_mismatch | Largest integrator-node common-mode error from vcm across mismatch, operating point, mid trim code | <= 40 mV | 4.005 to 15.69 (8 samples) (schematic) | 4.172 to 16.81 (8 samples) (schematic) | 4.07 to 16 (8 samples) (schematic) | signoff/jullowpass.toml |
| psrr_mismatch | Supply rejection, 6 dB differential gain over supply-to-output gain, worst of 1, 10 and 100 kHz, across mismatch | >= 50 dB | 54.35 to 67.45 (8 samples) (schematic) | 51.78 to 65.15 (8 samples) (schematic) | 55.7 to 72.01 (8 samples) (schematic) | signoff/jullowpass.toml |
| psrr_aim (stretch) | Supply rejection across mismatch, the design's aim | >= 60 dB | 54.35 to 67.45 (8 samples) (schematic) | 51.78 to 65.15 (8 samples) (schematic) | 55.7 to 72.01 (8 samples) (schematic) | signoff/jullowpass.toml |
| cmrr_mismatch | Common-mode rejection, 6 dB differential gain over input common mode to differential output, worst of 1, 10 and 100 kHz, across mismatch | >= 60 dB | 71.15 to 81.15 (8 samples) (schematic) | 73.81 to 86.02 (8 samples) (schematic) | 72.22 to 82.16 (8 samples) (schematic) | signoff/jullowpass.toml |
| test_ends_with_input_held | Frames sent by a test started with +0.16 V differential held at the input | >= 1 and <= 1 | 1 (schematic) | 1 (schematic) | 1 (schematic) | signoff/jullowpass.toml |
| comparator_hysteresis | Comparator hysteresis, input ramped slowly up and down through the trip points, tm high | <= 15 mV | 10.46 (schematic) | 8.72 (schematic) | 12.36 (schematic) | signoff/jullowpass.toml |
| leakage_node_shift | Largest node move when 1e12 Ohm is added from every node to ground, tm low and high with pd low and high, mid trim code | <= 1 mV | 0.00469 (schematic) |  |  | signoff/jullowpass.toml |
| model_attenuation | Attenuation from 300 kHz of the real-number model, parameters from block runs at the corner, at the code that the transistors' trim search picks | >= 30 dB | 40.1 (model) | 40.03 (model) | 40.18 (model) | signoff/jullowpass.toml |
| pd_current | Supply current from vdd with pd high at the mid trim code (8), the larger of tm low and tm high, reference sunk back into vdd | <= 1 uA | 0.004767 (schematic) | 0.001291 (schematic) | 0.2904 (schematic) | signoff/jullowpass.toml |
| wake_up | Time from pd falling until every integrator node is within 10 mV of its final common mode and differential value, tm low | <= 20 us | 11.46 (schematic) | 12.81 (schematic) | 10.31 (schematic) | signoff/jullowpass.toml |
| wake_ring | Node 2 differential peak in the 40 us after pd falls with tm high throughout | <= 160 mV | 0.511 (schematic) | 0.4117 (schematic) | 0.6045 (schematic) | signoff/jullowpass.toml |
| overload_recovery | Time from the end of a 4x input overload at the mid trim code (8) until the output's differential stays within 1% of its peak and its common mode within 10 mV of a run without the overload | <= 100 us | 12.1 (schematic) | 18.9 (schematic) | 9.7 (schematic) | signoff/jullowpass.toml |
| edge_tester_trimmed | Passband edge error from 100 kHz at 27 C and 1.8 V, trim code chosen by the tester's count procedure at the process corner | <= 5 % | 0.4026 (schematic) | 1.632 (schematic) | 0.8882 (schematic) | signoff/jullowpass.toml |
| gm_code8 | Transconductance at the mid trim code (8), drawn cell with its wiring capacitance | >= 5.5 and <= 7.9 uS | 6.689 (extracted) | 6.193 (extracted) | 7.241 (extracted) | signoff/transconductor.toml |
| excess_phase_true | Excess phase at 100 kHz of the drawn cell, compensation devices at their drawn junctions | >= -1 and <= 1 mrad | 0.237 (extracted) | -0.2153 (extracted) | 0.8309 (extracted) | signoff/transconductor.toml |

The Run column names the configuration of each row. Both come from `signoff run` of signoff/jullowpass.toml and signoff/transconductor.toml in the CI run of commit 6ab4fd5 on a fresh clone, which finished at 2026-12-23 23:56 UTC.
<!-- end of results -->

### Crossings

Each bench was also run once at four crossings of process with supply and temperature, outside CI, by `make crossings` on the configuration crossings/jullowpass.toml with no mismatch samples. The figures below are from its fifth run (commit 4d865c6, 2026-12-23 08:38 to 09:04 UTC), with the drawn transconductor and the other blocks as schematics, before the power-down mode and the other layouts; it was not run again for the present cells. doc/crossings.rst has every figure of that run. Sources are as in the results table (schematic).

| Corner | Process | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| slow_hot_low | ss | high | 1.62 V | 70 C |
| fast_hot_low | ff | low | 1.62 V | 70 C |
| slow_passives_low | ss | low | 1.62 V | 0 C |
| fast_passives_high | ff | high | 1.98 V | 70 C |

| Row (bench) | Limit | slow_hot_low | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| Trim code (trim) | | 4 | 13 | 14 | 4 |
| edge_trimmed (trim), % | <= 5 | 2.31 | 0.86 | 0.32 | 0.33 |
| edge_held (trim), % | <= 10 | 5.38 | 3.07 | 3.92 | 3.88 |
| edge_held_residual (trim), % | <= 10 | 7.63 | 5.74 | 5.53 | 7.54 |
| ripple (trim), dB | <= 1 | 0.491 | 0.498 | 0.499 | 0.492 |
| attenuation (trim), dB | >= 30 | 40.05 | 40.19 | 40.20 | 40.05 |
| hd3 and hd3_stretch_held (linearity), dBc | <= -50 | -53.6 | -60.9 | -61.6 | -55.0 |
| noise and noise_stretch_held (noise), uV | <= 120 | 87.8 | 112.4 | 106.9 | 90.5 |
| function_corners (ac), dB | -7 to -5 | -6.134 | -6.121 | -6.121 | -6.126 |
| supply_current_corners (idle), uA | <= 80 | 71.47 | 71.81 | 70.79 | 73.50 |
| count_ratio (count), % | <= 3 | 0.80 | 0.92 | 1.37 | 1.04 |
| ring_at_window_end (count), mV | >= 60 | 157.7 | 137.1 | 143.4 | 138.0 |
| cmfb_phase_margin (cmfb), deg | >= 55 | 67.7 | 63.5 | 59.9 | 70.1 |
| startup (startup), us | <= 200 | 7.08 | 6.03 | 7.83 | 6.43 |
| comparator_hysteresis (comparator), mV | <= 15 | 9.44 | 11.29 | 8.28 | 11.67 |
| gm_code8 (transconductor), uS | 5.5 to 7.9 | 5.85 | 7.20 | 7.84 | 5.73 |

Every row was met at every crossing, the stretch goals for HD3 (-50 dBc) and noise (120 uV) too. function_typical, the untrimmed mid code at typical, is a row of the typical corner only: at the crossings the code-8 edge lies at 76.5 to 132.3 kHz, which the trim takes back.

### Mismatch

The mismatch rows of the results table run 8 fixed-seed samples in CI. The wider spread over mismatch, 64 samples a bench and corner (16 for the count bench), is in the next section. The comparator's offset was run on its own bench with seeds 1 to 16 on the earlier cells (mean 0.65 mV, standard deviation 1.8 mV, `signoff sim` of the comparator bench at typical), and was not rerun for the present ones.

## Spread over mismatch

The spread of the filter over device mismatch is recorded by `make montecarlo`, outside CI, in doc/montecarlo.rst. It runs the whole filter with the kit's mismatch models on fixed seeds 1 to 64 (1 to 16 for the count bench), and gives the mean, standard deviation and worst value of every figure and each sample that failed or missed a limit. Each sample is trimmed by the trim bench's own search, so the trim figures are those of a trimmed part. The configuration is montecarlo/jullowpass.toml, whose rows are stretch rows and gate nothing.

The record is the run of commit 5a1737b in three parts, from 2026-12-23 08:37 to 10:01 UTC on up to 8 cores: trim and common_mode at the three corners, startup at typical, linearity at slow_cold and count at typical. Every one of its 656 samples gave every figure, each within its limit. The main spreads are below (mean, standard deviation, worst over the samples).

| Figure (bench) | typical | slow_cold | fast_hot |
|---|---|---|---|
| Trimmed edge error, % (trim) | 0.31, 0.23, 0.88 | 2.33, 0.41, 3.11 | 0.88, 0.27, 1.41 |
| Ripple, dB (trim) | 0.495, 0.004, 0.504 | 0.491, 0.005, 0.503 | 0.498, 0.003, 0.506 |
| Attenuation, dB (trim) | 40.12, 0.03, 40.05 | 40.05, 0.03, 39.95 | 40.19, 0.03, 40.12 |
| Trim code (trim) | 8 in every sample | 4 in every sample | 13 in every sample |
| Integrator common-mode error, mV (common_mode) | 8.6, 4.5, 23.4 | 8.9, 4.6, 24.2 | 8.2, 4.3, 22.9 |
| PSRR, dB (common_mode) | 59.6, 4.8, 52.2 | 58.0, 4.8, 51.4 | 62.1, 4.7, 53.9 |
| CMRR, dB (common_mode) | 77.0, 4.7, 68.5 | 77.4, 4.7, 69.8 | 78.3, 4.6, 70.4 |
| HD3, dBc (linearity) | | -53.8, 0.58, -52.7 | |
| Count-ratio deviation from the nominal part, % (count, 16 samples) | 0.49, 0.49, 1.53 | | |
| Ring at window end, mV (count, 16 samples) | 141.4, 3.5, 135.6 | | |
| Start-up settling, us (startup) | 7.06, 0.23, 7.72 | | |
| Supply current after start-up, uA (startup) | 71.9, 1.8, 76.5 | | |
| Common-mode error after start-up, mV (startup) | 8.0, 3.9, 18.1 | | |

PSRR and CMRR are the ladder's 6 dB passband gain over the differential output per volt of supply ripple or of input common mode, the worst of 1, 10 and 100 kHz, with iref from an ideal 1 uA source, as in the rows psrr_mismatch and cmrr_mismatch. Over the 192 samples PSRR is at least 51.4 dB, which meets the 50 dB row with 1.4 dB to spare and falls short of the design's aim of 60 dB in 105 of the 192 samples. The count bench at typical takes each sample's ratio of count to passband edge against the nominal part's; the count was 78 or 79 and the span 506 to 511 cycles.

### Phase at the carrier

Bioimpedance demodulates a carrier inside the passband, so the phase and group delay at the trimmed code matter. The trim bench prints them at each corner's own supply and temperature, and the record gives their spread: mean, with the standard deviation over the 64 samples in brackets.

| Frequency | Phase, typical | Phase, slow_cold | Phase, fast_hot | Group delay, typical | Group delay, slow_cold | Group delay, fast_hot |
|---|---|---|---|---|---|---|
| 1 kHz | -1.156 deg (0.00411) | -1.105 deg (0.00487) | -1.182 deg (0.00381) | 3.213 us (0.0114) | 3.072 us (0.0135) | 3.283 us (0.0106) |
| 10 kHz | -11.52 deg (0.0407) | -11.02 deg (0.0482) | -11.77 deg (0.0377) | 3.179 us (0.011) | 3.042 us (0.0131) | 3.247 us (0.0103) |
| 20 kHz | -22.81 deg (0.0791) | -21.84 deg (0.0937) | -23.3 deg (0.0733) | 3.092 us (0.0103) | 2.965 us (0.0122) | 3.155 us (0.00955) |
| 50 kHz | -55.04 deg (0.193) | -52.7 deg (0.222) | -56.21 deg (0.18) | 2.987 us (0.0134) | 2.836 us (0.0142) | 3.066 us (0.0128) |

From doc/montecarlo.rst, the run named above.

## Plots

`make datasheet` remakes every plot below, and the results table, from a sign-off build folder and the model records (`make datasheet DATASHEET_RUN=build/signoff/jullowpass MODEL_RECORDS=build/model`). Each plot names the folder and corners it was made from in its lower right corner.

The plots below were not remade for the present cells. They show the earlier cells (a W=20 L=1 pair at 3 uA a side), from the sign-off run that finished at 2026-12-22 16:21 UTC and the model records made from that cell's parameters. Before that change, the response, edge and noise plots came from the sign-off run named under the results table, and the HD3 and count plots from the model records of `make model-spectra` and `make model-trim` (their figures are in the model records document, section Trim sweep and section Spectra).

![Magnitude response at the trimmed code](datasheet_response.png)

Differential gain at the trimmed code, at each corner's own supply and temperature (trim bench, transistors). The solid line marks 100 kHz and the dashed one 300 kHz, where the stopband starts.

![Passband edge against trim code](datasheet_edge.png)

Passband edge at every code (trim bench search at 27 C and 1.8 V on each corner's process and passives, transistors). The band is 95 to 105 kHz. The model's sweep (`make model-trim`), with parameters from block runs at each corner's own supply and temperature, is drawn dashed. The two differ by the edge's drift over supply and temperature (row edge_held), so the model runs high at slow_cold (1.62 V, 0 C) and low at fast_hot (1.98 V, 70 C).

![HD3 against output amplitude](datasheet_hd3.png)

HD3 against differential output amplitude at 10 kHz (real-number model, `make model-spectra`). The solid line is the -40 dBc limit and the dashed one the 200 mVpp of the hd3 row.

![Output noise density](datasheet_noise.png)

Differential output noise density at the trimmed code (noise bench, .noise on transistors). The row noise integrates it from 1 Hz to 100 kHz.

![Test-mode count against passband edge](datasheet_count.png)

Test-mode count against passband edge over the 16 trim codes at each corner (real-number model, `make model-trim`).

## Layout

Every analog block is drawn from the kit's device generators by a short Magic script (layout/CELL.tcl), is clean in DRC and matches its schematic in LVS, and is simulated extracted with its wiring capacitance in every whole-filter result. The wiring between the blocks is not drawn yet and stays an estimate in the top netlist. The pictures come from `make layout-picture`.

| Block | Count | Size | Picture |
|---|---|---|---|
| transconductor | 7 | 67.4 by 134.2 um | transconductor_layout.png |
| capacitor_array | 1 | 275.2 by 337.2 um | capacitor_array_layout.png |
| cmfb_amplifier | 3 | 76.4 by 115.7 um | cmfb_amplifier_layout.png |
| bias_generator | 1 | 80.0 by 93.4 um | bias_generator_layout.png |
| comparator | 1 | 53.4 by 48.0 um | comparator_layout.png |
| kick_source | 1 | 62.4 by 42.65 um | kick_source_layout.png |

![The drawn transconductor](transconductor_layout.png)

![The drawn capacitor array](capacitor_array_layout.png)

![The drawn CMFB amplifier](cmfb_amplifier_layout.png)

![The drawn bias generator](bias_generator_layout.png)

![The drawn comparator](comparator_layout.png)

![The drawn kick source](kick_source_layout.png)
