# jullowpass

jullowpass is a third-order elliptic gm-C anti-aliasing lowpass for the bioimpedance and PPG channel of a wearable
sensor chip. It sits ahead of the chip's 1 MS/s SAR ADC, has a 100 kHz passband edge with 0.5 dB of ripple, draws
under 80 uA, and works from 1.62 to 1.98 V and 0 to 70 C. It is SKY130 IP in hand-written SPICE on nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1, with a 4-bit cutoff trim, a production test mode and a small SystemVerilog
test controller.

The filter is a doubly terminated ladder (shunt C1, series L2 bridged by C2, shunt C3) simulated by a leapfrog of
seven identical transconductors. Each transconductor is a resistor-degenerated nfet pair with split tails and
wide-swing cascoded pfet loads. A small nfet MOS capacitor across each cell's degeneration resistor gives a lead zero
that cancels the cell's parasitic pole, so the passband does not peak. The transmission zero comes from a bridging
MIM capacitor between nodes 1 and 3.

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

## Blocks

| Cell | File | Count | Ports |
|---|---|---|---|
| transconductor | spice/transconductor.spice | 7 | vdd vss inp inn outp outn vbn vcmfb vbp vbc en t0 t1 t2 t3 |
| cmfb_amplifier | spice/cmfb_amplifier.spice | 3 | vdd vss outp outn vcm vbn vcmfb pd hold |
| bias_generator | spice/bias_generator.spice | 1 | vdd vss iref tm pd vcm vbn vbp vbc vbk vbq |
| capacitor_array | spice/capacitor_array.spice | 1 | n1p n1n n2p n2n n3p n3n vss |
| comparator | spice/comparator.spice | 1 | vdd vss inp inn tm vbq out |
| kick_source | spice/kick_source.spice | 1 | vdd vss vbk kick tm outp outn |
| jullowpass (top) | spice/jullowpass.spice | 1 | vdd vss iref inp inn outp outn vcm t0 t1 t2 t3 tm kick comp pd |
| test_controller | rtl/test_controller.sv | 1 | clk rst_n test_mode comp kick sdo sdo_valid done |

Every analog block is drawn, each as a short Magic Tcl script from the kit's device generators under layout/, which
`make layout` turns into build/layout/CELL.gds. Each has its own configuration signoff/CELL.toml of kind analog with
DRC, LVS and one row on that block alone, and every whole-filter bench simulates all six blocks extracted with their
wiring capacitance. Only the wiring between blocks is still an estimate, in the top netlist.

| Cell | Layout | Matching | Row in its own configuration |
|---|---|---|---|
| transconductor | layout/transconductor.tcl | common-centroid tails and loads with dummies, interleaved degeneration halves, mirror-symmetric routing | gm_code8, excess_phase_true |
| capacitor_array | layout/capacitor_array.tcl | 300 MIM units of one size in common centroid with a dummy ring, p and n sides mirrored | capacitor_ratio_error |
| cmfb_amplifier | layout/cmfb_amplifier.tcl | pairs and P mirror in common centroid, tails interleaved, resistors side by side, dummies | cmfb_node2_phase_margin |
| bias_generator | layout/bias_generator.tcl | six vbn branches and ten P units in rows between dummies | bias_generator_current |
| comparator | layout/comparator.tcl | input pair and mirror load in common centroid with dummies | comparator_hysteresis |
| kick_source | layout/kick_source.tcl | cross and damping pairs mirrored, supply units with zero slot sums | kick_limit_amplitude |

![The drawn transconductor](doc/transconductor_layout.png)

The other blocks' pictures are doc/capacitor_array_layout.png, doc/cmfb_amplifier_layout.png,
doc/bias_generator_layout.png, doc/comparator_layout.png and doc/kick_source_layout.png.

The datasheet for the chip team is doc/datasheet.md: pins, operating conditions, the production test and trim
procedure, every result by row and corner, and the main curves. The design of each block is described in
doc/transconductor.md, doc/capacitor_array.md, doc/bias_and_cmfb.md, doc/test_mode.md and doc/power_down.md. The review of the plan and the cases it raised are
in doc/design_review.rst, and the failures met while designing are in doc/design_notes.rst.

## Model, controller bench and flow

model/jullowpass.sv is a real-number SystemVerilog model of the ladder, the test-mode oscillator and the comparator
(doc/model.md). Its parameters come from block runs at one corner: Gm(v) = k0 + k2 v^2 at every trim code, output
conductance and excess phase from the extracted transconductor, the capacitor array's values, the kick source's
negative conductance and limit, and the comparator's trip points and delay. The `model` bench makes these runs,
simulates the model and the whole filter on transistors, and compares their passband edges. The records too long for
CI (spectra and the full trim sweep) come from the model through make targets and are kept in doc/model_records.rst.
model/params holds each corner's parameter file, generated by `make model-params`.

The controller's testbench around the model (the `logic` bench) runs test mode at five trim codes with each corner's
parameters and checks the frame against the count and span computed from the model's own comparator output. The same
bench runs the reset test, which counts outputs that are unknown after reset. flow/run.sh takes test_controller
through the kit's stock OpenROAD flow on sky130_fd_sc_hd at the slow and fast corners with a 5% derate, checks the
routed block with Magic's DRC, and times it one corner at a time (the `flow` bench). Both are described in
doc/test_mode.md.

## Pins

| Pin | Condition |
|---|---|
| vdd, vss | 1.62 to 1.98 V |
| iref | 1 uA into the pin |
| inp, inn | common mode within 50 mV of vcm, 400 mVpp differential for 200 mVpp at the output |
| outp, outn | high impedance, 1 pF per side, static load (the chip's ADC driver buffers them) |
| vcm | reference for the stage ahead, gates only |
| t0 to t3 | static trim code, 8 t3 + 4 t2 + 2 t1 + t0 (code 8 is the middle, higher codes lower the edge) |
| tm | static, high for test mode |
| pd | high for power-down, overrides tm |
| kick, comp | to and from test_controller |
| clk, rst_n | test_controller's 1 MHz clock and active-low reset |

In test mode the inputs must be quiet: inp must equal inn from 50 us before tm rises until done. An input left on
when tm rises sets the resonator ringing from that state, and depending on its phase the kick can cancel or double
that ring. If the comparator never changes, the controller ends the test after 512 cycles with count 0 and span 0,
so a tester never hangs.

## Results

Figures come from `signoff run` of every configuration in signoff/. In the jullowpass configuration every
whole-filter bench simulates all six drawn blocks extracted with their wiring capacitance, the kit's standard cells
from their SPICE netlists and the wiring between blocks as estimates in the top. signoff marks such a figure as
schematic, because the standard cells and the top are netlists. gm_code8 and the other blocks' own rows are one drawn
block alone, extracted. pd_current, wake_up, wake_ring and overload_recovery come from the power_down and overload
benches, which set the mid trim code 8 at every corner (doc/power_down.md). edge_tester_trimmed is the edge of the
code that the datasheet's production trim keeps, decided on counted rings through the controller (tester bench). The crossings were last run before the power-down mode and
the other layouts (doc/crossings.rst). Corners are typical (tt, 1.8 V, 27 C),
slow_cold (ss with resistors and capacitors high, 1.62 V, 0 C) and fast_hot (ff with both low, 1.98 V, 70 C). The
trim bench also holds the chosen code at the four crossings of 1.62 and 1.98 V with 0 and 70 C and at the middle of
each side of that range, and reports the worst. edge_held_residual takes a part that the trim leaves half a step from
100 kHz through the same points, and hd3_stretch_held, noise_stretch_held and supply_current_corners hold the
stretch goals and the supply budget as binding rows. The model rows compare the real-number model with the
transistors, the logic rows come from the controller's testbench in Icarus, and the flow rows from the routed
controller. psrr_mismatch and cmrr_mismatch take the ladder's 6 dB passband gain over the differential output per volt
of supply ripple or of input common mode, the worst of 1, 10 and 100 kHz, on 8 mismatch samples at each corner, with
iref from an ideal 1 uA source. leakage_node_shift shows that every node of the filter has a DC path with pd low and high, each
in both tm states: no node moves by more than 1 mV when 1e12 Ohm is added from every node to ground.

Every operating point is a DC solution. The command benches let ngspice try Newton and gmin stepping and leave out
its last resort, the end of a short transient, which is not a DC solution. Where both miss (a mismatch sample's cold
start, or a jump of supply and temperature), the bench ramps the supply up in a transient of its own, loads the
circuit again with its end state as a nodeset and lets Newton converge from there (bench/common.py). Each bench's log
prints how every operating point was found, and a point that no method finds fails the bench.

<!-- results: generated by tools/results_table.py from build/signoff/jullowpass/spec/values.csv -->
| Row | Specification | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|---|
| function_typical | Passband edge at the mid trim code (8), untrimmed, whole filter on transistors | >= 95 and <= 105 kHz | 99.66 |  |  | schematic |
| function_corners | Gain of a 10 kHz tone through the whole filter, transient, mid trim code (ladder gain -6.02 dB) | >= -7 and <= -5 dB | -6.111 | -6.122 | -6.115 | schematic |
| edge_trimmed | Passband edge error from 100 kHz at 27 C and 1.8 V, trim code chosen at the process corner | <= 5 % | 0.4026 | 1.632 | 0.8882 | schematic |
| edge_held | Passband edge error from 100 kHz over 1.62 to 1.98 V and 0 to 70 C, trim code held | <= 10 % | 4.213 | 4.688 | 3.114 | schematic |
| ripple | Passband ripple from DC to 80 kHz, trim code held | <= 1 dB | 0.4913 | 0.4871 | 0.4954 | schematic |
| ripple_mismatch | Passband ripple from DC to 80 kHz across mismatch, trimmed in each sample | <= 1 dB | 0.4826 to 0.4947 (8 samples) |  |  | schematic |
| attenuation | Attenuation from 300 kHz, trim code held | >= 30 dB | 40.13 | 40.06 | 40.23 | schematic |
| hd3 | HD3 at 200 mVpp differential output, 10 kHz, trimmed code | <= -40 dBc | -58.22 | -53.74 | -61.44 | schematic |
| hd3_stretch (stretch) | HD3 stretch goal | <= -50 dBc | -58.22 | -53.74 | -61.44 | schematic |
| noise | Differential output noise, 1 Hz to 100 kHz, from .noise, trimmed code | <= 200 uV | 97.26 | 81.54 | 113.4 | schematic |
| noise_stretch (stretch) | Output noise stretch goal | <= 120 uV | 97.26 | 81.54 | 113.4 | schematic |
| supply_current | Supply current with test mode off, reference current included | <= 80 uA | 72.08 |  |  | schematic |
| count_ratio | Test-mode count over passband edge, deviation from its typical value, mid trim code | <= 3 % | 0 | 0.5321 | 0.00841 | schematic |
| cmfb_phase_margin | Least phase margin of the three CMFB loops | >= 55 deg | 70.05 | 70.74 | 68.17 | schematic |
| startup | Time from the supply reaching 90% until every integrator node is within 10 mV of its final common mode and differential value | <= 200 us | 10.59 | 12.44 | 8.975 | schematic |
| model_agreement | Passband edge of the real-number model against the transistors, parameters from block runs at the same corner | <= 2 % | 0.2354 | 0.1461 | 0.2878 | model |
| logic_bench | Failures of the controller's self-checking bench around the model | <= 0 | 0 |  |  | RTL and model |
| logic_reset | Outputs unknown after reset, Icarus | <= 0 | 0 |  |  | RTL and model |
| flow_violations | Routing, antenna and DRC violations of the controller through the kit's stock OpenROAD flow | <= 0 | 0 |  |  | routed layout |
| flow_setup_slack | Worst setup slack of the routed controller at slow and fast corners with a 5% derate | >= 0 ns | 797.2 |  |  | routed layout |
| flow_hold_slack | Worst hold slack of the routed controller at slow and fast corners with a 5% derate | >= 0 ns | 0.198 |  |  | routed layout |
| supply_current_corners | Supply current with test mode off, reference current included, at every corner | <= 80 uA | 72.08 | 70.78 | 73.62 | schematic |
| edge_held_residual | Passband edge error from 100 kHz over supply and temperature, trim code held, for a part trimmed half a step off | <= 10 % | 6.304 | 7.628 | 5.733 | schematic |
| hd3_stretch_held | HD3 at 200 mVpp differential output, 10 kHz, trimmed code, held at the stretch goal | <= -50 dBc | -58.22 | -53.74 | -61.44 | schematic |
| noise_stretch_held | Differential output noise, 1 Hz to 100 kHz, from .noise, trimmed code, held at the stretch goal | <= 120 uV | 97.26 | 81.54 | 113.4 | schematic |
| ring_at_window_end | Node 2 oscillation amplitude, peak differential, when the count window closes, mid trim code | >= 60 mV | 144.7 | 144.7 | 143.8 | schematic |
| cm_error_mismatch | Largest integrator-node common-mode error from vcm across mismatch, operating point, mid trim code | <= 40 mV | 4.005 to 15.69 (8 samples) | 4.172 to 16.81 (8 samples) | 4.07 to 16 (8 samples) | schematic |
| psrr_mismatch | Supply rejection, 6 dB differential gain over supply-to-output gain, worst of 1, 10 and 100 kHz, across mismatch | >= 50 dB | 54.35 to 67.45 (8 samples) | 51.78 to 65.15 (8 samples) | 55.7 to 72.01 (8 samples) | schematic |
| psrr_aim (stretch) | Supply rejection across mismatch, the design's aim | >= 60 dB | 54.35 to 67.45 (8 samples) | 51.78 to 65.15 (8 samples) | 55.7 to 72.01 (8 samples) | schematic |
| cmrr_mismatch | Common-mode rejection, 6 dB differential gain over input common mode to differential output, worst of 1, 10 and 100 kHz, across mismatch | >= 60 dB | 71.15 to 81.15 (8 samples) | 73.81 to 86.02 (8 samples) | 72.22 to 82.16 (8 samples) | schematic |
| test_ends_with_input_held | Frames sent by a test started with +0.16 V differential held at the input | >= 1 and <= 1 | 1 | 1 | 1 | schematic |
| comparator_hysteresis | Comparator hysteresis, input ramped slowly up and down through the trip points, tm high | <= 15 mV | 10.46 | 8.72 | 12.36 | schematic |
| leakage_node_shift | Largest node move when 1e12 Ohm is added from every node to ground, tm low and high with pd low and high, mid trim code | <= 1 mV | 0.00469 |  |  | schematic |
| model_attenuation | Attenuation from 300 kHz of the real-number model, parameters from block runs at the corner, at the code that the transistors' trim search picks | >= 30 dB | 40.1 | 40.03 | 40.18 | model |
| pd_current | Supply current from vdd with pd high at the mid trim code (8), the larger of tm low and tm high, reference sunk back into vdd | <= 1 uA | 0.004767 | 0.001291 | 0.2904 | schematic |
| wake_up | Time from pd falling until every integrator node is within 10 mV of its final common mode and differential value, tm low | <= 20 us | 11.46 | 12.81 | 10.31 | schematic |
| wake_ring | Node 2 differential peak in the 40 us after pd falls with tm high throughout | <= 160 mV | 0.511 | 0.4117 | 0.6045 | schematic |
| overload_recovery | Time from the end of a 4x input overload at the mid trim code (8) until the output's differential stays within 1% of its peak and its common mode within 10 mV of a run without the overload | <= 100 us | 12.1 | 18.9 | 9.7 | schematic |
| edge_tester_trimmed | Passband edge error from 100 kHz at 27 C and 1.8 V, trim code chosen by the tester's count procedure at the process corner | <= 5 % | 0.4026 | 1.632 | 0.8882 | schematic |
| gm_code8 | Transconductance at the mid trim code (8), drawn cell with its wiring capacitance | >= 5.5 and <= 7.9 uS | 6.689 | 6.193 | 7.241 | extracted |
| excess_phase_true | Excess phase at 100 kHz of the drawn cell, compensation devices at their drawn junctions | >= -1 and <= 1 mrad | 0.237 | -0.2153 | 0.8309 | extracted |

Figures from the CI run of commit 6ab4fd5 on a fresh clone, which finished at 2026-12-23 23:56 UTC.
<!-- end of results -->

## Tools and set-up

The project needs the `signoff` command (the project's sign-off tool, installed on the machine), ngspice 45 with
libngspice and its Icarus co-simulation (ivlng), Icarus Verilog, Magic, OpenROAD-flow-scripts at $FLOW_HOME (with
OpenROAD and Yosys with its slang front end), Python 3 with numpy and pytest (matplotlib for the plots), and the
SKY130 PDK at $PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is
on the list of open items in signoff/pending, which the test command prints. One row there starts with 'tool:'. Magic's
extraction gives each excess-phase capacitor of the drawn transconductor, whose drain and source share one net, that
whole net's diffusion, so the extracted cell is simulated with about twice the source nets' junction. The cell bench
prints the excess phase with those junctions set back to their drawn values too (doc/transconductor.md).

On a fresh machine these two commands do all the set-up and the work:

```
make sim       # the whole filter at the typical corner (ac bench)
make test      # installs the Python packages, builds the RTL object, runs the tests and signoff run
```

`make bench BENCH=trim CORNER=slow_cold` runs one bench at one corner while designing. `make layout` draws every
block of layout/ into build/layout/CELL.gds, and `make layout-picture` remakes their pictures. The scripts source
their common drawing procedures (rectangles, vias, device placement, tracks, risers and taps) from layout/lib/draw.tcl.
`make crossings`
runs every bench at the four crossings of process with supply and temperature (outside CI, 26 minutes with two runs at a time
beside a Monte Carlo run, doc/crossings.rst), and `make compensation` runs the whole filter with and without the excess-phase capacitors at slow_cold and
plots doc/compensation.png (it installs matplotlib from requirements-plot.txt). `make model-params` remakes the
model's parameter files from the model bench at the three corners, and `make model-trim` and `make model-spectra` write
the model records under build/model. `make datasheet` remakes the datasheet's curves and results table from a signoff
run and the model records. `make montecarlo` records the spread over mismatch on fixed seeds in doc/montecarlo.rst
(outside CI, configuration montecarlo/jullowpass.toml). `bash flow/run.sh` runs the controller's flow alone (about 2
minutes).
CI runs `.ci/run`, which calls `make test`. On a fresh clone of d3bfd73 with an empty HOME (2026-12-24, 07:52 to 08:36 UTC), `time bash .ci/run` exited 0: pytest passed 233 tests, each block's configuration and the jullowpass configuration ended in SIGNOFF PASS, the latter's spec check (36 of 36 items) took 2036 s on 8 cores and its two faults 302 s, in 43 minutes 12 s wall and 268.6 core-minutes of user time (3.3 of system time). That is outside the aims of 30 minutes and 150 core-minutes. The work was that of the CI run of d819993 (2026-12-24, 00:04 to 00:28 UTC: 1042 s, 193 s, 23 minutes 37 s and 138.5 core-minutes): this run's values give the results tables of the CI run of 6ab4fd5 figure for figure, and in both runs 36 of the 475 operating points of the whole-filter benches needed the bench's supply ramp (design notes, "The power-down clamps were not what lost the cold starts"). The same work took about twice as long on the machine of the later run, whose logic bench alone took 264 s on an idle core. At that speed 269 core-minutes are about 135 minutes on 2 cores, more than the 2 hours that a CI run may take; CI was not run on such a machine.
