* kick_source: start-up kick and the test-mode negative conductance on node 1
.subckt kick_source vdd vss vbk kick tm outp outn

* sink from outn
Xsink sink vbk vss vss sky130_fd_pr__nfet_01v8 W=2.87 L=4 ad=0.83 as=0.83 pd=6.32 ps=6.32 $ two thirds of an N unit, 0.5 uA
Xsink_switch outn kick sink vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, keeps outn high impedance when off

* pfet reference
Xreference reference vbk vss vss sky130_fd_pr__nfet_01v8 W=2.87 L=4 ad=0.83 as=0.83 pd=6.32 ps=6.32 $ matches Xsink
Xreference_switch mirror kick reference vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, cuts the branch with kick low
Xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 2 for Vsg headroom, small gate so it settles in about 0.1 us

* source into outp
* The pfet gate is switched instead of its drain, because a series pfet switch
* sitting near 1 V would have almost no gate drive at 1.62 V and 0 C.
Xsource outp mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Xmirror
Xsource_off mirror kick vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds Xsource off with kick low

* negative conductance
* The weak-inversion cross pair outweighs the diode-connected pair by about 0.3 uS, so the ring
* grows. The cross pair limits within a few nVt while the diode pair, in moderate inversion, stays
* linear, so the net conductance crosses zero near 120 mV peak on node 1 and the ring settles
* there. Every tail is on vbk, so nothing conducts while tm is low.
Xcross_p outp outn cross_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion at 94 nA, small gate on node 1
Xcross_n outn outp cross_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Xcross_p
Xcross_tail cross_tail vbk vss vss sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08 $ a quarter of 0.75 uA, the current of four N units in series

Xdamping_p outp outp damping_tail vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ W/L sets the zero crossing, and W under 0.55 at this length falls in an ss bin with negative pclm
Xdamping_n outn outn damping_tail vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ matches Xdamping_p
Xdamping_tail damping_tail vbk vss vss sky130_fd_pr__nfet_01v8 w=3.35 l=8 ad=0.97 as=0.97 pd=7.28 ps=7.28 $ half of 0.75 uA, the current of two N units in series

* pfet supply for both tails, 0.28 uA per side
Xsupply_sink supply_gate vbk vss vss sky130_fd_pr__nfet_01v8 w=3.35 l=8 ad=0.97 as=0.97 pd=7.28 ps=7.28 $ matches Xdamping_tail
Xsupply_diode1 supply_gate supply_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four in the diode, three on each output
Xsupply_diode2 supply_gate supply_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsupply_diode3 supply_gate supply_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsupply_diode4 supply_gate supply_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsupply_p1 outp supply_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=4 keeps the output conductance far below 0.3 uS
Xsupply_p2 outp supply_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsupply_p3 outp supply_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsupply_n1 outn supply_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsupply_n2 outn supply_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsupply_n3 outn supply_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* off state
* With tm low every device on vbk is off. These pull the tail nodes, the supply gate and
* the reference drain to vdd, so both pairs and the supply pfets are off, and tie the sink
* drain to outn across its switch. Left to leakage, the tails could settle where the cross
* pair conducts from node 1, and the filter's operating point moved from one run to the next.
* The sink drain is tied to outn rather than vdd, so that kick high with tm low, as when tm
* falls during a kick, still has no path into node 1. The tie is a transmission gate, because
* the pfet alone stops a threshold above outn when outn is near vss, as in power-down.
Xoff_cross cross_tail tm vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
Xoff_damping damping_tail tm vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
Xoff_supply supply_gate tm vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
Xoff_reference reference tm vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
Xoff_sink sink tm outn vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, keeps outn's load small
Xoff_sink_nfet sink tm_inverse outn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, keeps outn's load small

* tm inverse for the sink tie
Xtm_inverter_pfet tm_inverse tm vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xtm_inverter_nfet tm_inverse tm vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends kick_source
