Mismatch
========

Mismatch runs use the kit's mismatch models with the fixed seeds of
``signoff sim --samples 8`` (seeds 1 to 8), on the schematic of every cell.
The common-mode loops and the bias generator were changed before these runs
(see the notes on the bias generator and CMFB amplifier, section Mismatch),
and every figure below comes from the present cells.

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

With the cells as they were before, the same seeds gave 56.9, 60.0 and
53.7 mV. At slow_cold we also drove a 400 mVpp 90 kHz input and took each
node's mean common mode over two periods after 178 us. No node moved by more
than 1.7 mV from its operating point, and the worst node reached 23.2 mV.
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

Not run
-------

Under mismatch we did not run the noise, trim, idle or startup benches, nor the
count bench at slow_cold or fast_hot (each of those runs also simulates its
typical reference).

