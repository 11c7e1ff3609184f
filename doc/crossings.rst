Crossings
=========

The three sign-off corners move process, supply and temperature together, with
the slow process at low supply and 0 C and the fast one at high supply and 70 C.
A block can also fail where they pull apart, for example slow transistors when
hot, or fast transistors at low supply. Each block's short bench and the
whole-filter benches were therefore run once at four crossings of the
specification's ranges, outside CI.

================== ======= ======================== ====== ===========
Corner             Process Resistors and capacitors Supply Temperature
================== ======= ======================== ====== ===========
slow_hot_low       ss      high                     1.62 V 70 C
fast_hot_low       ff      low                      1.62 V 70 C
slow_passives_low  ss      low                      1.62 V 0 C
fast_passives_high ff      high                     1.98 V 70 C
================== ======= ======================== ====== ===========

The corners are typed into crossings/jullowpass.toml, which includes
signoff/jullowpass.toml, so the cells, benches and rows are the same as in
sign-off. CI runs only the configurations in signoff/, so it never runs these.
``make crossings`` runs every bench at every crossing with

::

   signoff sim crossings/jullowpass.toml BENCH --corner CORNER -j 1 --samples 0 --out build/crossings/BENCH.CORNER

and keeps each log as build/crossings/BENCH.CORNER.log. Each run gets its own
folder, because two runs of the same bench would otherwise share
build/signoff/jullowpass.sim.BENCH. Mismatch samples are left out
(``--samples 0``), since without it the trim bench also runs the eight
samples of ripple_mismatch at each crossing. The count benches run first, at
most ``CROSSINGS_LONG_JOBS`` (2) at a time and with no other run beside them,
because each runs two long transients on the drawn cell and has an hour a run.
The other benches follow, ``CROSSINGS_JOBS`` (2) at a time.
``CROSSINGS_BENCHES`` and ``CROSSINGS_CORNERS`` select a part of the run. At
the end the target prints its start and end times, the figures and rows of
every run from its log, and the runs that failed, so the record can be written
from its output. On the schematic transconductor the count bench took about
20 minutes a corner, because it runs the typical reference as well.

The short benches of the blocks are bias, cmfb_cell, comparator, kick and
capacitors. Each loads its block with the next stage and takes every bias from
the bias generator on a 1 uA reference. Their figures at the three sign-off
corners are in the test-mode notes and in the bias and CMFB notes.

Results
-------

The crossings were run five times, and the fifth run (see "Present cells,
fifth run" below) is the whole record for the cells as they stand now. The
first run covers every bench listed
above on the schematic, with every leaf cell as hand-written SPICE with
junction areas and estimated wire loads, and with the transconductor as it
stood before it was drawn (W=4 compensation capacitors). The drawn
transconductor, with its extracted wiring capacitance and W=1 compensation
capacitors, then replaced all seven instances, and the benches that contain it
and run in minutes were run again at the crossings (see "Drawn transconductor"
below). The third run followed the merge of the stiffer common-mode loops
(see "Present cells" below). Every figure names its bench and corner.

Every run used ``make crossings`` on crossings/jullowpass.toml at the four
crossings, with one core and its own folder for each bench run and no mismatch
samples. No run's start time was recorded, so the times below come from the
git history of this record.

.. list-table::
   :header-rows: 1

   * - Run
     - Benches and runs at a time
     - Cells
     - When (2026-12-22, UTC)
   * - first
     - The default list above, two at a time
     - Schematic of every cell, transconductor with W=4 capacitors
     - Before 07:05, on the branch that added the crossings target. Only that
       branch simulated the W=4 schematic transconductor in this
       configuration, and it was merged at 07:05 (commit b1efa87). The record
       was committed at 07:37 (c85ad2d).
   * - second
     - trim, cmfb, startup, bias, cmfb_cell and transconductor. The make
       variables used are not recorded.
     - Drawn transconductor with W=1 capacitors, other cells as in the first
       run
     - Between the merge at 07:05 (b1efa87), which brought the drawn cell into
       this configuration, and the record's commit at 07:37 (c85ad2d)
   * - third
     - CROSSINGS_JOBS=7. The bench list is not recorded. It held
       common_mode, which is not in the default list.
     - Drawn transconductor with W=1 capacitors, stiffer CMFB amplifier,
       nine-branch bias generator
     - Between the merge at 08:15 (26f31c0), the first tree with all three,
       and the record's commit at 09:34 (00a9b39)

Every row that these benches judge was met at all four crossings in every run.
The only misses are of the stretch row hd3_stretch, which gates nothing.

Schematic run
~~~~~~~~~~~~~

======================================= ===================== ============ ============ ================= ==================
Row (bench)                             Limit                 slow_hot_low fast_hot_low slow_passives_low fast_passives_high
======================================= ===================== ============ ============ ================= ==================
edge_trimmed (trim), %                  at most 5             1.57         1.21         0.17              0.77
edge_held (trim), %                     at most 10            6.08         3.80         3.76              5.62
ripple (trim), dB                       at most 1             0.496        0.500        0.501             0.496
attenuation (trim), dB                  at least 30           39.98        40.10        40.11             39.98
hd3 (linearity), dBc                    at most -40           -48.7        -54.9        -55.2             -49.0
hd3_stretch (linearity), dBc            at most -50 (stretch) -48.7 missed -54.9        -55.2             -49.0 missed
count_ratio (count), %                  at most 3             0.47         0.18         0.81              0.57
ring_at_window_end (count), mV          at least 60           162          143          146               147
cmfb_phase_margin (cmfb), deg           at least 55           78.2         76.0         75.0              79.2
startup (startup), us                   at most 200           1.47         1.05         2.21              0
comparator_hysteresis (comparator), mV  at most 15            9.45         11.38        8.22              11.76
======================================= ===================== ============ ============ ================= ==================

From the first run (schematic, W=4 capacitors).

At fast_passives_high every node was already within 10 mV of its final value
when the supply reached 90% of 1.98 V, so the startup figure is 0.

The trim bench chooses its code at 27 C and 1.8 V on the corner's process and
passives, and then holds it at the corner's own supply and temperature and at
the four crossings of 1.62 and 1.98 V with 0 and 70 C. Its figures at
slow_hot_low and fast_hot_low therefore equal those at slow_cold and fast_hot,
which share their process and passives. The codes chosen were 4, 13, 14 and 4. The
slow transistors with low passives need code 14, and the fast transistors with
high passives need code 4, so the trim range covers both ways that process and
passives can pull apart.

=================================== ============ ============ ================= ==================
Whole-filter figure                 slow_hot_low fast_hot_low slow_passives_low fast_passives_high
=================================== ============ ============ ================= ==================
Passband edge, code 8 (kHz)         77.08        118.88       129.71            77.01
Count, span (cycles)                62, 509      95, 511      103, 507          62, 509
Node 2 ring at window start (mV)    127          139          130               132
CMFB margin in test mode (deg)      84.3         83.1         82.5              84.7
Common-mode error, quiet (mV)       1.57         0.17         1.30              1.41
Common-mode step overshoot (%)      6.6          8.9          11.6              5.5
=================================== ============ ============ ================= ==================

From the first run (schematic, W=4 capacitors).

The HD3 stretch goal (-50 dBc) is missed wherever the resistors are high
(slow_hot_low and fast_passives_high), as it is at slow_cold (-47.74 dBc in the
sign-off run). These corners trim to code 4, and the low codes are the worst
for HD3 in the budget of the design.

============================================== ============ ============ ================= ==================
Figure (bench)                                 slow_hot_low fast_hot_low slow_passives_low fast_passives_high
============================================== ============ ============ ================= ==================
vcm less the input device's Vgs (bias), mV     359          319          307               323
Tail unit at the trough, Vds less Vdsat, mV    152          118          124               114
Load P unit, Vds less Vdsat, mV                117          115          100               118
Load cascode, Vds less Vdsat, mV               203          288          264               640
Unit current on vbn (bias), uA                 0.759        0.761        0.751             0.777
Node 2 common-mode error (cmfb_cell), mV       1.65         -0.17        -1.40             -1.51
Node 2 phase margin, crossover (cmfb_cell)     77.8, 0.46   75.6, 0.59   74.4, 0.69        79.2, 0.45
Node 2 test mode margin (cmfb_cell), deg       84.4         83.2         82.5              85.0
Comparator offset (comparator), mV             0.27         0.22         0.31              0.18
Comparator delay, rise and fall, ns            101, 184     120, 184     82, 167           216, 185
Comparator current with tm low, pA             69           68           55                72
Kick charge (kick), pC                         2.00         2.07         1.94              2.15
Kick common-mode charge, fC                    -49          -53          -67               +8
Kick conductance, uS                           -0.29        -0.25        -0.35             -0.26
Node 1 peak where the kick limits, mV          140          122          123               124
Kick supply current with tm low, nA            0.46         0.51         0.42              0.53
Node 1, 2, 3 capacitance (capacitors), pF      19.0, 11.9,  15.0, 9.35,  15.0, 9.35,       19.0, 11.9,
                                               18.5         14.5         14.5              18.5
Bridge (capacitors), pF                        2.42         1.90         1.90              2.42
============================================== ============ ============ ================= ==================

From the first run (schematic, W=4 capacitors).

The phase margins are given with their crossover in MHz. The bias generator
and comparator contain no resistor, so slow_passives_low gives them the same
figures as slow_cold, and the capacitor array follows only the capacitor
corner.

The transconductor bench ran at all four crossings after it was reworked to
take supply, temperature and bias from the corner.

============================================== ============ ============ ================= ==================
Figure (transconductor)                        slow_hot_low fast_hot_low slow_passives_low fast_passives_high
============================================== ============ ============ ================= ==================
Gm at codes 0, 8 and 15, uS                    9.18, 5.76,  10.87, 7.01, 12.04, 7.66,      9.78, 5.75,
                                               4.34         5.35         5.80              4.24
DC gain                                        4240         4580         5500              4980
Excess phase at 100 kHz, mrad                  -0.29        0.15         -0.02             -0.21
Least Vds of tail and input device, mV         249, 186     214, 201     202, 255          212, 200
Least Vds of input cascode, mV                 191          131          157               140
Supply current, en high (uA) and en low (nA)   6.40, 0.32   6.43, 10.8   6.31, 0.02        6.59, 20.8
============================================== ============ ============ ================= ==================

On the first run's tree (schematic, W=4 capacitors), before the merge at 07:05
UTC. The record does not say whether the transconductor bench ran within the
first run or in a later ``make crossings`` on the same tree.

The cell draws 10.8 nA and 20.8 nA with en low at the fast crossings at 70 C,
against 0.3 nA or less at the slow ones. That is the leakage of the off
devices and is well inside the supply budget.

Drawn transconductor
~~~~~~~~~~~~~~~~~~~~

These runs use the drawn transconductor, extracted with its wiring
capacitance, in every instance. The comparator, kick and capacitors benches
contain no transconductor, so their figures above still hold.

============================================== ============ ============ ================= ==================
Figure (bench)                                 slow_hot_low fast_hot_low slow_passives_low fast_passives_high
============================================== ============ ============ ================= ==================
edge_trimmed (trim), %                         1.32         0.87         0.35              0.58
edge_held (trim), %                            5.82         3.30         4.12              5.87
ripple (trim), dB                              0.500        0.505        0.507             0.499
attenuation (trim), dB                         39.99        40.11        40.12             39.99
Trim code (trim)                               4            13           14                4
cmfb_phase_margin (cmfb), deg                  78.6         76.3         75.3              79.5
startup (startup), us                          1.82         1.35         2.65              1.24
Least Vds over Vdsat of the units (bias), mV   126          118          109               114
Load P unit, Vds less Vdsat (bias), mV         126          124          109               127
Node 2 common-mode error (cmfb_cell), mV       3.25         1.36         0.12              0.16
Node 2 phase margin (cmfb_cell), deg           78.2         76.1         75.0              79.5
Gm at code 8 (transconductor), uS              5.76         7.01         7.66              5.75
DC gain (transconductor)                       4550         5080         6120              5450
Excess phase at 100 kHz (transconductor), mrad -1.44        -0.60        -0.83             -1.22
Input cascode least Vds (transconductor), mV   192          132          158               140
============================================== ============ ============ ================= ==================

From the second run (drawn transconductor, W=1 capacitors).

The drawn cell gives a slight phase lead at 100 kHz at every crossing, where
the schematic with W=4 capacitors gave between -0.29 and +0.15 mrad. The
count and linearity benches take 10 to 20 minutes a corner and were not run
again on the drawn cell.

What was not run
----------------

No mismatch sample was run at the crossings, and the ac, idle and noise
benches were not run there. With the drawn transconductor, the count and
linearity benches were not run at the crossings. The planted fault for
comparator_hysteresis was run at the sign-off corners only.


Present cells
-------------

A third run of ``make crossings`` (CROSSINGS_JOBS=7) used the cells as they
stood after the merge at 08:15 UTC: the drawn transconductor with W=1
compensation capacitors in all seven places, the stiffer CMFB amplifier and
the nine-branch bias generator.
Every row that these runs judge was met at all four crossings.

=================================== ============ ============ ================= ==================
Figure                              slow_hot_low fast_hot_low slow_passives_low fast_passives_high
=================================== ============ ============ ================= ==================
trim: code, edge error (%)          4, 1.32      13, 0.86     14, 0.38          4, 0.57
trim: edge drift, code held (%)     5.81         3.29         4.14              5.86
trim: ripple (dB)                   0.500        0.505        0.507             0.499
trim: attenuation (dB)              39.99        40.11        40.12             39.99
linearity: hd3 (dBc)                -48.7        -54.9        -55.2             -49.0
cmfb: phase margin, normal (deg)    70.7         66.6         64.9              72.2
cmfb: phase margin, test mode (deg) 81.6         79.9         79.2              82.3
cmfb: step overshoot (%)            5.1          9.8          12.3              4.3
common_mode: worst node (mV)        0.26         0.70         1.29              1.55
startup: settle (us)                2.91         1.71         2.92              1.34
comparator: hysteresis (mV)         9.45         11.38        8.22              11.76
bias: least Vds margin (mV)         126          118          109               114
kick: charge (pC)                   2.00         2.07         1.94              2.15
transconductor: Gm, code 8 (uS)     5.76         7.01         7.66              5.75
=================================== ============ ============ ================= ==================

From the third run.

The four count runs of this third run did not finish. With seven runs
sharing the machine, each count run passed signoff's 30 minute limit for one
bench run and was stopped, so this run gives no count_ratio or
ring_at_window_end at the crossings with the present cells. The count bench
now has an hour a run in signoff/jullowpass.toml. The count figures at the
crossings are those of the first run above (schematic transconductor, earlier
CMFB amplifier and bias generator). The noise, ac and idle benches and
mismatch samples were not run at the crossings.

Present cells, fifth run
------------------------

This run is the whole record at the crossings for the cells as they stand:
``make crossings`` at commit 4d865c6, tree clean, started 2026-12-23 08:38 UTC
and ended 09:04 UTC, with CROSSINGS_JOBS=2 and CROSSINGS_LONG_JOBS=2 beside a
Monte Carlo run on six cores. It ran every bench of CROSSINGS_BENCHES (trim,
linearity, noise, ac, idle, count, cmfb, startup, transconductor, bias,
cmfb_cell, comparator, kick and capacitors) at the four crossings, with the
drawn transconductor extracted in all seven places and no mismatch samples.
Every figure below comes from this run's logs, build/crossings/BENCH.CORNER.log,
and the count_ratio figures are the bench's own, each against its typical
reference simulated in the same run.

================================================ ============= ============ ============ ================= ==================
Row or figure (bench)                            Limit         slow_hot_low fast_hot_low slow_passives_low fast_passives_high
================================================ ============= ============ ============ ================= ==================
Trim code (trim)                                               4            13           14                4
edge_trimmed (trim), %                           at most 5     2.31         0.86         0.32              0.33
edge_held (trim), %                              at most 10    5.38         3.07         3.92              3.88
edge_held_residual (trim), %                     at most 10    7.63         5.74         5.53              7.54
ripple (trim), dB                                at most 1     0.491        0.498        0.499             0.492
attenuation (trim), dB                           at least 30   40.05        40.19        40.20             40.05
hd3, hd3_stretch_held (linearity), dBc           at most -50   -53.6        -60.9        -61.6             -55.0
noise, noise_stretch_held (noise), uV            at most 120   87.8         112.4        106.9             90.5
function_corners (ac), dB                        -7 to -5      -6.134       -6.121       -6.121            -6.126
Edge at code 8, untrimmed (ac), kHz                            78.05        121.52       132.25            76.50
supply_current_corners (idle), uA                at most 80    71.47        71.81        70.79             73.50
count_ratio (count), %                           at most 3     0.80         0.92         1.37              1.04
ring_at_window_end (count), mV                   at least 60   157.7        137.1        143.4             138.0
Count, span (count)                                            62, 510      95, 509      103, 507          61, 511
cmfb_phase_margin (cmfb), deg                    at least 55   67.7         63.5         59.9              70.1
CMFB margin in test mode (cmfb), deg                           84.3         83.4         82.9              84.9
startup (startup), us                            at most 200   7.08         6.03         7.83              6.43
Supply current after start-up (startup), uA                    71.47        71.81        70.79             73.50
comparator_hysteresis (comparator), mV           at most 15    9.44         11.29        8.28              11.67
Gm, code 8 (transconductor), uS                  5.5 to 7.9    5.85         7.20         7.84              5.73
Kick charge (kick), pC                                         2.00         2.06         1.93              2.14
================================================ ============= ============ ============ ================= ==================

Every row that these benches judge was met at all four crossings, the binding
stretch rows edge_held_residual (at most 10%), hd3_stretch_held (-50 dBc) and
noise_stretch_held (120 uV) among them. The least margins are
edge_held_residual at slow_hot_low (7.63%, where the trim takes code 4 and
its step is 7.2%), HD3 at slow_hot_low (-53.6 dBc), noise at fast_hot_low
(112.4 uV, low capacitors) and the CMFB margin at slow_passives_low
(59.9 deg). The Gm row gm_code8 belongs to signoff/transconductor.toml and is
shown here from the transconductor bench's figure on the same cell.

signoff sim printed function_typical as missed at each crossing, and so
exited 1 for the four ac runs, which ``make crossings`` listed as failed.
That row judges the untrimmed mid code at typical only: at the crossings the
process and passives move the code-8 edge to 76.5 to 132.3 kHz, which the
trim takes back (edge_trimmed above). The ac bench's own figures were read
from the same logs.

This run replaces the partial third and fourth runs above for the present
cells. The mismatch samples were not run at the crossings; the spread over
mismatch is recorded in the Monte Carlo record (doc/montecarlo.rst).

Mismatch
========

Mismatch runs use the kit's mismatch models with the fixed seeds of
``signoff sim --samples 8`` (seeds 1 to 8), on the schematic of every cell.
The common-mode loops and the bias generator were changed before these runs
(see the notes on the bias generator and CMFB amplifier, section Mismatch),
and every figure below comes from the present cells.

Every mismatch run below was a ``signoff sim`` of one bench with
``--samples 8`` on signoff/jullowpass.toml, the only configuration in its
tree, at the corners named in its section. The cells were those of commit
dcab9dc (2026-12-22 06:02 UTC), which made the last change to the bias
generator, and the record was committed on top of it at 07:37 UTC (0e343a1).
The runs' own times are not recorded.

Node common mode
----------------

The ``common_mode`` bench takes the filter's operating point at the mid trim
code and prints the largest distance of any integrator node's common mode from
vcm. It is the bench of the row ``cm_error_mismatch`` (40 mV, 8 samples at the
three corners).

.. list-table::
   :header-rows: 1

   * - Corner
     - Without mismatch (mV)
     - Worst node over 8 samples (mV)
     - Node 1, standard deviation (mV)
   * - typical
     - 2.2
     - 20.9
     - 11.4
   * - slow_cold
     - 1.8
     - 21.6
     - 12.0
   * - fast_hot
     - 2.7
     - 20.3
     - 10.7

From the ``common_mode`` runs at typical, slow_cold and fast_hot described at
the start of this section.

With the cells as they were before, the same seeds gave 56.9, 60.0 and
53.7 mV. At slow_cold a 400 mVpp 90 kHz input was also driven, and each
node's mean common mode was taken over two periods after 178 us. No node moved
by more than 1.7 mV from its operating point, and the worst node reached 23.2 mV.
That run used a scratch copy of the bench.

Test-mode count at typical
--------------------------

The ``count`` bench ran at typical with mismatch, samples 1 to 7 of 8
(each run takes about 15 minutes, and the remaining samples did not finish in
the time given to this run). A sample at typical is its own reference, so its
printed ratio_deviation_pct is 0 by construction. The table gives the ratio of
count to passband edge of each sample and its distance from the run without
mismatch.

.. list-table::
   :header-rows: 1

   * - Run
     - Count
     - Span (cycles)
     - Edge (kHz)
     - Ring at window start and end (mV)
     - Count over edge (1/kHz)
     - From nominal (%)
   * - no mismatch
     - 80
     - 510
     - 99.91
     - 133.5, 146.4
     - 0.8007
     - +0.00
   * - sample 1
     - 80
     - 509
     - 100.33
     - 143.2, 149.6
     - 0.7974
     - -0.41
   * - sample 2
     - 78
     - 506
     - 97.98
     - 120.5, 138.3
     - 0.7961
     - -0.57
   * - sample 3
     - 80
     - 510
     - 99.69
     - 130.6, 133.1
     - 0.8025
     - +0.23
   * - sample 4
     - 80
     - 509
     - 99.75
     - 138.5, 143.8
     - 0.8020
     - +0.17
   * - sample 5
     - 79
     - 507
     - 99.09
     - 121.8, 142.7
     - 0.7972
     - -0.43
   * - sample 6
     - 80
     - 507
     - 100.31
     - 114.0, 138.8
     - 0.7975
     - -0.40
   * - sample 7
     - 80
     - 508
     - 100.20
     - 148.2, 142.3
     - 0.7984
     - -0.29

From the ``count`` run at typical described at the start of this section. The
record does not say whether the row without mismatch came from the same
invocation.

The least ring at window end was 133.1 mV, against the 60 mV that
three times the 3 sigma offsets of node 2 and the comparator plus its 10 mV of
hysteresis ask for (row ring_at_window_end), so the comparator kept toggling to
the end of every window (the span reached 506 to 510 of 512 cycles).
The count over edge moved by -0.57 to +0.23% from its nominal
value, inside the one-count quantisation of 1.25% at a count of 80. The ring
frequency read from the span, over the edge, moved by -0.21 to +0.36%.

HD3 at slow_cold
----------------

The ``linearity`` bench ran at slow_cold with mismatch, samples 1 to 8 of
8. Each sample repeats the trim search and then measures HD3 at 200 mVpp
differential output, 10 kHz, with the input common mode at vcm and 50 mV low.

.. list-table::
   :header-rows: 1

   * - Run
     - Trim code
     - HD3, common mode at vcm (dBc)
     - HD3, common mode 50 mV low (dBc)
   * - no mismatch
     - 4
     - -47.81
     - -47.74
   * - sample 1
     - 4
     - -48.02
     - -47.97
   * - sample 2
     - 4
     - -48.42
     - -48.36
   * - sample 3
     - 4
     - -48.38
     - -48.34
   * - sample 4
     - 4
     - -48.12
     - -48.06
   * - sample 5
     - 4
     - -48.00
     - -47.93
   * - sample 6
     - 4
     - -47.79
     - -47.72
   * - sample 7
     - 4
     - -46.59
     - -46.50
   * - sample 8
     - 4
     - -48.62
     - -48.58

From the ``linearity`` run at slow_cold described at the start of this
section. The record does not say whether the row without mismatch came from
the same invocation.

Every run chose code 4. The worst was sample 7 at
-46.50 dBc with the common mode 50 mV low, 6.5 dB inside the -40 dBc
limit of the hd3 row. No sample meets the -50 dBc stretch goal at slow_cold,
and neither does the run without mismatch.

CMFB loops at fast_hot
----------------------

The ``cmfb`` bench, at fast_hot where its margin is least, ran samples 1 to 3 of 8.
The least phase margin with every other loop closed was 67.5 deg in normal
mode and 80.4 deg in test mode (55 deg is the limit). A 0.2 uA common-mode
step moved a node by 13.8 to 22.9 mV with at most 11.7% overshoot, and
the common-mode error with a 400 mVpp 90 kHz input was at most 14.9 mV.

Present cells, fourth run
-------------------------

After the transconductor moved to 3.75 uA a side with W=4 L=8 tails, a W=40
L=2 pair and wide trim switches, the count bench and then the trim,
linearity, noise, ac and idle benches were started at the four crossings
(``make crossings`` with CROSSINGS_BENCHES set to those benches, from 22:23
and 22:50 UTC on 2026-12-22, drawn cell extracted in all seven places). Only
part of it finished:

- The count runs at slow_hot_low, slow_passives_low and fast_passives_high
  finished their corner's transient and AC, and their typical reference's
  transient, but the reference's AC lost its operating point, before the
  comparator and kick source held their off-state nodes. The run at
  fast_hot_low stopped on a time reversal in the co-simulation, before the
  count bench retried at a smaller step.
- The second part was stopped to leave the machine to the clean-clone CI
  run, after only the trim run at slow_hot_low had finished.

The figures that these runs gave are below. count_ratio is not the bench's
own figure here: it was computed from each crossing's count and edge against
the typical reference's count (79) and the typical edge at code 8 from the
trim bench (100.04 kHz, ``signoff sim signoff/jullowpass.toml trim --corner
typical --samples 0``, 22:47 UTC), which simulates the same netlist at 27 C
and 1.8 V.

======================================= ================= ============ ============ ================= ==================
Figure (bench)                          Limit             slow_hot_low fast_hot_low slow_passives_low fast_passives_high
======================================= ================= ============ ============ ================= ==================
Count, code 8 (count)                                     62           not run      104               61
Edge, code 8, kHz (count)                                 77.87        not run      132.18            76.44
count_ratio, computed, %                at most 3         0.83         not run      0.37              1.05
ring_at_window_end (count), mV          at least 60       153.7        not run      142.1             143.0
Trim code (trim)                                          4            not run      not run           not run
edge_held_residual (trim), %            at most 10        7.64         not run      not run           not run
======================================= ================= ============ ============ ================= ==================

The noise, linearity, ac and idle benches, the trim bench at three of the
crossings and the count bench at fast_hot_low were not run with the present
cells. The rows that they judge (noise_stretch_held, hd3_stretch_held and
edge_held_residual among them) are therefore shown at the crossings only for
the runs in the table above.

Not run
-------

Under mismatch the noise, trim, idle and startup benches were not run, nor was
the count bench at slow_cold or fast_hot (each of those runs also simulates its
typical reference).

