Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
Figures name the run that showed them.

Transconductor
--------------

Cell gain of 158.
   The cell's DC gain was the input device's own gm/gds, about 160 at these
   lengths and currents, and even L=4 reached only 280, against the 400 that
   test mode needs. We added an nfet cascode (W=10 L=0.5) on each input
   device, biased by a pfet follower on the midpoint of R. The cell bench now
   gives a DC gain of about 6700 at typical.

Gm of 5.55 uS at 126 kOhm.
   Body effect makes the sources follow the gates by only 1/(1 + gmb/gm), so
   the resistor counts about 1.2 times, and 2/gm adds on top. R at code 8 was
   cut to about 100 kOhm, which gives 6.60 uS at typical.

Compensation that only added lead.
   On the plain pair the capacitor across R had no lag to cancel. The lag of
   the cascoded cell sits at the cascode sources, and two anti-parallel nfet
   capacitors (W=4 L=0.5) cancel it at typical (0.37 mrad without them,
   -0.04 mrad with them, cell bench at typical).

Input device margin of 31 mV at fast_hot.
   The first follower (W=10 L=1) put the cascode gate too low. A W=5 L=2
   follower splits the spare headroom between input device and cascode.

Trim range too low at fast_hot.
   With nine fixed resistor units the ff corner at 27 C needed code 15. Six
   fixed units leave codes on both sides of the typical and fast corners.

An instance with m=0.
   ngspice stops on m=0 on a kit device, so the cell bench's uncompensated
   copy first shrank its compensation devices with alter m=1e-9. That named
   devices of the schematic, which the extracted cell renumbers. The bench
   now builds the uncompensated copy from the netlist itself, without the
   nfets across R.

Excess phase of the drawn cell.
   The extracted cell led by 1.43 mrad at typical and 1.95 mrad at
   slow_cold with the W=4 capacitors, and by 0.60 and 0.94 mrad without
   them. The source nets carry about 15 fF more to vss than the schematic's
   estimate, which adds lead like the capacitors do. They were cut to W=1
   (-1.06 and -1.52 mrad, signoff run of the drawn cell's configuration).

The extracted input device listed drain first.
   Magic lists one of the two input fingers drain first, so the bench's
   search for the source nets by the third terminal missed the capacitors.
   It now takes both diffusion nets of every input finger.

Edge drift of -7.0% with the trim code held.
   At slow_cold the trimmed part (code 4) fell from 101.3 kHz at 27 C and
   1.8 V to 94.2 kHz at 1.62 V and 70 C (trim bench at slow_cold). A cell
   alone at the ss process and code 4 showed -1.9% of Gm from 1.8 to 1.62 V
   and -5.1% from 27 to 70 C. The trim switches carried most of the supply
   term: each was sized for a tenth of its segment, and its Ron follows the
   gate drive (vdd less the source voltage) and the mobility. Switches three
   times wider at L=0.15 brought the supply term to -0.5% and the
   temperature term to -4.1%, and more current in the pair (below) took
   another 0.2%. Eight fixed units of l=5.8 in place of six of l=6.26 keep
   Gm at code 8 and the trim's span. The worst held edge of a part trimmed
   half a step off is now 7.6% at slow_cold (trim bench, schematic cell).

HD3 of -47.8 dBc at slow_cold.
   The degenerated pair in weak inversion has HD3 close to
   (n Vt / 6 v) (Gm v / I)^3 for a peak input v, so at a fixed Gm it falls as
   the cube of the side current. G_in at code 4 and slow_cold, with 0.2 V
   peak and 3 uA, gave about -49 dBc on its own. Five units a side (3.75 uA)
   gave -53.7 dBc (linearity bench at slow_cold, schematic cell) for 8 uA
   more supply current, partly paid back by six vbn branches in place of
   nine.

Noise of 134 uV at fast_hot.
   The device list of the noise bench put the split tails at about 60% of
   the output noise, about half of it thermal and half flicker. The tails'
   thermal noise goes with their gm, so they moved to W/L = 0.5, and their
   flicker noise falls as I/L^2, so they moved to L=8. The P units went from
   L=2 to L=4 for the same reasons, and the input pair from W=20 L=1 to
   W=40 L=2. The noise at fast_hot came to 113 uV (noise bench, schematic
   cell).

Tails 36% strong against their diode.
   Tail units of W=8 L=8 on a W=4 L=4 diode drew 1.02 uA each instead of
   0.75 uA, since the two lengths fall in different bins of the kit's
   model, and the CMFB loops could not absorb it. Every N unit on vbn (the
   cells' tails, the bias generator's diodes, the CMFB amplifiers' tails
   and sinks) now has one geometry, and the CMFB units share theirs with
   the CMFB amplifier's diode.

A phase advance of 1.2 mrad from long tails.
   With W=6 L=12 tails the schematic cell advanced the phase at 100 kHz by
   1.25 mrad without its compensation capacitors (cell bench at typical).
   Only 0.3 mrad of that was the tails' drain junction. The rest is the
   tails' large gate area on the source nets, with their gates held at AC
   ground and their Vds only about twice Vdsat. W=4 L=8 tails and a W=40
   L=2 input pair, whose Cgs gives a lag, turned it into a lag of
   1.4 mrad, which the compensation capacitors can cancel.

CMFB margin of 34 degrees.
   With W=6 L=12 CMFB units and diode, vcmfb carried about four times the
   gate capacitance, and the diode pole fell onto the loops' crossover
   (cmfb bench at fast_hot). W=3 L=6 for the CMFB units and their diode
   restored 65 to 68 degrees.

Bias generator and CMFB amplifier
---------------------------------

Tails starved at fast_hot with a resistor-drop vcm.
   A resistor drop on the reference current falls about 20% from slow_cold
   to fast_hot. vcm is now the Vgs of a long nfet (W=0.6 L=12) in strong
   inversion, which stays 0.30 to 0.32 V above the input device's Vgs.

Common-mode error of 80 mV.
   The first degeneration resistor was about four times too long (820 kOhm
   per side). It was recomputed.

Common-mode error of 42 mV.
   The vbn and vcmfb diodes sat at 0.6 V of Vds while the tails sat at 0.3 V,
   so channel-length modulation left the tails 2% short. Each diode now has
   a quarter-size input-device replica above it, which holds its drain near
   0.3 V.

Systematic error of 8 mV at fast_hot.
   The pair and mirror drains sit about 1 V apart, and 2 um devices showed
   it. Both are now 4 um long.

A -238 mV error from scaled devices.
   Wider and longer copies of the units (W8 L8, W10 L8) and series composites
   did not scale as expected, because the kit's bins and body effect differ.
   Only parallel copies of the real units are used.

Common-mode spread of 62 mV (one sigma).
   One P unit and one N unit in the bias generator set the tail-to-load ratio
   of every cell. Three vbn branches and lower DDA degeneration brought the
   spread to 25 mV in a 16-sample run of a one-node testbench at typical.

Common-mode error of 60 mV under mismatch at slow_cold.
   Eight samples of the whole filter still put the worst node 54 to 60 mV
   from vcm at the three corners, and a 0.2 uA common-mode step moved node
   2 by up to 69 mV. Splitting the mismatch by device group showed the vbn
   branches (24 mV one sigma) and the CMFB amplifier's standing mirror (9 to
   14 mV) as the largest terms, with the loops holding each node through the
   pairs' small transconductance. Nine vbn branches, pairs at twice the
   current with half the degeneration, and a degenerated mirror brought the
   worst node to 20 to 22 mV (common_mode bench, 8 samples, every corner)
   at a cost of about 8 uA.

Degeneration resistors shorted to the mirror's resistors in the drawn amplifier.
   The first layout script put the degeneration links on the same top tracks
   as the long links of the 150k resistors, which span the whole resistor
   row, and LVS found two nets with six resistor ends each. The degeneration
   links now have two tracks of their own (signoff extract, LVS match).

MIM top plate left open in the drawn bias generator.
   The via3 from the vcm riser to the capacitor's metal4 was painted 0.2 um
   square, which Magic does not take as a contact, so the top plate stood
   alone in LVS. Magic's via3 is the cut with its border, 0.32 um square.

Test mode
---------

Comparator offset sigma of 2.3 mV.
   The pfet mirror loads were small. W=8 L=4 brought it to 1.8 mV.

Comparator delay of 300 to 520 ns.
   A large gain-stage gate loaded the first stage. W=4 L=2 brought the delay
   to 69 to 185 ns.

Comparator leakage of 21 nA with tm low at fast_hot.
   A minimum-length output pfet leaked. L=0.5 brought it to 38 pA.

Kick of 0.465 uA.
   A two-thirds mirror ratio fell short. The sink is W=2.87 instead of 2.67.

Unknown outputs flagged on every cycle.
   Icarus 13 returns 1 for $isunknown of a concatenation. The testbench uses
   a reduction XOR instead.

Bridges with a threshold band.
   With in_low and in_high apart, the bridge outputs X during each edge and
   Icarus clocks every flip-flop twice. The kick lasted 2 us and the frame
   was garbled. Every bridge into the RTL has in_low equal to in_high.

Tester's constant from before the off cells were held.
   The datasheet told a tester to compare the ring with 77.5 kHz (ratio
   0.775), a figure of the cells whose off-state nodes floated. With the off
   cells' input devices held on, the ring runs at 0.765 to 0.770 of the edge
   at the codes either side of 100 kHz, so the procedure as written aimed
   every trim about 1.3% high. The tester bench at typical with 77.5 kHz
   (``signoff sim signoff/jullowpass.toml tester --corner typical -j 1``,
   2026-12-23, 20:51 to 20:56 UTC) counted codes 7 and 8 at ratios 0.7661 and
   0.7654. It still kept code 8, which lay 1.6% below the constant against
   3.5% above for code 7. Where 100 kHz lies near the middle of a step,
   though, the old constant keeps the code above 100 kHz when the one below is
   nearer, which costs up to 1.3% of edge error. The constant became 76.5 kHz,
   and the tester bench kept the AC edge's code at all three corners with it.

   Once the off cells held their input devices off (Power-down, "Off cells'
   input devices on in test mode") the ring rose by about 2% again. At 76.5
   kHz the tester bench at typical (22:25 to 22:33 UTC) read code 8 at 0.7788
   of its edge, above the constant, and counted code 9 as well. The constant
   is now 77.9 kHz (ratio 0.779), and the tester bench at typical (22:41 to
   22:45 UTC) counted codes 7 and 8 at 0.7797 and 0.7788 and kept code 8
   (0.36%), the AC edge's code, with two transients.

count_ratio of 1.55% at slow_cold.
   count_ratio rose from 0.19% to 1.55% at slow_cold when the off cells' input
   devices were held on. The row compares whole counts over the edge, and a
   count steps by 1.3% at typical (78) and 1.5% at slow_cold (65). The count
   bench at slow_cold (``signoff sim signoff/jullowpass.toml count --corner
   slow_cold -j 1``, 2026-12-23, 21:13 to 21:16 UTC) gave 65 changes and 62.99
   kHz from count and span over an edge of 81.76 kHz, against 78, 76.24 kHz
   and 99.63 kHz for its typical reference. The count ratio deviates by 1.55%,
   but the ring from count and span, which the tester uses, by 0.68%. On the
   earlier cells (test mode notes, In the whole filter) the two were -0.19%
   and +0.33%. At fast_hot (count bench, 21:39 to 21:42 UTC) they are 0.49%
   and -0.45%, with a count of 96 and 92.96 kHz over 122.03 kHz.

   The held-on inputs themselves shift both corners alike. The model without
   and with the off cells' capacitance gives rings 2.04% lower at typical and
   1.93% lower at slow_cold at code 8 (model notes, Test mode), which moves
   the slow_cold ratio against typical by 0.1%. The rise of count_ratio comes
   from the counts. Between the two runs typical lost two counts (80 to 78,
   -2.5%) for a ring 1.6% lower, and slow_cold one (66 to 65, -1.5%) for a
   ring 1.9% lower. The quantisation added 1.4% to the deviation, and the
   edges another 0.7% (slow_cold's at 1.62 V and 0 C fell by 1.0% between the
   two runs, typical's by 0.3%), while the rings alone took 0.4% off. No fix
   is needed for the row, which is met with room. The tester bench judges the
   trim on count and span.

Controller flow and benches
---------------------------

13 Magic DRC errors in the routed controller.
   The first flow run was clean in the router and in check_antennas, but
   the PDK's full Magic deck found 13 licon.8a errors (poly overlap of a
   poly contact) in the final GDS. Each sat inside a
   sky130_fd_sc_hd__clkdlybuf4s15_1 or sky130_fd_sc_hd__a2111oi_0, and
   both cells show the same errors when checked alone. The flow config now
   lists them as cells not to use, and the next run gave 0 (flow/run.sh).

The router's violation count was not read.
   The detailed router ends its count with a period ("Number of violations
   = 0."), which the first version of flow/run.sh did not match, so it
   stopped with no count. It now takes the digits after the equals sign.

No unpacked array parameters in Icarus.
   Icarus 13 rejects a localparam array, so the model bench keeps its trim
   codes in a variable.

Real-number model
-----------------

Names that Icarus reserves.
   An array named table and a function named cell gave syntax errors, since
   both are Verilog keywords (user primitives and configurations). They were
   renamed.

Functions with outputs.
   Icarus 13 accepts only inputs on a function, so the derivative of the
   three nodes, which returns three values, is a task.

A driver that hung.
   A first testbench had no time unit of its own and took Icarus's default
   of 1 s, so a delay of 25 meant 25 s of 10 ns steps. Every model file now
   declares timeunit 1ns.

Agreement with the transistors.
   The model's edge came out 0.43% to 0.49% above the transistors' at the
   three corners on the first run (make model-params), so no attempt on
   excess phase, output conductance or parasitics was needed. The remaining
   difference is the input capacitance of the CMFB amplifiers, the comparator
   and the kick source, which the model leaves out.

Test-mode ring 2.3% fast in the model.
   The model took an on cell's capacitance for the four cells that test mode
   turns off. With their input devices held on, an off cell's input is 620 fF
   per side against 175 fF on, and its output 65 fF against 19 fF (model
   bench's block run at typical), so nodes 1 and 2 carry 269 and 246 fF more
   in test mode. The model's ratio of ring to edge at code 8 was 0.7828 at
   typical and 0.7841 at slow_cold, against 0.7652 and 0.7704 on transistors
   (count bench at slow_cold with its typical reference, 2026-12-23, 21:13 to
   21:16 UTC). The model bench now measures an off cell's input and output
   capacitance (c_in_off, c_out_off) and the model puts them on the three
   nodes in test mode only. It gives 0.7669 and 0.7690 (model test-mode runs
   on the parameters of ``make model-params``, 2026-12-23, 21:20 to 21:31
   UTC), and model_agreement, a normal-mode row, stays at 0.252% at typical.

Benches
-------

Operating point lost in the trim search.
   With the drawn cell the trim search stopped on a failed operating point
   (NaN after gmin and source stepping, then the transient operating point
   failing on a too small step), at code 13 at typical and code 7 at
   fast_hot, and ngspice then failed every later code. Two operating points
   of the same circuit at code 7 differed by 155 mV on node 2 and 60 mV on
   node 1, and the nodes that moved most were the comparator's tail and
   mirror and the kick source's tails, which float while tm is low. With
   the comparator left out of the netlist every code converged at fast_hot.
   The comparator then pulled its tail and mirror nodes to vdd while tm is
   low, as it already did its two gain-stage nodes, and the kick source got
   a tm pin and pull-ups on its tails. For a while the benches also kept
   10 GOhm from every node to ground (rshunt) and a 200 us transient
   operating point. Both are gone, and the nodes that were still held only
   by leakage are the next entry.

Nodes held only by leakage.
   Sample 2 of the common_mode deck at slow_cold converged by gmin stepping
   with rshunt absent, at 1e12 and at 1e11 Ohm, and only the comparator's
   steer node moved by more than 10 mV between the three (1.0953, 1.0752
   and 1.0322 V). While tm is low both of its switches and its current
   source are off, and Xsteer_low only holds it a threshold below stage1
   in weak inversion. The kick source's stack midpoints (cross_tail1 to 3,
   damping_tail1, supply_sink1) and its sink and reference nodes sat
   between devices that are all off, and moved 0.5 to 5 mV. In test mode
   each of the four off transconductors left an island between off tails,
   off input cascodes and the input devices (drain_p and drain_n, source_p
   and source_n, the resistor string and middle), which sat anywhere from
   -0.27 to 1.62 V depending on the shunt, and its load cascode sources sat
   between off P units and load cascodes in weak inversion.

   The comparator now pulls steer to vdd on tm like its other nodes. The
   kick source's stacks became single devices, W=3.25 L=16 for the cross
   tail and W=3.35 L=8 for the damping tail and the supply sink. At W=4
   they drew 28% and 24% more than the stacks, since the kit's bins
   differ, and the narrower ones keep the stacks' currents within 1.5% at
   every corner (scratch operating points at 0.4 V of drain). Its reference
   drain is pulled to vdd on tm, and its sink drain is tied to outn across
   the sink switch, so that kick high with tm low has no path into node 1.
   With en low the transconductor clamps middle to vss, which holds the
   resistor string and the sources, and the input devices, then on, hold
   the input cascode sources. A minimum pfet on en across each load cascode
   ties its source to the output. The bias generator needed nothing, since
   the P units and cascodes above its open switches stay on and pull their
   drains to vdd.

   The leakage bench (bench/leakage.py) solves the whole filter with tm low
   and with tm high, started from the integrator nodes at vcm, adds 1e12
   Ohm from every node to ground and solves again. On the cells before the
   fix, at typical, the largest moves were 7.97 mV with tm low (steer, at
   1.362 V, then cross_tail1 at 2.94 mV) and 6.37 mV with tm high (the
   load cascode sources of the off cells, at 1.110 V). A scratch copy with
   only the transconductor mended still gave 7.97 mV on steer. After the fix they are 1.4 uV and 1.3 uV
   at typical, and 0.9 and 1.4 uV at slow_cold and 2.0 and 1.2 uV at
   fast_hot (leakage bench). Leakage is stronger at 27 C than at 0 C, so
   steer moved less here than the 20 mV of the slow_cold sample, and
   leakage_node_shift holds 1 mV rather than 10 mV. A first version of the
   bench solved the shunted circuit from a cold start, and at slow_cold
   the comparator came out with its output high instead of low. With the
   integrator nodes balanced its input sits inside the hysteresis, where
   both are DC solutions, so each shunted solution now starts from its
   unshunted one. The on-state figures
   stayed put: gm at code 8 6.689, 6.193 and 7.240 uS at the three
   corners before and after, the true excess phase within 0.0005 mrad
   (signoff run of the drawn cell's configuration and the cell bench on
   the previous drawing), and at typical noise 97.212 against 97.214 uV,
   HD3 -58.218 dBc both times, and idle current 72.086 against 72.081 uA
   (noise, linearity and idle benches). The comparator's hysteresis at
   fast_hot fell from 11.76 to 11.67 mV, and the kick source's conductance
   there from -0.249 to -0.238 uS (comparator and kick benches). The count
   bench at typical gives count 79 and 142.3 mV on node 2 at the window's
   end. The ring runs about 1.5% lower than before, because the off cells'
   input devices are now held on (test mode notes, In the whole filter).

Time reversal in the co-simulation.
   With the present cells the count bench at typical stopped at 577.5 us
   with "time reversal ... in Icarus Shim VPI": ngspice rejected a time
   step after the controller had taken an event, and Icarus cannot go back.
   Holding the largest step to 20 ns (it was 100 ns) let the run finish,
   with a count of 79 and a ring of 146 mV at the window's end (count
   bench at typical, schematic cell), for about 15% more run time.

   The smaller step only made it rarer. With the drawn cell, the typical
   reference of ``signoff sim signoff/jullowpass.toml count --corner
   slow_cold`` (2026-12-23, 02:46 UTC) stopped at 571.5 us at 20 ns and
   again at 13 ns, as the frame began. ngspice's d_cosim runs Icarus over
   each step that ngspice has accepted. When the controller changes an
   output more than d_cosim's delay (1 ns by default) before the end of that
   step, d_cosim sets a breakpoint just after the change and ngspice redoes
   the step up to it. If the shorter step then fails to converge or is
   rejected on truncation error, ngspice falls back behind the time that
   Icarus has reached. The bench now sets the delay to its largest step of
   100 ns, so every output goes out directly and no step is ever redone.
   The clock is a digital source, because the analog clock's edges forced
   short steps twice a cycle, and ``set xtrtol=7`` undoes ngspice's cut of
   trtol to 1 in decks with XSPICE devices. The same command at 03:37 UTC
   gave the same count, span, kick and frame as the 20 ns transients at
   slow_cold and in the typical reference, with the ring amplitudes within
   0.04 mV, and each transient took about a quarter of the time.

Count transients at the configuration's reltol.
   The count bench's co-simulated transient at typical took about 300 s,
   10177 points for 610 us. At ngspice's default reltol of 1e-3 in place of
   the configuration's 1e-4, with steps of up to 200 ns, it took 104 s over
   3450 points and gave the same count (79), span (510), kick and frame,
   with node 2 at 142.3 mV at the window's end both times (count bench at
   typical). The bench's transients now run so; every other bench keeps
   1e-4.

Tone gain 6 dB low.
   The ac bench divided the output swing by 0.8 V instead of the 0.4 Vpp
   input. Fixed before the first whole run.

Negative loop gain on node 2.
   The CMFB bench read T of about -300 at DC on node 2. The three
   common-mode loops couple through the cells' input common mode. G_s and
   G_l take their inputs from their own node, which lowers the loop gain of
   nodes 1 and 3 to 32 and 21, and node 2's common mode with its own loop
   opened is then unstable on its own. The margin is taken as 180 degrees
   less the wrapped phase at the unity crossing, and the bench also steps the
   common-mode current of each node with every loop closed (6.4% overshoot at
   most, cmfb bench at typical).

No cold-start operating point for the whole filter.
   Newton, gmin stepping and source stepping all fail on the whole filter
   at typical with no mismatch and no shunt, with every tm-low node given a
   path, and ngspice then takes the end of a 10 us transient, which is not a
   DC solution. The extracted cell in place of G_12 or G_32 alone is enough
   to make it fail, while the schematic cell in all seven places converges
   by gmin stepping. Merging the extracted cell's trim-switch fingers back
   into single devices also makes it converge, so this is the homotopy's
   path and not a second state: Newton converges at once from a nearby
   state, and a DC sweep of the supply from 0 to 1.8 V in 10 mV steps
   converges at every point with no fold (runs on the slow_cold sample 2
   and typical common_mode decks). The command benches now check how every
   analysis found its operating point (bench/common.py). A freshly loaded
   filter, and any point where ngspice falls back on its transient, gets a
   supply ramp from 0 V in a 100 us transient of the bench's own; the
   circuit is then loaded again with that end state as a nodeset and
   Newton converges from it. Each operating point is
   printed with its method, and one that neither finds fails the bench
   with its corner, sample, code and temperature. Reloading keeps the
   mismatch draw: the two operating points of typical sample 1 agree to
   12 uV on every node. The ac and common_mode benches became command
   benches for this, and the idle bench ramps its supply up from 0 V. The
   idle current from a true DC solution is 72.08 uA at typical, where the
   transient fallback had given 72.62 uA.

ngspice's transient fallback grinding on.
   In the first CI run with the checked operating points, typical sample 8
   of the trim bench passed its 30-minute limit with no output. Alone, its
   first operating point failed dynamic and true gmin stepping in 12 s and
   then stayed in ngspice's transient operating point, which starts from
   the full supply, for minutes, with a final time of 10 ns and of 50 fs
   alike. A cold start then went straight to the supply ramp, which gave
   that sample's operating point by Newton 21 s after loading.

   The transient still ran wherever Newton and gmin stepping missed a point
   later in a run. In the trim bench at typical, the step from 1.8 V and
   27 C to 1.62 V and 0 C made Newton give NaN on every node, and the
   transient from that state ran for 128 s before it failed with "timestep
   too small"; nine of the eleven trim runs of a CI run met such a point.
   ``optran 1 1 0 0 0 0`` (a stop time of zero) leaves ngspice's transient
   out: the same point then fails in 1.1 s, and the bench's own ramp finds
   it by Newton. With a miss this cheap, every analysis, a cold start too,
   tries Newton and gmin stepping before the ramp. The nominal part's first
   point then comes by gmin stepping in 1 to 2 s at typical, slow_cold and
   fast_hot, within 5 uV of the ramp's solution on every node, while
   slow_cold sample 2 and fast_hot sample 5 of the common_mode bench still
   needed the ramp (runs of the benches' own code on those decks). The
   trim bench at typical took 90 s in place of 206 s, with the same figures.

Bias bench replicas of an earlier cell.
   The bias bench's tail and load replicas kept the sizes of an earlier
   transconductor (W=4 L=4 tails, four W=5 L=2 loads) after the cell moved
   to W=4 L=8 tails and five W=5 L=4 loads, so it read a load unit at
   1.60 uA against a tail unit at 1.30 uA, which the cell never had. With
   the present sizes it reads 0.756 and 0.761 uA (bias bench at typical,
   every block drawn).

Reset parsing the models again.
   Each alterparam needs a reset, which parses the kit's models again:
   about 7 s, against 1.4 s for an operating point and 2 s for a 201-point
   AC sweep. A trim search at typical took 4.7 core-minutes, most of it in
   25 resets. Code, supply and temperature now go straight to the sources
   (alter) and the temperature option, which gave the same edge and vcm to
   the last digit, and a trim run at typical takes 2.4 minutes.

Power-down
----------

Node 1 preset to vdd turned the kick source on.
   The first cut held node 1 apart in power-down with tm high (n1p at vss,
   n1n at vdd), to start the ring on wake-up. With tm low the kick source
   pulls its cross pair's tail to vdd, and n1n at vdd turned Xcross_p on
   from that tail into n1p, so the filter drew 64.1 uA in power-down at
   typical (power_down bench). Node 2 carries no such pair, and the
   comparator's input devices have their drain and tail pulled to vdd, so
   n2n at vdd cannot turn them on. The preset moved to node 2, in the
   comparator, and the current fell to 2.7 nA.

A supply current that never settled.
   With every block drawn, the power-down bench at slow_cold failed its
   end-state check (supply current still moving in the last 50 us) in the
   first CI run. The current alternated between 67.84 and 73.72 uA from one
   0.1 us step to the next, with the nodes moving by 30 uV, long after the
   pd edge: trapezoidal integration's undamped point-to-point ring, not the
   circuit. The deck now uses Gear integration, which gave 13.6 us and a
   still supply current at slow_cold.

Cold-start operating points lost with the power-down switches.
   After the power-down switches went in, Newton and gmin stepping no
   longer found the whole filter's first operating point from a cold start
   at most corners and samples, so most command benches paid the failed
   attempt, the supply ramp and a second load of the circuit (about 40 s
   each, against 1 to 2 s before). In an operating-point deck at typical
   and code 0 with the blocks as schematics, taking out the bias
   generator's three nfet clamps (reference, vbn and vcm) together brought
   gmin stepping back, no single one of them did, and a nodeset of the
   main nodes did not help on the drawn blocks. Every point is still a checked DC solution, found by
   Newton from the ramp's end, so only the run time suffers. With the
   blocks drawn it took CI from 94 to 151 core-minutes. The ramp now stops
   at 50 us in place of 100 us, since every node has settled within 25 us
   of the supply (startup and power_down benches), which gave the same ac
   and common_mode figures at slow_cold and fast_hot, but the next CI run
   still took 152.7 core-minutes. The cold-start convergence itself is
   still to mend.

A preset ring that the kick source could not hold.
   The comparator held node 2 a whole supply apart in power-down with tm
   high, so that the resonator would start by itself when pd fell. It did,
   but from far outside the kick source's limit: node 2 rang at 1063, 879
   and 1022 mV peak 20 to 40 us after pd fell (power_down bench at the
   three corners in the CI run of b65bdb0), against about 140 mV in a
   normal test, so a test whose tm rose during power-down counted a
   saturated, slewing resonator in a frame that looked valid. The model
   preset node 2 only to the kick's limit and so hid it. The preset and
   its four devices are gone, node 2's CMFB amplifier holds its outputs on
   pd like the other two, and the model holds node 2 at zero in power-down.
   Node 2 then peaks at 0.18 mV at typical and 0.21 mV at slow_cold in the
   40 us after pd falls with tm high (power_down bench at those corners),
   and the row wake_ring holds it at 160 mV.

The power-down clamps were not what lost the cold starts.
   An operating-point deck of the whole filter with the blocks as drawn
   (extractions of the leakage bench, code 0 and 8 at each corner, Newton
   and gmin stepping only) missed its cold start at typical code 0,
   slow_cold codes 0 and 8 and fast_hot code 0, and found it by gmin
   stepping in the other two. With the generator's three nfet clamps
   (reference, vbn, vcm) taken out of the drawn generator, typical came
   back at both codes but slow_cold and fast_hot code 0 still missed. At
   typical code 0 the clamps with their gates tied to vss missed as well,
   and so did the deck without them but with one more off minimum nfet on
   vbp. The clamps carry 6.5e-15 A on the way (rshunt of 25 kOhm), so
   they only tip a path that is marginal anyway. With the blocks as
   schematics all six points converge by gmin stepping, and at slow_cold
   code 8 the drawn blocks with the transconductor alone as its schematic
   converge, while each of the other five blocks as its schematic does
   not. This is the extracted cell in G_12 or G_32 that the entry above
   names.

   We followed the path step by step: rshunt from 100 Ohm upwards in steps of
   a tenth of a decade, each point solved by Newton from the one before
   (typical, code 0, drawn blocks). Up to about 1 MOhm every node rises
   together while the bias lines lag behind, and vbp stays low, so loads
   and tails are both strong. Near 1 MOhm the integrator nodes start to
   fall as vbn comes up, and whichever node falls first starves the cells
   that read it (sources at 0.075 V), whose outputs then rise: node 2
   low with nodes 1 and 3 high, or the other way round. Without the
   clamps the path took node 2 high (1.64 V, nodes 1 and 3 at 0.79 and
   0.84 V) and reached the solution at 1 GOhm. With them it took node 2
   low (0.59 V against 1.50 and 1.56 V), and that branch ends at
   16 MOhm, where Newton and gmin stepping from the last point both fail.
   So the homotopy meets a common-mode latch between node 2 and nodes 1
   and 3 while the CMFB amplifiers are still weak (vcmfb below 0.25 V),
   and which way it goes depends on differences as small as one off
   device. The latch does not exist in the finished circuit (the supply
   sweep of the entry above has no fold). It is not mended here, and the
   benches keep the supply ramp. With the power-down changes below, the
   same deck on the new extractions misses at typical code 0 and
   slow_cold codes 0 and 8 and converges by gmin stepping at typical
   code 8 and fast_hot codes 0 and 8, while the leakage bench's first
   point and the ac bench's at typical code 8 needed the ramp.

Islands in power-down.
   With pd high and tm low or high, 85 of 997 nodes moved by more than
   1 mV under the leakage bench's 1e12 Ohm shunts (typical, drawn blocks,
   both tm states alike): the generator's ten P unit drains (598.5 mV,
   from 1.8 V), vbk_drain and vbq_drain (398 mV), the P mirror's diode of
   each CMFB amplifier (38.7 mV, at 1.35 V), and the CMFB tails, pair
   sources, resistor taps and stack midpoints (1.1 to 2.8 mV, near vss).
   Other islands rest at vss, where a shunt to ground cannot move them:
   the generator's vbn branch midpoints and the cells' input cascode
   sources, whose input devices and cascodes are both off once the nodes
   sit at vss. The generator now holds vbp at vss and vbn at vdd in
   power-down, in place of vdd and vss. Each P unit is then fully on and
   holds its drain at vdd, behind a cascode that is off with no voltage
   across it, and every N unit of the generator and of the CMFB
   amplifiers is on and ties its stack, tail and branch node to vss while
   the device above it stays off. The cells take neither line with en
   low. A minimum pfet on pd_n holds vbk_drain and vbq_drain at vdd, and
   each CMFB amplifier has its own pd inverter and a minimum pfet that
   holds pref at vdd. The cells hold the midpoint of R and both input
   cascode sources at vdd (next entry). The leakage bench then gives
   5.68 mV with pd high, on the kick source's sink, which its off-state
   pfet to outn cannot pull below a threshold once node 1 sits at vss,
   and 0.84 mV on the cells' load cascode sources, for the same reason
   at their bypass pfets (leakage bench at typical). Minimum nfets on pd
   hold the reference string's two midpoints and the vcmfb diode's drain,
   which rested between off devices at vss. The power_down bench gives 4.7 nA in power-down
   and 11.4 us of wake-up at typical and 0.29 uA and 10.2 us at fast_hot,
   against 2.7 nA, 13.4 us, 0.19 uA and 13.0 us in the CI run of 82711d9,
   and wake_ring 0.42 and 0.57 mV. The bias generator's own share at
   fast_hot rose from 21 to 80 nA (bias bench). The vbp and vcm cascodes
   and the six vbn replicas now stand off across the whole supply, but
   the current was not broken down by device.

Off cells' input devices on in test mode.
   With en low the cell held the midpoint of R at vss, and in test mode
   the four off cells' input devices, with their gates at the node
   voltage, were on in triode and put 610 fF of gate on each side of
   nodes 1 and 2 at slow_cold, which lowered the ring by about 2% at
   typical and slow_cold alike (entry "count_ratio of 1.55% at
   slow_cold"). We chose to hold the midpoint and both input cascode sources
   at vdd with minimum pfets on en instead of adding nfet clamps on the
   cascode sources at vss. The input devices are then off in test mode
   and in power-down alike. In scratch runs on the schematic cell at the
   power-down levels the pfets add 0.18 nA per cell to the supply at
   fast_hot (20.86 to 21.04 nA, most of it the cell's five inverters),
   about 1.3 nA for the seven cells against the 1 uA of pd_current, and
   0.07 nA per cell at typical. The input capacitance of an off cell at
   0.93 V fell from 610 to 130 fF per side at slow_cold (AC at 100 kHz),
   while nfet clamps at vss left it at 611 fF. The ring then rose by about
   2%, and the tester's constant and the model's off-cell capacitance
   followed (next entry but one, and ``make model-params``, which now gives
   c_in_off of 138 fF at typical). count_ratio at slow_cold came back from
   1.55% to 0.54% (``signoff sim signoff/jullowpass.toml count --corner
   slow_cold -j 1``, 2026-12-23, 22:46 to 22:49 UTC).

Bias bench replica on the pin.
   The bias bench's reference replica took its gate from iref, which sits
   behind the reference switch, about 20 mV above the diode node. It now
   follows the diode node and reads 0.760 uA at typical, and the bench
   also reads the generator's supply current with pd high (0.27 nA at
   typical before the changes above). bias_generator_current has a lower
   bound of 7 uA, for a clamp on the reference, vbp or vbc left on, and
   bias_generator_pd_current holds the power-down current to 0.2 uA.

The kick source's sink drain held by leakage in power-down.
   In power-down the kick source sees tm low, and node 1 sits at vss.
   The sink drain's only tie was then the pfet on tm to outn, which stops
   a threshold above outn, while the sink device (vbk at vss) and the sink
   switch are off, so the leakage bench gave 5.68 mV on it with pd high
   (entry "Islands in power-down"). A minimum nfet on tm's inverse now
   sits beside that pfet as a transmission gate, driven by a minimum
   inverter inside the cell. With kick high and tm low the sink drain is
   still joined only to outn, so there is no path into node 1. The
   leakage bench at typical now gives 0.0025 mV with tm low, 0.0047 mV
   with tm high and 0.834 mV with pd high in either tm state, the last on
   the cells' load cascode sources, and the sink drain is no longer among
   the five largest moves. The power_down bench at typical gives 4.73 nA
   in power-down, 11.4 us of wake-up and a wake ring of 0.49 mV, against
   4.7 nA, 11.4 us and 0.42 mV in the entry above. The redrawn cell is
   2.4 um taller and passes its own sign-off run (no DRC errors, LVS
   match, limit amplitude 123.0, 123.7 and 120.1 mV at the three
   corners). The leakage bench at the other corners gives 0.247 mV with
   pd high at fast_hot, and 1.52 mV at slow_cold, which misses the 1 mV
   row. At slow_cold the 14 nodes over 1 mV are all the cells' load
   cascode sources (0.416 V without the shunts), and the sink drain is
   not among them. The power_down bench was run at typical only.

The cells' load cascode sources held by leakage in power-down.
   With en low the P units and the load cascode are off, and each load
   cascode source was tied to its output only by a minimum pfet on en.
   In power-down the outputs sit at vss, where that pfet cannot pull the
   source below a threshold, so the node rested near 0.42 V in weak
   inversion and moved 0.834 mV at typical and 1.52 mV at slow_cold under
   the leakage bench's shunts (entry above). A minimum nfet on en_n now
   sits beside each bypass pfet as a transmission gate. The leakage bench
   then gives, with tm low, tm high, pd high and tm low, and pd high and
   tm high, 0.0019, 0.0050, 0.0050 and 0.0050 mV at slow_cold and 0.0025,
   0.0047, 0.0047 and 0.0047 mV at typical. The largest move with tm low
   is on the CMFB amplifiers' pref, and in the other three states on the
   cells' source nets, which sit at vdd. No cascode source is among the
   five largest in any state. The power_down bench at typical gives
   4.77 nA in power-down, 11.5 us of wake-up and a wake ring of 0.51 mV,
   against 4.73 nA, 11.4 us and 0.49 mV in the entry above, and was not
   run at the other corners. The redrawn cell is 6.4 um taller, with the
   two nfets in a row of their own above the P units' well, and passes
   its own sign-off run (no DRC errors, LVS match, gm at code 8 of 6.69,
   6.19 and 7.24 uS and true excess phase of 0.24, -0.22 and 0.83 mrad at
   typical, slow_cold and fast_hot). Each output carries 3.7 to 3.8 fF
   more. The leakage bench was not run at fast_hot.

Transconductor layout
---------------------

Trim switches shorted to their own gates.
   The first redraw made each trim switch one multi-finger device at
   L=0.15. The kit's generator then places the gate contacts alternately
   above and below the diffusion, and at that length its finger pitch is
   0.48 um rather than L + 0.29, so the source and drain drops landed on
   gate contacts and LVS merged the chain nodes with the trim nets. Each
   switch is now one to four single-finger devices side by side, which
   LVS merges into the schematic's device.

A procedure named switch.
   The script's first helper for the trim switches was called switch,
   which replaces Tcl's own command of that name. Magic printed an error
   for each device and went on, and the GDS that it wrote gave 78 nets in
   LVS. The helper is now trim_switch. Note that Magic does not stop at a
   Tcl error, so the script's output must be read for error lines.

Five units a side in one mirrored row.
   With five tail units or five P units per side, a row mirrored about
   the cell's axis cannot give both sides one centroid, since the slot
   positions of five units always add up to an odd number of half pitches.
   The tails went to two columns with the units of each side split evenly
   between them, and the P units to two rows whose slot sums cancel.

Common-mode error of 92 mV from split tail fingers.
   The tails were first drawn as units of two W=2 fingers on a shared
   drain. That finger width falls in another bin of the kit's model than
   the bias generator's W=4 diode, and the loaded copy in the cell bench
   sat 92 mV above vcm at typical and 124 mV at slow_cold (it was within
   2 mV on the schematic). Two W=4 units of one side now share each drain
   strip, which keeps the schematic's finger and still halves the junction
   (0.23 mV at typical, signed-off run).

en across the resistor array.
   The first riser for the en-low switches ran straight up through the
   resistor array, over the units next to the sources, and advanced the
   excess phase by 0.007 mrad in every copy of the cell bench. A scratch
   copy of the extracted cell with the old wiring capacitance and the new
   devices gave the old figure, and en's capacitance alone gave the new
   one. en now rises outside the array and steps in above the input row,
   which leaves the phase within 0.0005 mrad of the cell before.

Latch-up rule LU.3 on the first P row.
   Magic's DRC found 18 places of the first P row more than 15 um from an
   n tap, since the second row pushed the well's only tap strip up. A tap
   strip below the first row fixed it.

Source nets 4.9 fF apart.
   The first redraw put source_p next to vss in the resistor and tail
   channels and source_n next to source_p, so the extraction gave 23.2 fF
   from source_p to vss and 18.3 fF from source_n. Each source track now
   has the same neighbours as its twin, and each compensation capacitor
   sits on its own side's source run (19.0 and 18.5 fF, signed-off run).

Lead from the extraction, not the drawing.
   Magic gives a MOS whose drain and source share one net the whole net's
   diffusion as its source junction, so each source net was simulated
   with about twice its junction. The earlier cut of the capacitors to
   W=1 rested partly on that lead. A two-device test layout showed the
   doubling with the drawn strips measured apart (0.29 um2 drawn, 1.74 um2
   extracted). The cell bench now also prints the excess phase with the
   capacitors' drawn junctions, which is 0.27 to 0.48 mrad more lagging
   than the figure as extracted, and the capacitors (W=2 L=3) are sized on
   that figure.

Comparator and kick source layout
---------------------------------

Comparator delay of 259 and 339 ns in the first drawing.
   The first drawing ran both first-stage drain nets across the full
   width of the input and load rows to risers outside the rows, side by
   side, and put second next to out in two channels and in the risers.
   The extraction gave 8.9 fF from drain_ref to stage1 and 5.8 fF from out
   to second, and the comparator bench on the extracted cell at typical
   gave delays of 259 and 339 ns, against 140 and 173 ns on the schematic.
   drain_ref and stage1 now rise over the middle of the rows and second
   keeps clear of out and stage1 (3.2, 0.7 and 1.8 fF), which brought the
   delays to 200 and 259 ns. The rest comes from the real wiring on
   stage1, and the lag cancels in the span.

Kick bench stopped on the bias generator's ports.
   The bias generator gained its pd port, but bench/kick.sp kept the old
   instance, so ngspice stopped with "Too few parameters for subcircuit
   type bias_generator". The model bench builds its kick run from the
   same deck. The deck now ties pd to ground, as the other block benches
   do.

Capacitor array layout
----------------------

MIM spacing to other metal3.
   The first drawing left 1.0 um between neighbouring plates and put the
   first channel track 0.9 um below a row. Magic found 14,352 places where
   a MIM sat less than 1.34 um from unrelated metal3 (capm.11), and
   KLayout six where a bottom plate sat less than 1.2 um from other metal3
   (capm.2b_a). The gap between plates is now 1.4 um and every channel
   keeps 1.5 um from the plates on either side.

Shield tracks on the channel edges.
   Each channel first had a vss track on both edges as well as between
   nodes, at 0.6 um pitch. The extracted array then had 0.67 to 0.70 pF
   from each side of node 1 to vss, against 82 fF of bottom plate in the
   schematic's estimate, and the node's side capacitance came out at
   4.08 pF against 3.23 pF. Most of it was met2 fringe along the 270 um
   tracks. The edge shields went, the pitch went to 1.0 um, and each side
   of node 1 now has 0.49 pF to vss, of which part replaces grounded MIM.

Plate fringe that the kit's model leaves out.
   Magic extracts about 10 fF from each unit's top plate to its own
   bottom plate on top of the MIM device, 4.8% of a 10 um unit, so the
   first array came out 4.4 to 5.9% above the schematic on every value.
   The unit side is set on the extracted array (capacitors bench), not on
   the kit's 2.0 fF/um2.

p and n sides 28 fF apart.
   With every unit in one orientation and the p tracks always above the
   n tracks, n1n had 503 fF to vss and n1p 475 fF. The bottom-plate drops
   of the n nets crossed the p tracks, and the generator's unit is not
   symmetric about its centre. The right half's units are now flipped, and
   the rows that put their n tracks on top are chosen so that each node
   has as many channels one way as the other, give or take one. The two
   sides of nodes 1 and 3 now lie within 2.5 fF of each other and those of
   node 2 within 6 fF.

A unit off the grid.
   A 9.985 um unit puts the plate's half width on 2.5 nm, which Magic
   rounds, and the drops no longer met their plates: LVS found 307 nets.
   The unit side must be a multiple of 0.01 um.
