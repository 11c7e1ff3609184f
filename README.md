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
| cmfb_amplifier | spice/cmfb_amplifier.spice | 3 | vdd vss outp outn vcm vbn vcmfb |
| bias_generator | spice/bias_generator.spice | 1 | vdd vss iref tm vcm vbn vbp vbc vbk vbq |
| capacitor_array | spice/capacitor_array.spice | 1 | n1p n1n n2p n2n n3p n3n vss |
| comparator | spice/comparator.spice | 1 | vdd vss inp inn tm vbq out |
| kick_source | spice/kick_source.spice | 1 | vdd vss vbk kick outp outn |
| jullowpass (top) | spice/jullowpass.spice | 1 | vdd vss iref inp inn outp outn vcm t0 t1 t2 t3 tm kick comp |
| test_controller | rtl/test_controller.sv | 1 | clk rst_n test_mode comp kick sdo sdo_valid done |

The transconductor is drawn (layout/transconductor.tcl, a Magic Tcl script from the kit's device generators, with
common-centroid tails and loads with dummies, interleaved degeneration halves and mirror-symmetric routing). Its
configuration signoff/transconductor.toml holds DRC, LVS and a Gm row on the drawn cell, and every whole-filter bench
simulates its extracted netlist in all seven places. The other blocks are still schematics.

![The drawn transconductor](doc/transconductor_layout.png)

The design of each block is described in doc/transconductor.md, doc/bias_and_cmfb.md and doc/test_mode.md. The
review of the plan and the cases it raised are in doc/design_review.rst, and the failures met while designing are in
doc/design_notes.rst.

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
| kick, comp | to and from test_controller |
| clk, rst_n | test_controller's 1 MHz clock and active-low reset |

In test mode the inputs must be quiet: inp must equal inn from 50 us before tm rises until done. An input left on
when tm rises sets the resonator ringing from that state, and depending on its phase the kick can cancel or double
that ring. If the comparator never changes, the controller ends the test after 512 cycles with count 0 and span 0,
so a tester never hangs.

## Results

Figures come from `signoff run signoff/jullowpass.toml` and `signoff run signoff/transconductor.toml`. In the
jullowpass configuration every whole-filter bench simulates the extracted transconductor (wiring capacitance) in all
seven places and every other cell as hand-written SPICE with junction areas and estimated wire loads. signoff marks
such a figure as schematic, because the other cells are schematics. gm_code8 is the drawn cell alone, extracted. The
crossings and mismatch runs are in doc/crossings.rst. Corners are typical (tt, 1.8 V, 27 C),
slow_cold (ss with resistors and capacitors high, 1.62 V, 0 C) and fast_hot (ff with both low, 1.98 V, 70 C). The
trim bench also holds the chosen code at the four crossings of 1.62 and 1.98 V with 0 and 70 C, and reports the
worst. Rows with no figures are not built yet and stand in signoff/pending.

<!-- results: generated by tools/results_table.py from build/signoff/jullowpass/spec/values.csv -->
| Row | Specification | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|---|
| function_typical | Passband edge at the mid trim code (8), untrimmed, whole filter on transistors | >= 95 and <= 105 kHz | 99.57 |  |  | schematic |
| function_corners | Gain of a 10 kHz tone through the whole filter, transient, mid trim code (ladder gain -6.02 dB) | >= -7 and <= -5 dB | -6.151 | -6.152 | -6.167 | schematic |
| edge_trimmed | Passband edge error from 100 kHz at 27 C and 1.8 V, trim code chosen at the process corner | <= 5 % | 0.5239 | 1.32 | 0.8611 | schematic |
| edge_held | Passband edge error from 100 kHz over 1.62 to 1.98 V and 0 to 70 C, trim code held | <= 10 % | 5.816 | 5.812 | 3.288 | schematic |
| ripple | Passband ripple from DC to 80 kHz, trim code held | <= 1 dB | 0.502 | 0.4997 | 0.5049 | schematic |
| ripple_mismatch | Passband ripple from DC to 80 kHz across mismatch, trimmed in each sample | <= 1 dB | 0.4893 to 0.5077 (8 samples) |  |  | schematic |
| attenuation | Attenuation from 300 kHz, trim code held | >= 30 dB | 40.05 | 39.99 | 40.11 | schematic |
| hd3 | HD3 at 200 mVpp differential output, 10 kHz, trimmed code | <= -40 dBc | -52.1 | -47.77 | -55.35 | schematic |
| hd3_stretch (stretch) | HD3 stretch goal | <= -50 dBc | -52.1 | -47.77 | -55.35 | schematic |
| noise | Differential output noise, 1 Hz to 100 kHz, from .noise, trimmed code | <= 200 uV | 118.2 | 102.4 | 134.2 | schematic |
| noise_stretch (stretch) | Output noise stretch goal | <= 120 uV | 118.2 | 102.4 | 134.2 | schematic |
| supply_current | Supply current with test mode off, reference current included | <= 80 uA | 64.19 |  |  | schematic |
| count_ratio | Test-mode count over passband edge, deviation from its typical value, mid trim code | <= 3 % | 0 | 0.2205 | 1.108 | schematic |
| cmfb_phase_margin | Least phase margin of the three CMFB loops | >= 55 deg | 69.46 | 70.63 | 67.14 | schematic |
| startup | Time from the supply reaching 90% until every integrator node is within 10 mV of its final common mode and differential value | <= 200 us | 2.023 | 3.541 | 1.208 | schematic |
| model_agreement | Passband edge of the real-number model against the transistors, parameters from block runs at the same corner | <= 2 | | | | open, see signoff/pending |
| logic_bench | Failures of the controller's self-checking bench around the model | <= 0 | | | | open, see signoff/pending |
| logic_reset | Outputs unknown after reset, Icarus | <= 0 | | | | open, see signoff/pending |
| flow_violations | Routing, antenna and DRC violations of the controller through the kit's stock OpenROAD flow | <= 0 | | | | open, see signoff/pending |
| flow_setup_slack | Worst setup slack of the routed controller at slow and fast corners with a 5% derate | >= 0 | | | | open, see signoff/pending |
| flow_hold_slack | Worst hold slack of the routed controller at slow and fast corners with a 5% derate | >= 0 | | | | open, see signoff/pending |
| ring_at_window_end | Node 2 oscillation amplitude, peak differential, when the count window closes, mid trim code | >= 60 mV | 141.8 | 142.3 | 141.1 | schematic |
| cm_error_mismatch | Largest integrator-node common-mode error from vcm across mismatch, operating point, mid trim code | <= 40 mV | 6.769 to 23.16 (8 samples) | 6.638 to 24.04 (8 samples) | 6.998 to 22.22 (8 samples) | schematic |
| test_ends_with_input_held | A test started with +0.16 V differential held at the input still ends with a frame | >= 1 | 1 | 1 | 1 | schematic |
| comparator_hysteresis | Comparator hysteresis, input ramped slowly up and down through the trip points, tm high | <= 15 mV | 9.858 | 8.222 | 11.76 | schematic |
| gm_code8 | Transconductance at the mid trim code (8), drawn cell with its wiring capacitance | >= 5.5 and <= 7.9 uS | 6.642 | 6.164 | 7.133 | extracted |

Figures from the signoff run that finished at 2026-12-22 11:23 UTC.
<!-- end of results -->

## Tools and set-up

The project needs the `signoff` command (the project's sign-off tool, installed on the machine), ngspice 45 with
libngspice and its Icarus co-simulation (ivlng), Icarus Verilog, Python 3 with numpy and pytest, and the SKY130 PDK
at $PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is
on the list of open items in signoff/pending, which the test command prints.

On a fresh machine these two commands do all the set-up and the work:

```
make sim       # the whole filter at the typical corner (ac bench)
make test      # installs the Python packages, builds the RTL object, runs the tests and signoff run
```

`make bench BENCH=trim CORNER=slow_cold` runs one bench at one corner while designing. `make layout` draws the
transconductor into build/layout/transconductor.gds, and `make layout-picture` remakes its picture. `make crossings`
runs every bench at the four crossings of process with supply and temperature (outside CI, about one and a half
hours), and `make compensation` runs the whole filter with and without the excess-phase capacitors at slow_cold and
plots doc/compensation.png (it installs matplotlib from requirements-plot.txt).
CI runs `.ci/run`, which calls `make test`.
