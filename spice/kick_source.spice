* kick_source: 0.5 uA into outp and out of outn while kick is high
.subckt kick_source vdd vss vbk kick outp outn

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

* estimated wire loads
Cw_kick kick vss 2f
Cw_sink sink vss 1f
Cw_reference reference vss 1f
Cw_mirror mirror vss 2f
Cw_outp outp vss 2f
Cw_outn outn vss 2f
.ends kick_source
