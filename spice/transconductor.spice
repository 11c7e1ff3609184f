* jullowpass transconductor

.subckt transconductor vdd vss inp inn outp outn vbn vcmfb vbp vbc en t0 t1 t2 t3

* input pair, W=40 L=2 keeps 3.75 uA in weak inversion
* L=2 lowers its flicker noise, and its Cgs gives the lag that the compensation capacitors cancel.
* inp pulls current from outn, so a positive input raises outp
Xinput_p drain_p inp source_p vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xinput_n drain_n inn source_n vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* input cascodes, W=10 L=0.5 for a low Vgs and a pole above 100 MHz
* Without them the cell gain is the input device's own gm/gds, about 160.
Xinput_cascode_p outn cascode_gate drain_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xinput_cascode_n outp cascode_gate drain_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode gate bias
* A pfet follower lifts the midpoint of R (the source common mode) by one pfet Vgs, so the input
* devices keep about 0.25 V of Vds wherever vcm and the corner put the sources. W=5 L=2 on
* a P unit at twice its length splits the spare headroom between input and cascode.
Xfollower vss middle cascode_gate cascode_gate sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xfollower_bias cascode_gate load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* split tails, four N units on vbn and one CMFB unit on vcmfb per side
* 3.75 uA per side, because the pair's HD3 falls as (Gm/I)^3 at a fixed Gm and at 3 uA it reached
* only -48 dBc at slow_cold. W/L=0.5 keeps the tails' thermal noise (gm/I) low, the largest term in
* the cell's input-referred noise, and L=8 their flicker noise. At L=12 their Cgd on the source
* nets advanced the phase by over 1 mrad. The CMFB unit (W=3 L=6) keeps vcmfb's load small for
* the CMFB loops' margin.
Xtail_p1 source_p tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_p2 source_p tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_p3 source_p tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_p4 source_p tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_p5 source_p cmfb_gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtail_n1 source_n tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_n2 source_n tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_n3 source_n tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_n4 source_n tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_n5 source_n cmfb_gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* loads, five P units and a W=10 L=1 wide-swing cascode per side
* At 0.75 uA and 0.2 V across, L=4 gives the units 0.83 times the gm/I of L=2 (12.2 against 14.8
* per volt at typical), which lowers their thermal noise, and the larger gate their flicker noise.
Xload_p1 cascode_p load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_p2 cascode_p load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_p3 cascode_p load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_p4 cascode_p load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_p5 cascode_p load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_cascode_p outp vbc cascode_p vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xload_n1 cascode_n load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_n2 cascode_n load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_n3 cascode_n load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_n4 cascode_n load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_n5 cascode_n load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_cascode_n outn vbc cascode_n vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* degeneration R, source_p half
* Every piece is one unit (w=0.69 l=5.8, 3.26 kOhm with its head at typical), so the binary weights hold
* head resistance included. The fixed eight units sit at the source end, and the trim segments sit
* towards the midpoint, where the switches see the least signal.
Xfixed_p1 source_p fixed_p1 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xfixed_p2 fixed_p1 fixed_p2 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xfixed_p3 fixed_p2 fixed_p3 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xfixed_p4 fixed_p3 fixed_p4 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xfixed_p5 fixed_p4 fixed_p5 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xfixed_p6 fixed_p5 fixed_p6 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xfixed_p7 fixed_p6 fixed_p7 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xfixed_p8 fixed_p7 bit3_p vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit3_p1 bit3_p bit3_p1 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit3_p2 bit3_p1 bit3_p2 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit3_p3 bit3_p2 bit3_p3 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit3_p4 bit3_p3 bit3_p4 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit3_p5 bit3_p4 bit3_p5 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit3_p6 bit3_p5 bit3_p6 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit3_p7 bit3_p6 bit3_p7 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit3_p8 bit3_p7 bit2_p vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit2_p1 bit2_p bit2_p1 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit2_p2 bit2_p1 bit2_p2 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit2_p3 bit2_p2 bit2_p3 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit2_p4 bit2_p3 bit1_p vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit1_p1 bit1_p bit1_p1 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit1_p2 bit1_p1 bit0_p vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit0_p1 bit0_p middle vss sky130_fd_pr__res_high_po w=0.69 l=5.8

* degeneration R, source_n half
Xfixed_n1 source_n fixed_n1 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xfixed_n2 fixed_n1 fixed_n2 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xfixed_n3 fixed_n2 fixed_n3 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xfixed_n4 fixed_n3 fixed_n4 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xfixed_n5 fixed_n4 fixed_n5 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xfixed_n6 fixed_n5 fixed_n6 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xfixed_n7 fixed_n6 fixed_n7 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xfixed_n8 fixed_n7 bit3_n vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit3_n1 bit3_n bit3_n1 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit3_n2 bit3_n1 bit3_n2 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit3_n3 bit3_n2 bit3_n3 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit3_n4 bit3_n3 bit3_n4 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit3_n5 bit3_n4 bit3_n5 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit3_n6 bit3_n5 bit3_n6 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit3_n7 bit3_n6 bit3_n7 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit3_n8 bit3_n7 bit2_n vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit2_n1 bit2_n bit2_n1 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit2_n2 bit2_n1 bit2_n2 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit2_n3 bit2_n2 bit2_n3 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit2_n4 bit2_n3 bit1_n vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit1_n1 bit1_n bit1_n1 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit1_n2 bit1_n1 bit0_n vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xbit0_n1 bit0_n middle vss sky130_fd_pr__res_high_po w=0.69 l=5.8

* trim switches, W scaled with the segment, L at the minimum
* Ron is about a fortieth of its segment. At a tenth it moved the edge 1.9% between 1.62 and
* 1.8 V and added to the drift over temperature, since Ron follows the gate drive and mobility.
Xshort3_p bit3_p t3_n bit2_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xshort2_p bit2_p t2_n bit1_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xshort1_p bit1_p t1_n bit0_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xshort0_p bit0_p t0_n middle vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xshort3_n bit3_n t3_n bit2_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xshort2_n bit2_n t2_n bit1_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xshort1_n bit1_n t1_n bit0_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xshort0_n bit0_n t0_n middle vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* excess-phase compensation
* Two anti-parallel nfet capacitors across R, at 0 V and so in depletion. Their phase advance cancels the lag
* of the input pair's Cgs and the input cascode sources. W=2 L=3 is set on the drawn cell's excess
* phase with the drawn junctions, and the long channel keeps the advance nearly even over the corners.
Xcompensation_p source_n source_p source_n vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcompensation_n source_p source_n source_p vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable
* With en low the local gates go to vss (tails, cascode bias) and vdd (loads), so the cell draws
* no current and its outputs are high impedance. The vbp pass gate is a full transmission gate
* because vbp sits near mid-supply. The midpoint of R and both input cascode sources are held
* at vdd, so the input devices are off whatever the node voltage. Held at vss, the input devices
* of an off cell were on in test mode and put 610 fF of gate on each side of nodes 1 and 2 at
* slow_cold, and in power-down, with the nodes at vss, the cascode sources sat between off
* devices. A transmission gate across each load cascode ties its source to the output.
Xen_inverter_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xen_inverter_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xpass_tail vbn en tail_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xclamp_tail tail_gate en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpass_cmfb vcmfb en cmfb_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xclamp_cmfb cmfb_gate en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xclamp_cascode cascode_gate en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpass_load_n vbp en load_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpass_load_p vbp en_n load_gate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xclamp_load load_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xclamp_middle middle en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
Xclamp_drain_p drain_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the least junction on the cascode source
Xclamp_drain_n drain_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches Xclamp_drain_p
Xbypass_cascode_p cascode_p en outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the least junction on the output
Xbypass_cascode_n cascode_n en outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches Xbypass_cascode_p
* The bypass pfets alone cannot pull a cascode source below a threshold, and in power-down the
* outputs sit at vss, so an nfet on en_n beside each makes a transmission gate.
Xbypass_nfet_p cascode_p en_n outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the least junction on the output
Xbypass_nfet_n cascode_n en_n outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches Xbypass_nfet_p

* trim bit inverters
Xt0_inverter_n t0_n t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xt0_inverter_p t0_n t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xt1_inverter_n t1_n t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xt1_inverter_p t1_n t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xt2_inverter_n t2_n t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xt2_inverter_p t2_n t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xt3_inverter_n t3_n t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xt3_inverter_p t3_n t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends transconductor
