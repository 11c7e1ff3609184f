# Test mode: comparator, kick source and controller

In test mode the first resonator of the ladder oscillates at about 0.76 times the passband edge. The kick source starts the oscillation and holds a small negative conductance on node 1 that keeps it going at a set amplitude, the comparator squares node 2, and test_controller counts the comparator's changes over 512 cycles of the 1 MHz clock and shifts the result out. The count tracks the passband edge because both are set by the same Gm/C ratio.

## Sequence

When test_mode rises, the controller asserts kick for exactly 4 clock cycles, so kick_source drives 0.5 uA into outp and out of outn of node 1 for 4 us. That is 2.0 pC, or about 126 mV across the 15.9 pF of node 1. The controller then waits 32 cycles and arms itself. The window opens on the first change of the synchronised comparator output, so the count can only fall short of the truth, never exceed it. Every change in the following 512 cycles is counted (the opening change counts as one), and the span from the first to the last counted change is kept in cycles. After the window closes the controller sends the count and then the span, and holds done until test_mode falls.

A tester takes the ring frequency as

    f_osc = (count - 1) / (2 x span) x f_clk

which resolves about 0.2%. The count alone resolves about 1.3% at typical (79 changes).

If no change arrives within 512 cycles of arming (a dead ring, or a comparator stuck at either level), the controller sends count 0 and span 0, so a tester never hangs. If test_mode falls before the frame is sent, the test is dropped with no frame and no done.

## test_controller

| Port | Direction | Function |
|---|---|---|
| clk | in | 1 MHz clock |
| rst_n | in | asynchronous reset, active low |
| test_mode | in | starts a test on its rising edge, two-flop synchroniser |
| comp | in | comparator output, two-flop synchroniser |
| kick | out | high for 4 cycles at the start of a test |
| sdo | out | serial result, MSB first |
| sdo_valid | out | high for the 20 cycles of the frame |
| done | out | high from the end of the frame until test_mode falls |

The frame is 20 bits: count[9:0] then span[9:0]. Both are 10 bits. The count saturates at 1023, although a 512-cycle window cannot hold more than 512 synchronised changes. Every output is a flip-flop that resets to 0.

The latencies below are the ones the testbench checks. Edge p is the first clock edge that samples test_mode high, and edge m0 the first that samples the opening comparator change.

| Event | Clock edges |
|---|---|
| kick high | after p+2 to p+5 |
| changes that can open the window | sampled at p+37 to p+548 |
| changes counted | sampled at m0 to m0+511 |
| sdo_valid high | after m0+514 to m0+533 (timeout: p+551 to p+570) |
| done high | from the edge after the frame until 2 edges after test_mode is sampled low |

The testbench (tests/rtl/test_controller_tb.sv, run by tests/rtl/run_bench.sh) drives square waves at 62, 78 and 102 kHz with seeded start phases and compares count and span with values it computes from the toggle times and the window rule above. It also covers the window edges (a change on the last counted cycle and one cycle past it), a change on every cycle, changes during the wait, timeouts with the comparator stuck low, stuck high, or ringing only during the wait, a ring that dies in the window, test_mode falling while counting, reset while counting, and reset with unknown inputs. It counts unknown outputs on every clock edge after the first reset. The last run printed `unknown_outputs = 0`, `failures = 0` and `33 passed, 0 failed`. We also ran it against ten single-line changes of the RTL (window, wait and kick length, the first change not counted, span off by one, one synchroniser stage, rising changes only, a 19-bit frame, LSB first, done not reset) and every one failed the bench.

## Bench around the model and reset test

The logic bench (bench/logic.sh, the `logic` bench in signoff/jullowpass.toml) runs test_controller in Icarus with the real-number model (jullowpass_model) in place of the filter. The model's comp drives the controller and the controller's kick drives the model, with vin held at 0. The bench is compiled once and run three times, once with each corner's parameter file (model/params/typical.txt, slow_cold.txt and fast_hot.txt, passed as `+model_params=FILE`), and every run does one test at each of the trim codes 0, 4, 8, 13 and 15. test_mode rises at a seeded point in the clock period and falls a seeded 0 to 29 cycles after the frame.

The expected result comes from the model's comp as the first synchroniser flop samples it at each clock edge, by the rules in the table above: a change sampled at p+37 to p+548 opens the window, changes sampled in the 512 edges from the opening one are counted (saturating at 1023), and the span runs from the first to the last counted change. The bench then checks kick, sdo_valid, the 20 bits of sdo and done edge by edge, and each of these that disagrees counts as one failure, as do a test whose comparator never changed and a comp change that lands on a clock edge. The clock is offset by 0.3 ns to keep its edges off the model's time grid. The bench prints `failures = N`, which the logic_bench row holds at 0.

The reset test (tests/rtl/logic_reset_tb.sv, in the same bench) asserts and releases rst_n between clock edges with the inputs held low, with test_mode high (the test then runs to its timeout frame and holds done), with both inputs high, while counting, and with both inputs unknown while in reset. It samples the four outputs right after reset is asserted and 10 ns after every clock edge while reset is applied and after its release, about 2000 samples in all. Every output that is X or Z at a sample counts once in `unknown_outputs = N`, which the logic_reset row holds at 0. With the output resets of done or kick removed from a scratch copy of the RTL, it counted 9.

The planted fault tests/faults/logic_comp_one_stage.patch drops the first flop of the comp synchroniser, so every change is acted on one edge early and the frame moves one cycle.

With the generated parameter files (model/params), which now carry the off cells' capacitance in test mode (model notes, Test mode), `signoff sim signoff/jullowpass.toml logic -j 1` printed `failures = 0` and `unknown_outputs = 0` in 143 s (2026-12-23, 21:35 UTC). The counts at codes 0, 4, 8, 13 and 15 were 133, 99, 79, 63 and 58 with the typical file, 111, 82, 65, 52 and 48 with slow_cold and 158, 120, 96, 77 and 72 with fast_hot, each span between 504 and 511 cycles. With the fault applied to a scratch copy and a draft of the model, every one of the 15 tests failed (`failures = 62`).

## Place and route

test_controller goes through the PDK's stock OpenROAD flow (ORFS, platform sky130hd) by one script, flow/run.sh, with flow/config.mk and flow/constraint.sdc. It reads the RTL with the slang front end and works in its own folder ($SIGNOFF_DIR under signoff, otherwise build/flow). The settings are:

| Setting | Value |
|---|---|
| Clock | clk, 1 MHz, 0.1 ns uncertainty |
| Input and output delays | 200 ns max, 0 min, against clk |
| Derate | 0.95 early and 1.05 late, cells and nets |
| Flow corners | slow (ss_100C_1v60) and fast (ff_n40C_1v95) |
| Hold and setup slack margins | 0.2 ns each |
| Core utilization, placement density | 30%, 0.55 |
| Cells not used | sky130_fd_sc_hd__clkdlybuf4s15_1, sky130_fd_sc_hd__a2111oi_0 |

The two cells are left out because the PDK's Magic deck flags licon.8a inside them as drawn. After the flow the script runs its own checks on the routed block. It loads one corner at a time in OpenROAD, extracts parasitics with the PDK's calibre rules for that corner (max at slow, min at fast), reads the SDC with propagated clocks and takes the worst setup and hold slack. It counts antenna violations with check_antennas, takes the detailed router's last violation count, and runs the full Magic DRC (drc(full), the PDK's sky130A.tech) on the final GDS on one thread. `violations` is the sum of the router, antenna and Magic counts. The flow's own KLayout DRC and LVS are not run.

The last run, `signoff sim signoff/jullowpass.toml flow -j 1`, took 2 minutes 16 seconds on one core and gave:

| Figure | slow | fast |
|---|---|---|
| Worst setup slack (ns) | 797.18 | 798.89 |
| Worst hold slack (ns) | 0.879 | 0.198 |
| Routing, antenna, Magic DRC violations | 0, 0, 0 | |

The block holds 364 cells (45 flip-flops, 30 timing repair buffers) on a 96.1 by 96.1 um die at 39% utilization. The setup slack is large because the clock is 1 MHz. The worst hold path at fast runs from a span flip-flop back to itself through its load logic, and sits at the 0.2 ns that the flow repaired to.

## Co-simulation in ngspice

The whole-circuit bench runs the RTL inside ngspice through the XSPICE d_cosim model with Icarus. rtl/build_cosim.sh compiles the object to build/cosim/test_controller.vvp, which must exist before the decks run. ngspice loads ivlng.so, ivlng.vpi and libvvp.so from its own library folder (/usr/local/lib/ngspice here), and the script stops if they are missing. A deck references the object relative to the project root:

    abridge [clk rst_n tm comp] [dclk drst_n dtm dcomp] to_logic
    .model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
    acontroller [dclk drst_n dtm dcomp] [dkick dsdo dvalid ddone] controller
    .model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/test_controller.vvp"]
    aback [dkick dsdo dvalid ddone] [kick sdo sdo_valid done] to_analog
    .model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

The d_cosim inputs and outputs follow the order of the module's input and output ports. Every bridge into the RTL must have in_low equal to in_high. With a band between them the bridge outputs X during each edge, Icarus takes both 0 to X and X to 1 as a posedge, and every flip-flop is clocked twice a period. We ran the check deck with in_low = 0.18 V and in_high = 1.62 V to confirm this: kick lasted 2 us instead of 4 us and the frame was garbled. tests/rtl/cosim_check.sh runs tests/rtl/cosim_check.sp with a 78 kHz square wave and expects a 4 us kick, a 20 us frame, count 80 and span 506 (it passed).

## comparator

The comparator is a continuous-time two-stage circuit. An nfet_01v8 pair (W=8, L=2, on two N-unit tails, 1.5 uA) drives a pfet mirror load (W=8, L=4). A pfet gain stage with an N-unit sink and a static inverter follow. Out is high when inp is above inn.

Hysteresis comes from current steering. A current of about 1/9 of an N unit is drawn from whichever first-stage node holds the present decision, selected by out and its complement. The input must then overcome that current before the output can change. The hysteresis is set by a current ratio and the pair's gm, so it tracks temperature roughly as nVt. The positive feedback through the steering switches also gives clean output edges of 1 to 5 ns from a slow sine.

While tm is low, vbq is at vss, so every bias current is off. Five pfets on tm pull the first-stage output, the gain-stage output, the mirror, the pair's tail and the steering node to vdd, so the gain stage is off, out is held low and every node has a conducting path. Before the steering node had its own pull-up, both of its switches were off and its source had no bias, so it sat a threshold below stage1 on leakage alone (design notes, "Nodes held only by leakage"). The output inverter uses L = 0.5 because its pfet is the one device that sees the full supply while off, and at fast_hot a minimum-length pfet there leaked 21 nA. The inputs are gates only. The input capacitance seen by a differential source is about 17 fF with tm high and 15 fF with tm low, against 10.6 pF on node 2.

The comparator bench (bench/comparator.sp) takes vbq from the bias generator on a 1 uA reference, feeds the input about vcm through 10 kOhm per side and loads out with the sky130_fd_sc_hd__buf_2 that follows it in the top. The trip points come from ramps of 0.6 mV/us up and down, and the delay is for a step from -20 mV to +20 mV and back with 10 ns edges, from the input's zero crossing to out at half the supply. Supply currents exclude the vbq reference. The figures below are from `signoff sim signoff/jullowpass.toml comparator` on the schematic at each corner, with the steering node's pull-up.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Trip points (mV) | +5.16, -4.70 | +4.47, -3.81 | +6.06, -5.61 |
| Hysteresis (mV) | 9.86 | 8.28 | 11.67 |
| Systematic offset (mV) | 0.23 | 0.33 | 0.23 |
| Delay, rising and falling out (ns) | 140, 173 | 83, 168 | 218, 185 |
| Current, out high and out low (uA) | 1.56, 2.38 | 1.52, 2.31 | 1.61, 2.43 |
| Current with tm low (pA) | 25 | 21 | 45 |
| out with tm low and +20 mV at the input (uV) | 0.06 | 0.12 | 0.16 |

The pull-up on the steering node leaks into the steered current at fast_hot, which lowered the hysteresis there from 11.76 to 11.67 mV. At typical and slow_cold it moved by less than 0.02 mV.

The hysteresis is held by the row comparator_hysteresis (at most 15 mV) in signoff/jullowpass.toml, and on the drawn cell alone by the row of the same name in signoff/comparator.toml. The 60 mV bound on the ring at window end holds three times 15 mV of offsets, which leaves 15 mV for hysteresis. The planted fault tests/faults/comparator_steer_short.patch draws the steering source at L=4 instead of L=9, which is a quarter of an N unit instead of a ninth. On the schematic the bench then gave 17.8 mV at typical, 14.5 mV at slow_cold and 22.2 mV at fast_hot, so the row fails at two corners. The fault now changes the schematic and the layout script alike (see Layout below).

Over 16 mismatch samples at typical (the kit's tt_mm section, seeds 1 to 16), the offset had a mean of 0.65 mV, a standard deviation of 1.8 mV and a largest magnitude of 4.1 mV, and the hysteresis had a standard deviation of 0.25 mV.

At every corner we also drove sines at 60 kHz with 20 mV peak differential and 105 kHz with 300 mV peak, with the common mode at 0.95, 1.0 and 1.05 V. Every run gave exactly one output edge per zero crossing. The output lags each crossing by the hysteresis over the input slope plus the delay, from about 100 ns at 300 mV to 800 ns at 20 mV. The lag is the same on every edge of a steady ring, so it cancels in the span. As the ring decays by up to 3.5 times over the window the lag grows by about 170 ns, which shifts the frequency read from the span by less than 0.05%.

## kick_source

Two nfet_01v8 copies of two thirds of an N unit (W=2.87, L=4) on vbk make 0.5 uA each. One sinks from outn through an nfet switch on kick. The other feeds a pfet diode (W=2, L=1) that a matching pfet mirrors into outp. The pfet side is switched at its gate, since a series pfet switch sitting near 1 V would have almost no gate drive at 1.62 V and 0 C. With kick low, a pfet pulls the mirror gate to vdd and the reference branch is cut, so the cell draws no current and both outputs see only an off drain. With tm low, vbk is at vss and nothing conducts. Four minimum pfets on tm then pull the two tail nodes, the supply gate and the reference drain to vdd, so both pairs and the supply pfets are off. A fifth pfet and a minimum nfet on tm's inverse, from a minimum inverter in the cell, tie the sink drain to outn across its switch as a transmission gate. The pfet alone cannot pull the sink drain below a threshold above outn, which left it to leakage in power-down with node 1 at vss. Every node then has a conducting path. The sink drain is tied to outn and not to vdd, so that kick high with tm low, as when tm falls during a kick, still has no path into node 1. Without these the tails were held only by leakage, and the whole filter's operating point could settle with the cross pair conducting from node 1 (design notes, "Operating point lost in the trim search" and "Nodes held only by leakage").

The kick bench (bench/kick.sp, with bench/kick_post.py for the conductance) takes vbk from the bias generator on a 1 uA reference and drives kick through the sky130_fd_sc_hd__buf_2 of the top. Sources hold outp and outn about vcm where node 1's capacitors would be, so their currents are the cell's output currents. The charge is taken over the 4 us kick less the standing current just before it. The figures are from `signoff sim signoff/jullowpass.toml kick` on the schematic at each corner. The columns marked stacks are the same bench on the cell before its tails became single devices and its sink and reference drains were held (the tail pull-ups were already in place).

| Figure | typical | slow_cold | fast_hot | typical, stacks | slow_cold, stacks | fast_hot, stacks |
|---|---|---|---|---|---|---|
| Differential charge per kick (pC) | 2.04 | 1.93 | 2.14 | 2.04 | 1.93 | 2.14 |
| Common-mode charge per kick (fC) | -42 | -66 | +6 | -42 | -66 | +8 |
| Supply current during the kick, negative conductance included (uA) | 1.94 | 1.86 | 2.02 | 1.94 | 1.85 | 2.02 |
| Supply current in test mode with kick low (uA) | 0.93 | 0.91 | 0.95 | 0.92 | 0.89 | 0.95 |
| Standing current into each output in test mode (nA) | 10.3 | 5.8 | 15.1 | 8.5 | 4.4 | 13.2 |
| Small-signal conductance between outp and outn (uS) | -0.308 | -0.348 | -0.238 | -0.309 | -0.343 | -0.249 |
| Node 1 differential peak where the conductance limits (mV) | 122.9 | 123.7 | 119.8 | 123.1 | 122.9 | 122.4 |
| Supply current with tm low, the larger of kick high and low (nA) | 0.026 | 0.022 | 0.040 | 0.23 | 0.22 | 0.30 |
| Output current with tm low and kick high (nA) | 0.002 | 0.002 | 0.002 | 0.002 | 0.025 | 0.009 |

The single tails keep the stacks' currents within 1.5% at every corner, but they follow temperature slightly differently. At fast_hot the cross tail carries 1.5% less than its stack, so the conductance is 4% smaller and the limit 2% lower.

The common-mode charge is 3% or less of the differential charge and is absorbed by the CMFB loop of node 1.

## Negative conductance

With only G_21 and G_12 left on, nodes 1 and 2 form a resonator whose loss comes from the cells' finite output
resistance and excess phase. With a cell gain near 6000 the ring decays slowly (Q about 370, node 2 falling from
126 to 89 mV over the window at typical), so by itself it is a decaying ring and not an oscillator. kick_source
therefore also holds a negative conductance on node 1, with every tail on vbk, so it only runs in test mode.

| Part | Devices | Current | Why |
|---|---|---|---|
| Cross-coupled pair | nfet W=2 L=1, two | 0.19 uA tail, one nfet W=3.25 L=16 | Weak inversion, so its negative conductance (about 1.3 uS) saturates within a few nVt. The small gates keep node 1's capacitance low |
| Diode-connected pair | nfet W=0.7 L=20, two | 0.375 uA tail, one nfet W=3.35 L=8 | Moderate inversion, so it stays linear (about 1.0 uS) well past where the cross pair saturates. Its W/L sets the amplitude |
| pfet supply | pfet W=1 L=4, four in the diode and three on each output, on a sink like the diode pair's tail | 0.28 uA per side | Matches the two tails, so node 1's CMFB sees only 6 to 15 nA of imbalance. L=4 keeps its output conductance negligible |

For small signals the cross pair outweighs the diode pair by 0.24 to 0.35 uS, which makes 1/Q about -0.03 to -0.04
before the cells' own loss, so the ring grows by a few percent a cycle. As the swing rises the cross pair saturates
while the diode pair stays linear, so the net conductance crosses zero near 120 mV peak on node 1 (about 146 mV on
node 2) and the oscillation settles there. The limit comes from this element and not from the transconductors,
which stay in their linear range, so the oscillation frequency moves by 0.05% or less while the amplitude grows and
the count keeps following the passband edge. With the stacked tails, the element's own current-voltage curve was run
at the three corners and the six supply and temperature crossings: its small-signal conductance stayed between 0.26
and 0.35 uS and the zero crossing between 110 mV (ff, 0 C) and 140 mV (ss, 70 C) on node 1. The crossings were not
rerun with the single tails. The kick bench takes the amplitude from the fundamental of the element's current for a
sine on node 1, which falls to zero at 120 to 124 mV differential peak at the three corners (table above). It draws 0.93 uA in test mode at typical.
With tm low it leaks a few pA into the nodes, and the normal-mode benches at typical gave the same figures with and
without it (edge 99.92 against 99.94 kHz, noise 118.07 against 118.06 uV, idle current 56.21 uA).

A development transient at typical, outside the project's benches, showed node 2 at 131.8 mV when the window opens,
142.7 mV 200 us later and 146.3 mV at its end, with node 1's common mode within 0.1 mV of 0.9355 V throughout.

## Inputs in test mode

The resonator starts from whatever state the ladder was in when tm rose. With +0.16 V held at the input, the kick
nearly cancels that state, and with the plan's decaying ring node 2 had only 30 mV at window start and 18 mV at its
end. With -0.16 V the ring doubled to 249 mV and compression made it 0.7% slow (count 79 instead of 80, count_input
bench at typical, before the negative conductance was added). The inputs must therefore be quiet from 50 us before tm
rises until done, and the controller's timeout ends a test whose comparator never changes.

## Crossings

Both cells were also run once at the crossings of process with supply and temperature (ss at 1.62 V, 70 C and at 1.98 V, 70 C, and ff at 1.62 V, 0 C and at 1.98 V, 0 C). The comparator's hysteresis stayed between 9.7 and 10.2 mV, its systematic offset under 0.7 mV and its delay under 190 ns. With its outputs at 1.1 V, the kick source gave between 0.487 and 0.517 uA on either side, with at most 47 fC of common-mode charge per kick.

## In the whole filter

The count bench (bench/count.py) runs the whole filter in test mode with the RTL inside ngspice, at trim code 8, and
reads the frame from sdo. It also runs the typical corner as its reference, and compares count over passband edge
with the typical value. The count_input bench repeats the test with +0.16 V differential held at the input. These
figures come from the signoff run that the README's results table names.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Passband edge, code 8 (kHz) | 99.93 | 82.60 | 121.07 |
| Count | 80 | 66 | 96 |
| Span (cycles) | 510 | 506 | 507 |
| Oscillation frequency from count and span (kHz) | 77.45 | 64.23 | 93.69 |
| Node 2 amplitude at window start, end (mV peak) | 134, 146 | 123, 146 | 142, 147 |
| Kick, frame (us) | 4.00, 20.0 | 4.00, 20.0 | 4.00, 20.0 |
| Count ratio deviation from typical (%) | 0 | 0.19 | 0.95 |
| Input held at +0.16 V: count, node 2 at window start and end (mV) | 80, 38, 145 | 66, 86, 146 | 97, 38, 145 |

The table is from the cells before their off-state nodes were held (design notes, "Nodes held only by leakage"). With them, `signoff sim signoff/jullowpass.toml count --corner typical` gave count 79, span 511 and 76.32 kHz against an edge of 99.99 kHz, with node 2 at 130.1 and 142.3 mV at window start and end. The off cells' input devices are now held on with their sources at vss, so G_s and G_23 load nodes 1 and 2 with about 610 fF per side. By our estimate the earlier cells' floating sources drifted up towards cut-off during the count transient, with about 170 fF. The model, with and without the off cells' capacitance from its block run, puts the shift at 2.0% at typical and 1.9% at slow_cold and fast_hot (model notes, Test mode). The count's ratio to the edge is taken against typical, so count_ratio does not see a shift that every corner shares. The same bench on the earlier cells stopped on a time reversal in the co-simulation at both of its step sizes, so there is no direct comparison.

The count bench at the other two corners (`signoff sim signoff/jullowpass.toml count --corner CORNER -j 1`, 2026-12-23, slow_cold from 21:13 to 21:16 UTC and fast_hot from 21:39 to 21:42 UTC) gave the figures below. Its typical reference gave count 78, span 505 and 76.24 kHz against an edge of 99.63 kHz both times. count_ratio at slow_cold is mostly the count's own step of 1.5%, and the ratio from count and span moves by less than half as much (design notes, "count_ratio of 1.55% at slow_cold").

| Figure | slow_cold | fast_hot |
|---|---|---|
| Passband edge, code 8 (kHz) | 81.76 | 122.03 |
| Count, span (cycles) | 65, 508 | 96, 511 |
| Oscillation frequency from count and span (kHz) | 62.99 | 92.96 |
| Node 2 amplitude at window start, end (mV peak) | 117.7, 142.7 | 137.7, 139.1 |
| count_ratio, count over edge against typical (%) | 1.55 | 0.49 |
| The same from count and span (%) | +0.68 | -0.45 |

The user time was 301 s at slow_cold and 296 s at fast_hot, with the corner's transient and the typical reference side by side. count_input was not rerun.

The off cells now hold their input devices off (power-down notes), which takes that capacitance off nodes 1 and 2, and the ring rose by about 2%. The count bench in the CI run of commit 6ab4fd5 on a fresh clone (2026-12-23, 23:31 to 23:56 UTC) gave these figures, with count_ratio back under 1% at every corner:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Passband edge, code 8 (kHz) | 99.63 | 81.76 | 122.05 |
| Count, span (cycles) | 80, 509 | 66, 509 | 98, 511 |
| Oscillation frequency from count and span (kHz) | 77.60 | 63.85 | 94.91 |
| Node 2 amplitude at window start, end (mV peak) | 131.9, 144.7 | 121.0, 144.7 | 140.2, 143.8 |
| count_ratio, count over edge against typical (%) | 0 | 0.53 | 0.01 |

## The tester's trim

The tester bench (bench/tester.py, row edge_tester_trimmed) follows the datasheet's procedure (section Production test and trim) on the whole filter at 27 C and 1.8 V on each corner's process, as the trim bench does. It first runs the trim bench's search on AC, which gives the code that edge_trimmed picks and the edges that the procedure needs. A step is 5 to 7% of the edge, and the ratio of ring to edge moves by about 1% over all sixteen codes, so only the two codes either side of the tester's constant are in doubt. The bench runs the count bench's co-simulated transient at those two codes, side by side, and reads their frames. Every other code that the successive approximation tries takes its decision from its AC edge and the ratio of the nearest counted code. Where that estimate lies within 2% of the constant, or where the last two codes of the procedure were not counted, the bench counts those codes too, so a wrong guess costs a transient and never a wrong decision. The kept code's AC edge error from 100 kHz is the row's figure (at most 5%, and the design aims at 3%), and the bench prints the AC choice beside it.

A frame must be one clean frame of a steady ring, or the bench fails. The count bench already fails on a missing frame, more than one, or a kick or frame of the wrong length. The tester bench reads each frame a second time with every bit required to sit below a fifth or above four fifths of the supply at its sampling point, and rejects the controller's timeout frame, a span of 512 cycles or more, a count above the span plus one, and a span that ends more than a half period and a cycle before the window closes (a ring that died, or a lost top bit).

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Codes tried | 8, 4, 6, 7 | 8, 4, 6, 5 | 8, 12, 14, 13 |
| Codes counted | 7, 8 | 4, 5 | 13, 14 |
| Count, span at the first counted code | 84, 508 | 82, 511 | 81, 506 |
| Count, span at the second counted code | 80, 509 | 77, 511 | 78, 507 |
| Ring from count and span (kHz) | 81.69, 77.60 | 79.26, 74.36 | 79.05, 75.94 |
| Ratio of ring to AC edge | 0.7800, 0.7792 | 0.7798, 0.7799 | 0.7836, 0.7848 |
| Code kept (AC edge, kHz) | 8 (99.60) | 4 (101.63) | 13 (100.89) |
| edge_tester_trimmed (%) | 0.40 | 1.63 | 0.89 |
| Code the AC edge picks (edge_trimmed, %) | 8 (0.40) | 4 (1.63) | 13 (0.89) |

These are from the tester bench in the CI run of commit 6ab4fd5 on a fresh clone (2026-12-23, 23:31 to 23:56 UTC), with the constant at 77.9 kHz and the off cells' input devices held off. The tester keeps the code that the AC edge picks at every corner, so edge_tester_trimmed equals edge_trimmed, and it needs two transients at each corner. The bench takes each code's operating point from the circuit that its trim search has already loaded, rather than loading the filter again for each code. Alone at typical (`signoff sim signoff/jullowpass.toml tester --corner typical -j 1` under `/usr/bin/time -v`, 22:41 to 22:45 UTC) it took 338 s of user time and 3 min 36 s of wall time. The earlier runs with the off cells' input devices held on, whose ratios were 0.765 to 0.770 and whose constant was 76.5 kHz, are in the design notes (Test mode, "Tester's constant from before the off cells were held").

## Layout

Both cells are drawn by Magic Tcl scripts from the kit's device generators (layout/comparator.tcl and layout/kick_source.tcl), in the same way as the transconductor. Each row of devices has a channel of metal2 tracks for its sources and drains, two rows share one channel for their gates, and metal3 risers join the channels. The vss strap runs up the left edge and the vdd strap up the right. `make layout` writes build/layout/CELL.gds, and the pictures are made by `make layout-picture`.

### comparator

The cell measures 53.4 by 48.0 um (2563 um2).

![Comparator layout](comparator_layout.png)

The rows, from the bottom, are:

1. the input pair, as four W=4 L=2 units in the order p n n p between two nfet dummies on vss
2. the two tail units with the gain-stage sink between them, the steering switches and the output nfet on the left, and the steering source on the right
3. the mirror load, as four W=4 L=4 units in the order ref out out ref between two pfet dummies on vdd
4. the gain-stage pfet, the five power-down pull-ups and the output pfet

Each W=8 device of the schematic is two W=4 units, so both sides of the input pair and of the mirror share one centroid, and LVS merges the units into the schematic's device. The extracted netlist keeps the units, each with its own drain and source (ad = as = 1.16 um2, half of the schematic's 2.32). The units on the left have their drains on the outer strip and those on the right are their mirror images. The gain-stage sink sits between the two tail units, so the N-unit ratio that sets the systematic offset has a common centroid too.

drain_ref and stage1 rise over the middle of the rows, 2 um apart, so their runs are short and mirror each other, and in the input channel each drain run has tail on one side. second rises apart from stage1 and out, because capacitance from the gain stage's output to either of them acts as Miller capacitance. The extraction (signed-off run below) gives 28.8 fF of wiring on drain_ref, 17.5 fF on stage1, 13.2 fF on second and 15.4 fF on out, with 3.2 fF from drain_ref to stage1, 1.8 fF from second to stage1 and 0.7 fF from out to second. The inputs carry 7.5 fF (inp) and 6.5 fF (inn), against 10.6 pF on node 2 (the same run as the table below).

The comparator has no preset devices, since node 2 is held at vss in power-down whatever tm is (power-down notes). Without them the hysteresis rose by about 0.5 mV at each corner, from the moved wiring of the two rows that held them. `signoff run signoff/comparator.toml` (2026-12-23, 21:00 UTC, after the preset devices were removed) gives zero DRC errors in Magic's full rules and in the kit's KLayout deck, an LVS match, and the comparator bench on the extracted cell at the three corners:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Trip points (mV) | +5.29, -5.08 | +4.43, -4.23 | +6.24, -5.99 |
| Hysteresis (mV) | 10.37 | 8.66 | 12.22 |
| Systematic offset (mV) | 0.11 | 0.10 | 0.12 |
| Delay, rising and falling out (ns) | 199, 259 | 119, 239 | 319, 259 |
| Current, out high and out low (uA) | 1.56, 2.38 | 1.52, 2.31 | 1.61, 2.43 |
| Current with tm low (pA) | 32 | 28 | 53 |
| out with tm low and +20 mV at the input (uV) | 1.08 | 0.24 | 0.20 |

The hysteresis row (at most 15 mV) is met at every corner. Over 16 mismatch samples at typical (`signoff sim signoff/comparator.toml comparator --corner typical --samples 16`, seeds 1 to 16) the drawn cell's offset had a mean of 0.13 mV, a standard deviation of 1.55 mV and a largest magnitude of 2.74 mV, and the hysteresis a standard deviation of 0.19 mV, so the offset sigma stays under 2 mV. The delay is 40 to 50% longer than on the schematic with its estimated wire loads, mostly because stage1 now carries 17.5 fF of wiring instead of 2 fF. The lag is the same on every edge of a steady ring, so it cancels in the span, as the count bench below confirms. The planted fault, with the steering source at L=4 in both the schematic and the script, is rebuilt by `make layout` and run in the same signoff run. It gave 14.5 mV at slow_cold and 22.2 mV at fast_hot, and the row failed at typical and fast_hot, so the fault is caught.

### kick_source

The cell measures 62.4 by 45.0 um (2811 um2).

![Kick source layout](kick_source_layout.png)

The rows, from the bottom, are:

1. the five devices on vbk (reference, cross tail, damping tail, supply sink and sink)
2. the cross pair between two nfet dummies on vss, with the reference switch at its left end and the sink switch, the sink tie's nfet and the tm inverter's nfet at its right
3. the damping pair, with its sources on the two inner strips
4. and 5. the supply pfets, with the tm pull-ups and the sink tie's pfet on the left of row 5 and the kick mirror and the tm inverter's pfet on its right

The cross pair and the damping pair are each one device a side, mirrored about the cell's axis and side by side, with the outp device on the left. Neither pair can be split into units for a common centroid without moving its fingers into another bin of the kit's model (W=1 for the cross pair, and under 0.55 um for the damping pair, where the ss bin has a negative pclm), and either change would move the conductance and the limit. The damping devices (L=20) get no dummies. The ten supply pfets (W=1 L=4) sit in two rows of slots, dummies on vdd at the ends of the lower row. The lower row holds p n d p n and the upper d n d p d, so the outp units are at slots -2, +1 and +1, the outn units at -1, +2 and -1, and the diode units at 0, -2, 0 and +2. All three groups have a slot sum of zero, and each output has two units in the lower row and one in the upper.

Every outp wire has an outn twin at the mirrored place, and in the cross, damping and damping-gate channels the two drains share one track, each run towards its own side. The sink switch and the sink tie's nfet put two drains on outn that have no twin on outp. The extraction gives 35.6 fF of wiring on outp and 35.8 fF on outn, which adds about 0.1% to node 1, 2.4 fF from kick to outn, and 2.0 and 1.7 fF from tm and its inverse to outn. The last two move in opposite directions, so a tm edge puts well under 1 fC on node 1.

`signoff run signoff/kick_source.toml` gives zero DRC errors in both decks, an LVS match, and the kick bench on the extracted cell at the three corners:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Differential charge per kick (pC) | 2.05 | 1.93 | 2.15 |
| Common-mode charge per kick (fC) | -73 | -93 | -18 |
| Supply current during the kick (uA) | 1.94 | 1.86 | 2.02 |
| Supply current in test mode with kick low (uA) | 0.93 | 0.91 | 0.95 |
| Standing current into each output in test mode (nA) | 10.3 | 5.8 | 15.1 |
| Small-signal conductance between outp and outn (uS) | -0.308 | -0.348 | -0.239 |
| Node 1 differential peak where the conductance limits (mV) | 123.0 | 123.7 | 120.1 |
| Supply current with tm low, the larger of kick high and low (nA) | 0.028 | 0.024 | 0.17 |
| Output current with tm low and kick high (nA) | 0.016 | 0.004 | 0.12 |

The configuration's row holds the limit amplitude between 48 and 158 mV. Node 2 swings 1.26 times node 1, so 48 mV on node 1 is the 60 mV that ring_at_window_end needs on node 2, and 158 mV puts node 2 at the 0.2 V peak for which the transconductor's input is sized. The conductance and the limit are those of the schematic, since the curve is a DC sweep. The common-mode charge grew from -42 to -73 fC at typical. The extracted sink and mirror nodes carry 16.7 and 15.2 fF of wiring instead of the estimated 1 and 2 fF, so the sink node takes more charge from outn when its switch closes and the pfet mirror starts later. It is still under 5% of the differential charge at every corner. The off-state currents at fast_hot are averages over the 2 us after kick rises with tm low, and they rose from 0.04 and 0.002 nA on the schematic. We take this to be the larger wiring capacitance of the switched nodes settling through off devices, but we did not run a longer window to confirm it.

### Count bench with the drawn cells

With both cells drawn, `signoff sim signoff/jullowpass.toml count --corner typical -j 1` gave the figures below. The first column is the same bench on the commit before the drawings, with both cells as schematics, and the middle column has only the comparator drawn.

| Figure | schematics | comparator drawn | both drawn |
|---|---|---|---|
| Count | 79 | 79 | 79 |
| Span (cycles) | 510 | 510 | 511 |
| Oscillation frequency from count and span (kHz) | 76.47 | 76.47 | 76.32 |
| Passband edge, code 8 (kHz) | 99.99 | 99.95 | 99.92 |
| Node 2 at window start and end (mV peak) | 130.0, 142.3 | 130.0, 141.9 | 130.1, 142.0 |
| Kick (us) | 4.00 | 4.00 | 4.00 |

The span moved by one clock cycle, which is the span's own resolution (0.2%), and the count ratio against typical stays at 0.

The trim bench at typical (`signoff sim signoff/jullowpass.toml trim --corner typical -j 1`, with its 8 mismatch samples) checks that the normal mode does not see the drawn cells, which are off there but load nodes 1 and 2 with their wiring. Against the same bench on the commit before the drawings it gave code 8 in both runs, an edge error of 0.086% against 0.012%, an edge drift of 4.04% against 4.00%, a held residual of 6.42% against 6.45%, ripple of 0.495 dB in both and attenuation of 40.12 dB in both. The power_down and leakage benches at typical gave the same wake-up time (13.20 us), a power-down current of 2.71 nA against 2.70 nA, and the same largest node shift (0.0014 mV) as on the commit before.

## What was not run

The comparator's offset was sampled at typical only, and the count bench has no mismatch samples. The tables outside the Layout section are from the schematics with their estimated wire loads. With the cells drawn, only the block benches at the three corners, the comparator's mismatch at typical, the count, trim, power_down and leakage benches at typical, and the count, tester and model benches at the three corners were rerun. The crossings and count_input were not, the tester bench has no mismatch samples, and the kick source's mismatch was not sampled.
