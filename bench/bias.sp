jullowpass bias generator: branch currents, vcm and the headroom of the units it biases

* supply, reference and tm
vsupply vdd 0 {vdd}
vmeter vdd vdd_bias 0
iref vdd iref 1u
vtm tm_src 0 {vdd}
xbuf_tm tm_src 0 0 vdd vdd tm sky130_fd_sc_hd__buf_1
vpd pd_src 0 0
xbuf_pd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1

xbias vdd_bias 0 iref tm pd vcm vbn vbp vbc vbk vbq bias_generator

* one transconductor at the signal trough, code 8
* The p input sits 150 mV below vcm (50 mV of common-mode error and a 0.1 V peak) and outp
* 0.1 V above it, so source_p and the outp cascode have their least Vds.
ecommon common 0 vcm 0 1
vin_p common in_p 0.15
vin_n in_n common 0.05
vout_p out_p common 0.1
vout_n common out_n 0.1
xcell vdd 0 in_p in_n out_p out_n vbn vbn vbp vbc vdd 0 0 0 vdd transconductor

* replicas at the cell's operating points
* Each replica's terminals follow the cell's nodes, so its model saturation voltage is the
* unit's own. The cell's devices are renumbered under sign-off and cannot be probed.
etail_p tail_p 0 xcell.source_p 0 1
xtail_p tail_p vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
etail_n tail_n 0 xcell.source_n 0 1
xtail_n tail_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
eload_p load_p 0 xcell.cascode_p 0 1
xload_p load_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
eload_n load_n 0 xcell.cascode_n 0 1
xload_n load_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* load cascodes, five P units each as in the cell
xstack_p1 stack_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstack_p2 stack_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstack_p3 stack_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstack_p4 stack_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstack_p5 stack_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcascode_p stack_out_p vbc stack_p vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
estack_p stack_out_p 0 out_p 0 1
xstack_n1 stack_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstack_n2 stack_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstack_n3 stack_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstack_n4 stack_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstack_n5 stack_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcascode_n stack_out_n vbc stack_n vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
estack_n stack_out_n 0 out_n 0 1

* input device on four N units, balanced
xinput vdd vcm input_source 0 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinput_tail1 input_source vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput_tail2 input_source vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput_tail3 input_source vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput_tail4 input_source vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* units on vbk, vbq and iref, drains held where their cells hold them
ekick kick_drain 0 vcm 0 1
xkick kick_drain vbk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
ecomparator comparator_drain 0 input_source 0 1
xcomparator comparator_drain vbq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The reference unit's gate is the diode node, behind the reference switch's drop.
ereference reference_drain 0 vbp 0 1
ereference_gate reference_gate 0 xbias.reference 0 1
xreference reference_drain reference_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op

* branch currents
let idd_ua = i(vmeter)*1e6
let i_reference_unit_ua = -i(ereference)*1e6
let i_tail_unit_ua = -i(etail_n)*1e6
let i_load_unit_ua = i(estack_n)*1e6/5
let i_kick_unit_ua = -i(ekick)*1e6
let i_comparator_unit_ua = -i(ecomparator)*1e6
echo "idd_ua = $&idd_ua"
echo "i_reference_unit_ua = $&i_reference_unit_ua"
echo "i_tail_unit_ua = $&i_tail_unit_ua"
echo "i_load_unit_ua = $&i_load_unit_ua"
echo "i_kick_unit_ua = $&i_kick_unit_ua"
echo "i_comparator_unit_ua = $&i_comparator_unit_ua"

* bias voltages
let vcm_v = v(vcm)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vbc_v = v(vbc)
let vcm_minus_vgs_mv = v(input_source)*1e3
echo "vcm_v = $&vcm_v"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbc_v = $&vbc_v"
echo "vcm_minus_vgs_mv = $&vcm_minus_vgs_mv"

* Vds margins
let tail_p = v(xcell.source_p) - @m.xtail_p.msky130_fd_pr__nfet_01v8[vdsat]
let tail_n = v(xcell.source_n) - @m.xtail_n.msky130_fd_pr__nfet_01v8[vdsat]
let load_p = v(vdd) - v(xcell.cascode_p) - abs(@m.xload_p.msky130_fd_pr__pfet_01v8[vdsat])
let load_n = v(vdd) - v(xcell.cascode_n) - abs(@m.xload_n.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_p = v(xcell.cascode_p) - v(out_p) - abs(@m.xcascode_p.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_n = v(xcell.cascode_n) - v(out_n) - abs(@m.xcascode_n.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_mv = 1e3*(tail_p + tail_n - abs(tail_p - tail_n))/2
let load_margin_mv = 1e3*(load_p + load_n - abs(load_p - load_n))/2
let cascode_margin_mv = 1e3*(cascode_p + cascode_n - abs(cascode_p - cascode_n))/2
let least = (tail_margin_mv + load_margin_mv - abs(tail_margin_mv - load_margin_mv))/2
let vds_margin_mv = (least + cascode_margin_mv - abs(least - cascode_margin_mv))/2
let tail_vdsat_mv = @m.xtail_p.msky130_fd_pr__nfet_01v8[vdsat]*1e3
let load_vdsat_mv = abs(@m.xload_p.msky130_fd_pr__pfet_01v8[vdsat])*1e3
echo "tail_vdsat_mv = $&tail_vdsat_mv"
echo "load_vdsat_mv = $&load_vdsat_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "load_margin_mv = $&load_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "vds_margin_mv = $&vds_margin_mv"

* power-down, tm low as the top drives it
* The reference keeps flowing and returns to vdd through the pin's pull-up inside the
* generator, so it is added back to the meter's reading.
let supply = v(vdd)
alter vpd dc = $&supply
alter vtm dc = 0
op
let idd_pd_ua = (i(vmeter) + 1e-6)*1e6
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
