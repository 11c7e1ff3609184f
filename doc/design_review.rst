Design review
=============

The plan was reviewed before any circuit existed. Concrete failing cases were
worked through the plan step by step, by reading and by calculation, and no
circuit was simulated. A second reading of the plan and the specification
added two more cases (S1 and S2), a review of the first circuit added C1 to
C5, a review of the finished specification added D1 to D5, a review of
the cell's margins added E1 to E5, and the cases worked through for the
power-down mode and the overload added P1 to P4, and a review of power-down,
the tester's trim and the test-mode capacitance added F1 to F5. Each case below is kept with the fix that was made and the run or test that
would fail if the fault came back. Figures quoted here name the run that made
them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Series transmission gates that select the inputs of G_in and G_s sit in
       their dead zone at slow_cold (common mode near 0.9 V). Their on
       resistance of 0.4 to 6 MOhm moves with the signal, so HD3 reaches
       -33 to -41 dBc and they add 114 nV/rtHz.
     - serious
     - No switch in the normal-mode signal path. Test mode turns a cell off by
       pulling its own tail gates to vss and load gates to vdd through its en
       pin.
     - ``linearity`` at slow_cold. The transconductor bench measures Gm,
       output current and output resistance with en high and low.
   * - R2
     - A switch shorting node 3 in test mode has about 19 kOhm on resistance at
       slow_cold, which drops the resonator Q to about 6 and the count to
       about 16 instead of 65.
     - serious
     - No node-3 short. G_23 and G_32 turn off in test mode, node 3 stays
       damped by G_l and couples to node 1 only through the bridging
       capacitors.
     - ``count`` at every corner, with the ring amplitude at window start and
       end.
   * - R3
     - A free-running 512-cycle window counts within one edge of the truth, so
       quantisation alone takes up to 2.8% of the 3% count-ratio limit.
     - serious
     - The window opens on the first synchronised comparator change (one-sided
       error of 1.5% at most), the span from the first to the last change is
       reported too, and the kick is 0.5 uA.
     - ``count`` at every corner. The controller testbench feeds 62, 78 and
       102 kHz with several start phases and checks count and span exactly.
       The ``logic`` bench runs the controller around the real-number model
       at five trim codes with each corner's parameters, and its planted
       fault (one synchroniser stage dropped) must fail it.
   * - R4
     - An adc_bridge outputs X between its thresholds, and Icarus takes 0 to X
       and X to 1 each as a posedge, so every flip-flop is clocked twice a
       period.
     - serious
     - Every bridge into the RTL has in_low equal to in_high (vdd/2).
     - ``count`` checks one clock posedge per period inside the RTL and a
       4.0 us kick on the analog side.
   * - R5
     - The CMFB loops had no dominant pole (about 0.3 pF of common-mode
       capacitance per node), so their unity-gain frequency fell on the vcmfb
       pole, and the vcmfb diode carried only the error current.
     - serious
     - At least 1 pF of grounded MIM on every output, degenerated DDA pairs, a
       standing diode current at zero error, and margins taken with the other
       loops closed.
     - ``cmfb`` at every corner (55 deg or more), and the common-mode error of
       each node with and without a 400 mVpp 90 kHz tone.
   * - R6
     - With no fixed part in the trim resistor a code step was about 11%
       around code 8, so the residual after trim could reach 5.9%.
     - serious
     - Each resistor half is a fixed 35 kOhm plus 3.5, 7, 14 and 28 kOhm
       segments, so steps near the used codes are 6% or less.
     - ``trim`` at every corner prints the chosen code and the step on each
       side.
   * - R7
     - The ring decays to 33 to 41 mV by the window's end while the node-2
       offset under mismatch reaches 47 mV (3 sigma), so the comparator can
       stop toggling early.
     - moderate
     - Only G_21 sets node 2's offset in test mode and the kick is
       differential. The ring at window end is budgeted against offsets plus
       hysteresis.
     - ``count`` prints the ring amplitude at window start and end, and the
       project's row ``ring_at_window_end`` needs 60 mV or more at the
       window's end. Mismatch samples of the count bench have not been run.
   * - R8
     - G_in's tails lose headroom when the input common mode is 50 mV below
       vcm, giving HD3 of -39 to -43 dBc at slow_cold.
     - moderate
     - vcm is an input-device Vgs with body effect plus 0.30 V at slow_cold,
       and the linearity bench also runs 50 mV low.
     - ``linearity`` at every corner, both common-mode cases.
   * - R9
     - 160 nV/rtHz per cell cannot be reached at fast_hot with 3 uA per side.
     - moderate
     - The noise budget is set per contributor, with the output expected near
       115 uV.
     - ``noise`` at every corner, with each device's share printed.
   * - S1
     - An input held at +0.16 V differential when tm rises leaves nodes 1 and
       2 ringing from that state, and the kick can cancel the ring, so the
       comparator never changes and the test never ends. The other polarity
       doubles the ring, and compression then moves the count.
     - serious
     - The inputs must be quiet (inp equal to inn) from 50 us before tm rises
       until done, as the README's pin table says. The controller ends a test
       with count 0 and span 0 when no comparator change arrives within 512
       cycles of arming, so a tester never hangs.
     - ``count_input`` holds +0.16 V and must end with a frame (the
       project's row ``test_ends_with_input_held``). With the plan's decaying ring this case
       gave 30 mV at window start and 18 mV at its end (126 and 89 mV with
       quiet inputs), and -0.16 V gave 249 mV and a ring 0.7% slow
       (count_input at typical, before the fix of S2). The controller
       testbench covers the timeout with the comparator stuck low, stuck high
       and ringing only during the wait.
   * - S2
     - Test mode was a decaying ring, not the oscillator that the
       specification asks for. The count bench confirmed it: node 2 fell from
       126 to 89 mV over the window at typical (Q about 370), so with more
       loss or offset the comparator could stop toggling early.
     - serious
     - kick_source now also holds a small negative conductance on node 1,
       biased from vbk and so off in normal mode. A weak-inversion
       cross-coupled pair outweighs a linear diode-connected pair by about
       0.3 uS, so the ring grows, and the cross pair saturates first, so the
       oscillation settles near 120 mV on node 1. The amplitude is set by this
       element's saturation rather than the transconductors', which keeps the
       cells linear so the count follows the passband edge.
     - ``count`` at every corner prints node 2's amplitude at window start
       and end, and the project's row ``ring_at_window_end`` needs 60 mV or
       more at the window's end (R7's budget of three times the offsets plus
       the hysteresis).
   * - C1
     - The start-up figure compared each node only with its own final value,
       so a filter that never starts (nodes stuck at 0 V or at a rail) read
       as settled in 0 us.
     - moderate
     - The start-up judgement also checks the end state: each node's common
       mode within 25 mV of vcm, each differential within 20 mV of zero, and
       the supply current within 25% of the idle current.
     - ``startup`` at every corner (the row ``startup``).
       ``tests/test_startup.py`` feeds nodes stuck at 0 V and at a rail, a
       latched differential and a wrong supply current, which must fail.
   * - C2
     - The count bench's typical reference rewrote the sign-off header with
       regular expressions and never checked that each matched, so a changed
       header would make a corner its own reference and count_ratio 0%.
     - moderate
     - The rewrite fails when a pattern matches nothing or the header comes
       out unchanged.
     - ``tests/test_corners.py`` removes each header line in turn (each must
       fail) and checks that a typical header fails.
   * - C3
     - The transconductor bench set 27 C and 1.8 V, so it could not run at
       another corner, and it biased the cell at a fixed 1.0 V common mode
       from ideal replicas.
     - moderate
     - The bench takes supply and temperature from the corner, biases the
       cell from the bias generator on a 1 uA reference, and loads it with
       its own cmfb amplifier and the next cell's input.
     - The row ``gm_code8`` of the drawn cell's configuration runs the bench
       at the three corners, and ``make crossings`` at the four crossings
       (see the crossings record).
   * - C4
     - The node common mode under mismatch reached 60 mV at slow_cold, and a
       0.2 uA common-mode step moved a node by up to 69 mV with 34%
       overshoot. The vbn branches of the bias generator (24 mV one sigma)
       and the CMFB amplifier's standing mirror (9 to 14 mV) were the largest
       terms, and the loops held each node with 140 to 340 kOhm.
     - moderate
     - Nine vbn branches, CMFB pairs at twice the current with half the
       degeneration, and a degenerated standing mirror. The headroom
       analysis in the bias and CMFB notes allows 40 mV per node. The worst
       node now sits 20 to 22 mV from vcm over 8 samples, and the margin is
       67.9 deg or more.
     - The row ``cm_error_mismatch`` (common_mode bench, 8 samples at every
       corner, 40 mV), and ``cmfb`` at every corner for the margin.
   * - C5
     - The excess-phase capacitors overshot at slow_cold on the schematic,
       and on the drawn cell the source wiring added about 15 fF per side of
       phase advance, so the cell advanced the phase by up to 1.95 mrad.
     - minor
     - The capacitors were cut from W=4 to W=1 against the extracted cell,
       which advances the phase by 0.58 to 1.52 mrad. No capacitor size reaches zero on
       this layout, and less source wiring is left to the layout of the
       whole ladder.
     - The cell bench on the drawn cell at every corner prints the excess
       phase with and without the capacitors, and ``make compensation``
       compares the whole filter with and without them at slow_cold.
   * - D1
     - The edge_held row held only where the trim happened to land. At
       slow_cold code 4 gave 101.32 kHz at 27 C and 1.8 V and 94.25 kHz at
       1.62 V and 70 C (-7.0%), with steps of 6.0% and 6.6% either side, so
       a part that the nearest code leaves 3% low sat near -10% when held,
       before the ring-frequency trim's own error of up to 1.1%.
     - serious
     - The drift was split into its parts on the cell at the ss process
       (design notes, "Edge drift of -7.0%"). The trim switches' Ron, a tenth
       of each segment and following the gate drive, gave most of the supply
       term, so the switches are three times wider at minimum length. More
       current in the pair lowers the 2nVt/I share of 1/Gm. What is left is
       the resistor's coefficient and the Vt term over temperature.
     - Row ``edge_held_residual`` (trim bench, every corner, 10%), which
       takes a part half the larger neighbouring step off 100 kHz and holds
       it at the corner's point, the four crossings and the middle of each
       side of the range. The clean-clone CI run of c9adcf6 gave 6.5%, 7.6%
       and 5.8% at typical, slow_cold and fast_hot, and the crossings record
       7.6% at slow_hot_low (the other crossings were not run).
   * - D2
     - In the extracted cell each compensation nfet (drain and source on one
       net) carried the whole source net's diffusion, about twice the net's
       junction. With the drawn values put back the cell advanced the phase by 0.68 mrad at
       typical with the capacitors and 0.57 mrad without, so the capacitors
       added phase advance instead of cancelling a lag.
     - moderate
     - The doubling comes from the extraction, and stands as a 'tool:' row in
       the open items. The cell bench also simulates the extracted cell with
       those devices' junction terms set to their drawn values. W=4 L=8
       tails and a W=40 L=2 input pair, whose Cgs gives a lag, leave the
       uncompensated cell lagging (0.33 to 1.32 mrad), and the capacitors
       (W=2 L=3) were sized on the true figure, which is 0.22 mrad at
       typical and smaller than the uncompensated figure at every corner
       (cell bench on the drawn cell, ``signoff run
       signoff/transconductor.toml``, 21:19 UTC). The source nets still
       carry about 19 fF each to vss.
     - The cell bench on the drawn cell at every corner prints the excess
       phase as extracted, with the drawn junctions, and without the
       capacitors, and ``make compensation`` compares the whole filter with
       and without them at slow_cold.
   * - D3
     - model_attenuation was judged at code 8, where a fast part's edge
       (120.9 kHz at fast_hot) puts 300 kHz in the transition band, so it
       read 33.8 dB with nothing wrong in the array.
     - moderate
     - The model bench runs the trim bench's search on the transistors and
       judges the model's attenuation at that code. model_agreement keeps
       code 8.
     - Row ``model_attenuation`` at every corner, and the fault
       ``bridge_crossed`` must still fail it.
   * - D4
     - test_ends_with_input_held printed a constant 1, so the row could fail
       only if the measurement raised.
     - minor
     - The bench prints the number of frames seen (rises of sdo_valid), and
       the row bounds that number.
     - Row ``test_ends_with_input_held`` (count_input bench, every corner),
       and ``tests/test_count.py`` on synthetic traces with zero, one and two
       frames.
   * - D5
     - Figures without their run, a stale device comment, two documents that
       disagreed with the netlist and the README, an opening to this table
       that credited the cases to people instead of saying what was done,
       and the start-up check tied to a typed idle
       current.
     - minor
     - Each was repaired. Every figure table in the crossings record and the
       datasheet names its run, and the start-up check asks for a running,
       steady supply current instead of a typed one.
     - ``tests/test_startup.py`` keeps a filter that never starts, which must
       fail.
   * - E1
     - Two locked rows that had been met (ripple_mismatch and
       cm_error_mismatch) and the bridge fault, caught before, were moved to
       the open items because mismatch sample 2 (trim at typical,
       common_mode at slow_cold) and the faulted filter at fast_hot lost
       their operating point.
     - serious
     - The operating point was mended in the circuit and in the benches
       (E2, E3), and the three entries were taken out of the open items. A
       row once met is never listed there again.
     - Rows ``ripple_mismatch`` and ``cm_error_mismatch`` and the fault
       ``bridge_crossed`` in every CI run.
   * - E2
     - Nodes held by leakage alone: the comparator's steer node and the kick
       source's stack midpoints, sink and reference while tm was low, and
       the island of source, drain and resistor nodes and the load cascode
       sources in each transconductor turned off by tm. Every bench put
       10 GOhm from every node to ground, which hid them. Between operating
       points with that shunt absent, at 1e12 and at 1e11, steer moved from
       1.095 to 1.075 and 1.032 V (slow_cold sample 2, tm low).
     - serious
     - Every node has a path through a conducting device or a closed switch
       in both tm states (design notes, "Nodes held only by leakage"), and
       the shunt is gone from the configuration and the benches.
     - Row ``leakage_node_shift`` (leakage bench at typical, tm low and
       high): no node moves by more than 1 mV when 1e12 Ohm is added from
       every node to ground. The cells before the fix gave 7.97 mV (steer)
       and 6.37 mV (an off cell's load cascode source), and the present
       ones 1.4 and 1.3 uV (leakage bench at typical).
   * - E3
     - An operating point from ngspice's transient fallback was used without
       a word. It is the end of a short transient, not a DC solution. The
       idle current from it was 72.62 uA at typical, against 72.08 uA at
       the true operating point.
     - moderate
     - The command benches check how each analysis found its operating
       point, and ngspice's transient is left out of its sequence (optran
       with a stop time of zero). Where Newton and gmin stepping miss, the
       bench ramps the supply up itself, loads the circuit again with the
       end state as a nodeset and lets Newton converge from it, and prints
       the method. A
       point found by neither fails the bench with its corner, sample, code
       and temperature. The ac and common_mode benches became command
       benches, and the idle bench ramps its supply up from 0 V.
     - Every command bench's log prints "operating point by ..." for each
       analysis, and signoff's note on the transient fallback no longer
       appears in the CI log.
   * - E4
     - The 'tool:' row on the extracted compensation devices had no row
       behind its stand-in, so a change that lost the compensation would
       have passed.
     - moderate
     - Row ``excess_phase_true`` holds the cell bench's excess phase with
       the drawn junctions to 1 mrad at every corner, and the bench prints
       the uncompensated figure beside it.
     - ``signoff run signoff/transconductor.toml`` at every corner.
   * - E5
     - test_ends_with_input_held had no upper bound, so two frames would
       have passed. Comments gave 3.47 kOhm for a 3.26 kOhm resistor unit,
       said L=4 halves the load units' gm/I, and said the kick source had
       no tm pin.
     - minor
     - The row is bounded to exactly one frame, and the comments give the
       simulated figures.
     - Row ``test_ends_with_input_held`` (count_input at every corner); read
       at the next review.
   * - P1
     - A node preset to vdd in power-down with tm high. The kick source pulls
       its cross pair's tail to vdd while tm is low, so n1n at vdd turned
       Xcross_p on into n1p and the filter drew 64.1 uA in power-down
       (power_down bench at typical, first cut).
     - serious
     - The preset sits on node 2, in the comparator, whose input devices
       have drain and tail pulled to vdd while off (design notes,
       "Node 1 preset to vdd turned the kick source on").
     - Row ``pd_current``, which takes the larger of the tm-low and tm-high
       currents in power-down at every corner.
   * - P2
     - A test started in power-down spends its kick on a filter that is
       off. With every node held at vss the circuit is symmetric, so leaving
       power-down with tm still high would give no ring at all.
     - moderate
     - pd overrides tm, and the controller ends a test started in
       power-down by its arming timeout with count 0. The first fix held
       node 2 a supply apart with tm high so the ring would start by
       itself, which F1 found far outside the kick's limit. Node 2 is now
       held at vss, so such a test ends as a clean reject.
     - The logic bench's power-down case at each corner (count 0, done
       held). Rows ``wake_ring`` and the logic bench's node 2 bound (F1).
   * - P3
     - The reference in power-down. A pin clamped to vss would leave the
       chip's 1 uA reference flowing from vdd, the whole power-down budget.
     - moderate
     - The bias generator opens the reference diode's switch and pulls iref
       to vdd, so a reference sourced from vdd has no voltage across it.
     - Row ``pd_current``. The bench's ideal 1 uA source from vdd sinks its
       current back into vdd, so the supply current counts only the filter.
   * - P4
     - An input at four times its nominal swing drives G_in out of its
       linear range. A CMFB loop whose sense pair leaves its range could
       hold its node at a rail after the overload ends.
     - moderate
     - None needed. The common mode moved by 7.1 mV at most during the
       overload and the output was back within 1% in 18.7 us at slow_cold
       (overload bench).
     - Row ``overload_recovery`` at every corner. The bench fails when any
       integrator node's common mode ends more than 10 mV from a run
       without the overload.
   * - F1
     - Leaving power-down with tm high started node 2 a whole supply apart
       (the comparator's preset): 1063, 879 and 1022 mV peak 20 to 40 us
       after pd fell at the three corners, against the kick source's limit
       near 140 mV. A test whose tm rose during power-down counted a
       saturated resonator in a frame that looked valid, and the model's
       preset at the kick's limit hid it.
     - serious
     - No preset. Node 2 is held at vss in power-down whatever tm is, by
       its CMFB amplifier on pd, and the comparator lost its preset
       devices. A test that overlaps power-down ends with count 0 or counts
       a ring that the kick source's limit holds. The model holds node 2 at
       zero in power-down.
     - Row ``wake_ring`` (node 2 peak in the 40 us after pd falls with tm
       high, at most 160 mV, every corner). The logic bench holds the
       model's node 2 within 0.16 V for 300 cycles after pd falls.
   * - F2
     - Nodes held only by leakage with pd high: with 1e12 Ohm added from
       every node to ground, 85 of 996 nodes moved by more than 1 mV, the
       bias generator's P unit and cascode midpoints by 598 mV at typical
       (leakage bench with pd high, both tm states). The cells' input
       cascode sources, the CMFB amplifiers' tails and islands and the kick
       source's sink sat between off devices too. leakage_node_shift solved
       pd low only.
     - serious
     - In power-down the generator holds vbp at vss and vbn at vdd, so each
       P unit holds its own drain and each N unit its stack, below or above
       a device that is off. Minimum switches hold the rest: the reference
       string's midpoints, the kick and comparator bias drains, each CMFB
       amplifier's P mirror diode and vcmfb diode drain, the midpoint of R
       and the input cascode sources of an off cell (at vdd), the kick
       source's sink (a transmission gate to outn) and each cell's load
       cascode sources (a transmission gate to the output). Design notes,
       section Power-down.
     - Row ``leakage_node_shift`` over four states (pd low and high, tm low
       and high) at typical.
   * - F3
     - The datasheet's tester constant, 77.5 kHz, predated the off cells'
       held sources: the count bench gave a ratio of 0.765 at typical code
       8, so a tester following the datasheet biased every trim by 1.3%, and
       no bench simulated the tester's decision.
     - serious
     - The tester bench decides the code as the datasheet's procedure does,
       with count transients through the controller at the codes either
       side of the constant (27 C, 1.8 V, each corner's process), and the
       constant in the datasheet comes from its run.
     - Row ``edge_tester_trimmed`` (at most 5%, every corner), with the AC
       edge's code printed beside it.
   * - F4
     - count_ratio at slow_cold rose from 0.19% to 1.55% when the off cells'
       input devices were held on, which put about 610 fF of triode gate on
       each side of nodes 1 and 2 in test mode only. The model left it out
       and rang 2% fast.
     - moderate
     - The off cell holds the midpoint of R and its input cascode sources at
       vdd, so its input devices are off in test mode (130 fF a side at
       slow_cold). Most of the 1.55% was the count's own quantisation (design
       notes, count_ratio of 1.55% at slow_cold). The model bench measures an
       off cell's input and output capacitance and the model adds them in
       test mode.
     - Row ``count_ratio`` at every corner. Model parameters c_in_off and
       c_out_off from the model bench's block run.
   * - F5
     - bias_generator_current had only a maximum, while its comment said that
       it caught a power-down switch left conducting, and the bias bench's
       reference replica took its gate from the pin, about 20 mV above the
       diode behind the reference switch.
     - moderate
     - A lower bound of 7 uA (a clamp left on the reference, vbp or vbc
       starves the generator) and a row on the generator's current with pd
       high. The replica takes its gate from the diode node.
     - Rows ``bias_generator_current`` (7 to 15 uA) and
       ``bias_generator_pd_current`` (at most 0.2 uA) in the generator's
       configuration at every corner.
