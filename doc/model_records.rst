Model records
=============

These runs are too long for CI, so they use the real-number model (see the
notes on the model) with the parameter files in model/params. Those files came
from ``make model-params``, which runs the model bench's block runs at
typical, slow_cold and fast_hot on the extracted transconductor and the
schematics of the other cells. Every figure below is from the model, not from
transistors. The CSV files are written under build/model and are not
committed.

Trim sweep
----------

``make model-trim`` runs the model's impulse response and a test-mode run at
every code at each corner's parameters. The test-mode run raises tm at 10 us,
holds kick from 12.5 to 16.5 us and counts the comparator's changes as the
controller does: both edges, sampled by a 1 MHz clock whose first edge on tm
is at 10.5 us, the window opening on the first change from edge 37 and
lasting 512 cycles.

The edge falls from code 0 to code 15 at every corner, by 8.5% to 3.6% a step
(the larger steps at the low codes).

.. list-table:: Edge and count, make model-trim
   :header-rows: 1

   * - Corner
     - Edge, code 0 (kHz)
     - Edge, code 8 (kHz)
     - Edge, code 15 (kHz)
     - Count, code 8
     - Ring, code 8 (kHz)
     - Node 2 at window end, code 8 (mV)
   * - typical
     - 165.26
     - 100.05
     - 74.48
     - 81
     - 78.28
     - 147.5
   * - slow_cold
     - 137.75
     - 82.73
     - 61.36
     - 67
     - 64.83
     - 148.0
   * - fast_hot
     - 194.74
     - 121.41
     - 91.57
     - 98
     - 94.91
     - 147.2

The count bench on transistors gave counts of 80, 66 and 96 and rings of
77.45, 64.23 and 93.69 kHz at code 8. The model's ring is 0.9% to 1.3% fast,
against an edge error of 0.43% to 0.49%. In test mode the kick source's and the
comparator's input capacitance, which the model leaves out, sit on nodes 1
and 2 and count for more against the smaller resonator.

A tester trims by count. We take the typical ratio of count to edge at code 8
and scale it to 100 kHz, which gives a target count of 80.96, and pick the
code whose count is nearest. The table compares that with the code whose
model edge is nearest 100 kHz, and with a trim by the ring frequency from
count and span.

.. list-table:: Trim by edge, by count and by ring frequency, make model-trim
   :header-rows: 1

   * - Corner
     - Code by edge
     - Edge (kHz)
     - Code by count
     - Edge (kHz)
     - Code by ring
     - Edge (kHz)
     - Spread of count over edge, all codes
   * - typical
     - 8
     - 100.05
     - 8
     - 100.05
     - 8
     - 100.05
     - 1.79%
   * - slow_cold
     - 4
     - 103.05
     - 4
     - 103.05
     - 5
     - 96.91
     - 2.18%
   * - fast_hot
     - 13
     - 98.45
     - 12
     - 102.37
     - 13
     - 98.45
     - 1.50%

The count alone resolves about 1/80, so at fast_hot it picks code 12
(count 82) over code 13 (count 79), and the trimmed edge is 2.4% high instead
of 1.6% low. The frequency from count and span resolves about 0.2% and
picks the same code as the edge at typical and fast_hot. At slow_cold codes 4
and 5 lie 3.1% either side of 100 kHz, and the ring picks code 5. The ratio
of count to edge at code 8 moves by at most 0.3% between corners. Over all
codes at one corner the ratio of ring frequency to edge drifts by 0.8% to
1.2%, and the count's quantisation widens that to 1.5% to 2.2%.

Ripple, as the specification measures it from DC to 80 kHz, rises above
0.51 dB only where the edge itself falls below 80 kHz (typical codes 14 and 15,
slow_cold codes 9 to 15). The band then takes in the transition band. The
attenuation from 300 kHz falls below 30 dB wherever the edge rises above
about 130 kHz (typical codes 0 to 3, slow_cold code 0, fast_hot codes 0 to
6). Neither is a fault of the model. These codes are not used at those
corners.

Spectra
-------

``make model-spectra`` drives 50 to 400 mVpp differential output in 50 mV
steps at 1, 3, 10 and 30 kHz and takes HD3 and HD5 with measure/spectrum.py
over whole cycles after 200 us of settling. The input amplitude is set from
the model's own gain at each frequency. The code at each corner is the one
whose model edge at that corner's parameters is nearest 100 kHz: code 8 at
typical, code 4 at slow_cold and code 13 at fast_hot, the same codes the
trim bench chooses on transistors.

.. list-table:: HD3 at 10 kHz (dBc), make model-spectra
   :header-rows: 1

   * - Output (mVpp)
     - typical, code 8
     - slow_cold, code 4
     - fast_hot, code 13
   * - 50
     - -77.5
     - -73.7
     - -80.5
   * - 100
     - -65.5
     - -61.6
     - -68.4
   * - 200
     - -53.3
     - -49.4
     - -56.3
   * - 300
     - -46.1
     - -42.1
     - -49.1
   * - 400
     - -40.9
     - -36.7
     - -44.0

At 200 mVpp and 10 kHz the linearity bench on transistors gave -52.1,
-47.77 and -55.35 dBc at the same codes, so the model is 1.0 to 1.6 dB
optimistic. HD3 rises by 12 dB for every doubling of the output, as a pure
cubic does. It is within 0.1 dB from 1 to 10 kHz, and 1.8 to 1.9 dB worse
at 30 kHz. The worst point of the
sweep is slow_cold at 400 mVpp and 30 kHz, with -35.2 dBc.

The model holds only the cubic term of Gm(v), so its HD5 (below -67 dBc
everywhere, and below -91 dBc at 200 mVpp) comes from the cubic acting
twice around the loops. It is a lower bound, and the transistors' own
fifth-order term is not in it.

CSV columns
-----------

build/model/trim.csv has a row for each corner and code.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - corner, code
     - parameter file and trim code
   * - edge_khz
     - passband edge of the model, 0.5 dB below its DC gain
   * - ripple_db
     - peak-to-peak gain from 1 Hz to 80 kHz
   * - attenuation_db
     - DC gain less the largest gain from 300 kHz to 20 MHz
   * - count, span
     - the controller's count and span (0 and 0 when the window never opens)
   * - ring_khz
     - (count - 1) / (2 span) x 1 MHz, or 0
   * - ring_end_mv
     - node 2 peak in the 20 us before the window closes
   * - count_per_edge
     - count over edge_khz

build/model/trim_summary.csv has a row for each corner: code_by_edge,
edge_by_edge_khz, code_by_count, edge_by_count_khz, code_by_ring,
edge_by_ring_khz, target_count, count_ratio_spread_pct and
ring_ratio_spread_pct (the spread over all codes of count over edge and of
ring over edge, in percent), and count_ratio_code8_deviation_pct (code 8
against typical).

build/model/spectra.csv has a row for each corner, frequency and amplitude:
corner, code, frequency_hz, output_mvpp (measured, twice the fundamental's
peak), input_mvpp, hd3_dbc and hd5_dbc.

Not run
-------

Mismatch was not run on the model, since its parameters are nominal at each
corner. The spectra were not run at the crossings of supply and temperature.
