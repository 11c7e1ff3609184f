* Transconductor cell bench body, placed by bench/transconductor.py
*
* The cell is biased from the bias generator on a 1 uA reference, so the common mode and the bias
* currents are the corner's own. Copies run at code 8 (8 t3 + 4 t2 + 2 t1 + t0), with their outputs
* held at vcm unless noted.

* supply, reference and bias
Vsupply vdd 0 {vdd}
Iref vdd iref 1u
Xbias vdd 0 iref low low vcm vbn vbp vbc vbk vbq bias_generator

* Held outputs sink the cells' DC current, so they take vcm through a bench follower.
Ecommon common 0 vcm 0 1

* digital levels
Vhigh high 0 {vdd}
Vlow low 0 0

* code 8, outputs held at vcm
Vdd_short vdd vdd_short 0
Vip_short ip_short common 0 ac 0.5
Vin_short in_short common 0 ac -0.5
Vop_short op_short common 0
Von_short on_short common 0
Xshort vdd_short 0 ip_short in_short op_short on_short vbn vbn vbp vbc high low low low high transconductor

* code 8 without the compensation capacitors
Vip_bare ip_bare common 0 ac 0.5
Vin_bare in_bare common 0 ac -0.5
Vop_bare op_bare common 0
Von_bare on_bare common 0
Xbare vdd 0 ip_bare in_bare op_bare on_bare vbn vbn vbp vbc high low low low high transconductor_bare

* code 8 with the compensation capacitors' junctions as drawn
Vip_true ip_true common 0 ac 0.5
Vin_true in_true common 0 ac -0.5
Vop_true op_true common 0
Von_true on_true common 0
Xtrue vdd 0 ip_true in_true op_true on_true vbn vbn vbp vbc high low low low high transconductor_true

* codes 0 and 15
Vip_low ip_low common 0 ac 0.5
Vin_low in_low common 0 ac -0.5
Vop_low op_low common 0
Von_low on_low common 0
Xcode0 vdd 0 ip_low in_low op_low on_low vbn vbn vbp vbc high low low low low transconductor
Vip_high ip_high common 0 ac 0.5
Vin_high in_high common 0 ac -0.5
Vop_high op_high common 0
Von_high on_high common 0
Xcode15 vdd 0 ip_high in_high op_high on_high vbn vbn vbp vbc high high high high high transconductor

* output admittance, code 8
Vop_out op_out common 0 ac 0.5
Von_out on_out common 0 ac -0.5
Xoutput vdd 0 common common op_out on_out vbn vbn vbp vbc high low low low high transconductor

* integrator into its next stage
* The load is node 1 (15.9 pF differential, 1 pF grounded per side), its own cmfb amplifier and the
* input of the next cell, whose outputs are held at vcm.
Vip_load ip_load common 0 ac 0.5
Vin_load in_load common 0 ac -0.5
Xload vdd 0 ip_load in_load op_load on_load vbn cmfb_load vbp vbc high low low low high transconductor
Cload_differential op_load on_load 15.9p
Cload_p op_load 0 1p
Cload_n on_load 0 1p
Xload_cmfb vdd 0 op_load on_load vcm vbn cmfb_load low low cmfb_amplifier
Xnext vdd 0 op_load on_load next_p next_n vbn vbn vbp vbc high low low low high transconductor
Vnext_p next_p common 0
Vnext_n next_n common 0

* en low
Vdd_off vdd vdd_off 0
Vip_off ip_off common 0 ac 0.5
Vin_off in_off common 0 ac -0.5
Vop_off op_off common 0
Von_off on_off common 0
Xoff vdd_off 0 ip_off in_off op_off on_off vbn vbn vbp vbc low low low low high transconductor
Vop_off_out op_off_out common 0 ac 0.5
Von_off_out on_off_out common 0 ac -0.5
Xoff_output vdd 0 common common op_off_out on_off_out vbn vbn vbp vbc low low low low high transconductor

* headroom, input common mode 50 mV low or high with a 0.1 V peak, outputs at vcm +- 0.1 V
Vhead_trough head_trough common -0.15
Vhead_above head_above common 0.05
Vhead_peak head_peak common 0.15
Vhead_below head_below common -0.05
Vhead_up head_up common 0.1
Vhead_down head_down common -0.1
Xhead1 vdd 0 head_trough head_above head_up head_down vbn vbn vbp vbc high low low low high transconductor
Xhead2 vdd 0 head_trough head_above head_down head_up vbn vbn vbp vbc high low low low high transconductor
Xhead3 vdd 0 head_peak head_below head_up head_down vbn vbn vbp vbc high low low low high transconductor
Xhead4 vdd 0 head_peak head_below head_down head_up vbn vbn vbp vbc high low low low high transconductor

.save i(vdd_short) i(vdd_off) i(vop_short) i(von_short) i(vip_short) i(vop_bare) i(von_bare)
.save i(vop_true) i(von_true)
.save i(vop_low) i(von_low) i(vop_high) i(von_high) i(vop_out) i(von_out) i(vop_off) i(von_off)
.save i(vop_off_out) i(von_off_out) v(op_load) v(on_load) v(vcm) v(vdd)
.save v(head_up) v(head_down)
.save v(xhead1.source_p) v(xhead1.source_n) v(xhead1.drain_p) v(xhead1.drain_n) v(xhead1.cascode_p) v(xhead1.cascode_n)
.save v(xhead2.source_p) v(xhead2.source_n) v(xhead2.drain_p) v(xhead2.drain_n) v(xhead2.cascode_p) v(xhead2.cascode_n)
.save v(xhead3.source_p) v(xhead3.source_n) v(xhead3.drain_p) v(xhead3.drain_n) v(xhead3.cascode_p) v(xhead3.cascode_n)
.save v(xhead4.source_p) v(xhead4.source_n) v(xhead4.drain_p) v(xhead4.drain_n) v(xhead4.cascode_p) v(xhead4.cascode_n)

.control
set num_threads=1

* operating point
op
let idd_ua = abs(i(vdd_short))*1e6
let idd_off_na = abs(i(vdd_off))*1e9
let iout_off_na = abs(i(vop_off))*1e9
let vout_cm_offset_mv = ((v(op_load)+v(on_load))/2 - v(vcm))*1e3
echo "idd_ua = $&idd_ua"
echo "idd_off_na = $&idd_off_na"
echo "iout_off_na = $&iout_off_na"
echo "vout_cm_offset_mv = $&vout_cm_offset_mv"

* headroom, least Vds of each device group over the four cases (conservative for the cascodes)
let vds_tail = v(xhead1.source_p)
let vds_tail = (vds_tail+v(xhead1.source_n)-abs(vds_tail-(v(xhead1.source_n))))/2
let vds_tail = (vds_tail+v(xhead2.source_p)-abs(vds_tail-(v(xhead2.source_p))))/2
let vds_tail = (vds_tail+v(xhead2.source_n)-abs(vds_tail-(v(xhead2.source_n))))/2
let vds_tail = (vds_tail+v(xhead3.source_p)-abs(vds_tail-(v(xhead3.source_p))))/2
let vds_tail = (vds_tail+v(xhead3.source_n)-abs(vds_tail-(v(xhead3.source_n))))/2
let vds_tail = (vds_tail+v(xhead4.source_p)-abs(vds_tail-(v(xhead4.source_p))))/2
let vds_tail = (vds_tail+v(xhead4.source_n)-abs(vds_tail-(v(xhead4.source_n))))/2
let vds_input = v(xhead1.drain_p)-v(xhead1.source_p)
let vds_input = (vds_input+v(xhead1.drain_n)-v(xhead1.source_n)-abs(vds_input-(v(xhead1.drain_n)-v(xhead1.source_n))))/2
let vds_input = (vds_input+v(xhead2.drain_p)-v(xhead2.source_p)-abs(vds_input-(v(xhead2.drain_p)-v(xhead2.source_p))))/2
let vds_input = (vds_input+v(xhead2.drain_n)-v(xhead2.source_n)-abs(vds_input-(v(xhead2.drain_n)-v(xhead2.source_n))))/2
let vds_input = (vds_input+v(xhead3.drain_p)-v(xhead3.source_p)-abs(vds_input-(v(xhead3.drain_p)-v(xhead3.source_p))))/2
let vds_input = (vds_input+v(xhead3.drain_n)-v(xhead3.source_n)-abs(vds_input-(v(xhead3.drain_n)-v(xhead3.source_n))))/2
let vds_input = (vds_input+v(xhead4.drain_p)-v(xhead4.source_p)-abs(vds_input-(v(xhead4.drain_p)-v(xhead4.source_p))))/2
let vds_input = (vds_input+v(xhead4.drain_n)-v(xhead4.source_n)-abs(vds_input-(v(xhead4.drain_n)-v(xhead4.source_n))))/2
let vds_input_cascode = v(head_down)-v(xhead1.drain_p)
let vds_input_cascode = (vds_input_cascode+v(head_down)-v(xhead1.drain_n)-abs(vds_input_cascode-(v(head_down)-v(xhead1.drain_n))))/2
let vds_input_cascode = (vds_input_cascode+v(head_down)-v(xhead2.drain_p)-abs(vds_input_cascode-(v(head_down)-v(xhead2.drain_p))))/2
let vds_input_cascode = (vds_input_cascode+v(head_down)-v(xhead2.drain_n)-abs(vds_input_cascode-(v(head_down)-v(xhead2.drain_n))))/2
let vds_input_cascode = (vds_input_cascode+v(head_down)-v(xhead3.drain_p)-abs(vds_input_cascode-(v(head_down)-v(xhead3.drain_p))))/2
let vds_input_cascode = (vds_input_cascode+v(head_down)-v(xhead3.drain_n)-abs(vds_input_cascode-(v(head_down)-v(xhead3.drain_n))))/2
let vds_input_cascode = (vds_input_cascode+v(head_down)-v(xhead4.drain_p)-abs(vds_input_cascode-(v(head_down)-v(xhead4.drain_p))))/2
let vds_input_cascode = (vds_input_cascode+v(head_down)-v(xhead4.drain_n)-abs(vds_input_cascode-(v(head_down)-v(xhead4.drain_n))))/2
let vsd_load = v(vdd)-v(xhead1.cascode_p)
let vsd_load = (vsd_load+v(vdd)-v(xhead1.cascode_n)-abs(vsd_load-(v(vdd)-v(xhead1.cascode_n))))/2
let vsd_load = (vsd_load+v(vdd)-v(xhead2.cascode_p)-abs(vsd_load-(v(vdd)-v(xhead2.cascode_p))))/2
let vsd_load = (vsd_load+v(vdd)-v(xhead2.cascode_n)-abs(vsd_load-(v(vdd)-v(xhead2.cascode_n))))/2
let vsd_load = (vsd_load+v(vdd)-v(xhead3.cascode_p)-abs(vsd_load-(v(vdd)-v(xhead3.cascode_p))))/2
let vsd_load = (vsd_load+v(vdd)-v(xhead3.cascode_n)-abs(vsd_load-(v(vdd)-v(xhead3.cascode_n))))/2
let vsd_load = (vsd_load+v(vdd)-v(xhead4.cascode_p)-abs(vsd_load-(v(vdd)-v(xhead4.cascode_p))))/2
let vsd_load = (vsd_load+v(vdd)-v(xhead4.cascode_n)-abs(vsd_load-(v(vdd)-v(xhead4.cascode_n))))/2
let vsd_load_cascode = v(xhead1.cascode_p)-v(head_up)
let vsd_load_cascode = (vsd_load_cascode+v(xhead1.cascode_n)-v(head_up)-abs(vsd_load_cascode-(v(xhead1.cascode_n)-v(head_up))))/2
let vsd_load_cascode = (vsd_load_cascode+v(xhead2.cascode_p)-v(head_up)-abs(vsd_load_cascode-(v(xhead2.cascode_p)-v(head_up))))/2
let vsd_load_cascode = (vsd_load_cascode+v(xhead2.cascode_n)-v(head_up)-abs(vsd_load_cascode-(v(xhead2.cascode_n)-v(head_up))))/2
let vsd_load_cascode = (vsd_load_cascode+v(xhead3.cascode_p)-v(head_up)-abs(vsd_load_cascode-(v(xhead3.cascode_p)-v(head_up))))/2
let vsd_load_cascode = (vsd_load_cascode+v(xhead3.cascode_n)-v(head_up)-abs(vsd_load_cascode-(v(xhead3.cascode_n)-v(head_up))))/2
let vsd_load_cascode = (vsd_load_cascode+v(xhead4.cascode_p)-v(head_up)-abs(vsd_load_cascode-(v(xhead4.cascode_p)-v(head_up))))/2
let vsd_load_cascode = (vsd_load_cascode+v(xhead4.cascode_n)-v(head_up)-abs(vsd_load_cascode-(v(xhead4.cascode_n)-v(head_up))))/2
let vds_tail_mv = vds_tail*1e3
let vds_input_mv = vds_input*1e3
let vds_input_cascode_mv = vds_input_cascode*1e3
let vsd_load_mv = vsd_load*1e3
let vsd_load_cascode_mv = vsd_load_cascode*1e3
echo "vds_tail_mv = $&vds_tail_mv"
echo "vds_input_mv = $&vds_input_mv"
echo "vds_input_cascode_mv = $&vds_input_cascode_mv"
echo "vsd_load_mv = $&vsd_load_mv"
echo "vsd_load_cascode_mv = $&vsd_load_cascode_mv"

* low frequency
ac lin 1 1 1
let gm_us = real((i(vop_short)-i(von_short))/2)*1e6
let gm_code0_us = real((i(vop_low)-i(von_low))/2)*1e6
let gm_code15_us = real((i(vop_high)-i(von_high))/2)*1e6
let gm_off_us = mag((i(vop_off)-i(von_off))/2)*1e6
let rout_mohm = 1/real((i(von_out)-i(vop_out))/2)/1e6
let rout_off_mohm = 1/real((i(von_off_out)-i(vop_off_out))/2)/1e6
let dc_gain = gm_us*rout_mohm
echo "gm_us = $&gm_us"
echo "gm_code0_us = $&gm_code0_us"
echo "gm_code15_us = $&gm_code15_us"
echo "rout_mohm = $&rout_mohm"
echo "dc_gain = $&dc_gain"
echo "gm_off_us = $&gm_off_us"
echo "rout_off_mohm = $&rout_off_mohm"

* loaded gain, well below the output pole
ac lin 1 1m 1m
let dc_gain_loaded = mag(v(op_load)-v(on_load))
echo "dc_gain_loaded = $&dc_gain_loaded"

* 100 kHz, phase lag positive
ac lin 1 100k 100k
let excess_phase_mrad = -phase((i(vop_short)-i(von_short))/2)*1e3
let excess_phase_uncomp_mrad = -phase((i(vop_bare)-i(von_bare))/2)*1e3
let excess_phase_true_mrad = -phase((i(vop_true)-i(von_true))/2)*1e3
let cin_ff = -imag(i(vip_short))/(2*pi*1e5*0.5)*1e15
let cout_ff = imag((i(von_out)-i(vop_out))/2)/(2*pi*1e5*0.5)*1e15
echo "excess_phase_mrad = $&excess_phase_mrad"
echo "excess_phase_uncomp_mrad = $&excess_phase_uncomp_mrad"
echo "excess_phase_true_mrad = $&excess_phase_true_mrad"
echo "cin_ff = $&cin_ff"
echo "cout_ff = $&cout_ff"
.endc

