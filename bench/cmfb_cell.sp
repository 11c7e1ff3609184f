jullowpass cmfb amplifier on node 2 with its cells and capacitors: common-mode error and loop gain

* supply, reference, tm and the cells' enable
* normal is high and tm low in normal mode; the control section swaps them for test mode.
vsupply vdd 0 {vdd}
iref vdd iref 1u
.param tm_high=0
vtm tm_src 0 {vdd*tm_high}
xbuf_tm tm_src 0 0 vdd vdd tm sky130_fd_sc_hd__buf_1
xtm_inv tm 0 0 vdd vdd normal sky130_fd_sc_hd__inv_2
xbias vdd 0 iref tm 0 vcm vbn vbp vbc vbk vbq bias_generator

* nodes 1 and 3 held at vcm
ecommon common 0 vcm 0 1
vnode1_p n1p common 0
vnode1_n n1n common 0
vnode3_p n3p common 0
vnode3_n n3n common 0

* node 2 as in the top: G_12 and G_32 drive it, G_21, G_23 and the comparator read it
xg_12 vdd 0 n1p n1n n2p n2n vbn gate2 vbp vbc vdd 0 0 0 vdd transconductor
xg_32 vdd 0 n3n n3p n2p n2n vbn gate2 vbp vbc normal 0 0 0 vdd transconductor
xg_21 vdd 0 n2n n2p n1p n1n vbn vcmfb1 vbp vbc vdd 0 0 0 vdd transconductor
xg_23 vdd 0 n2p n2n n3p n3n vbn vcmfb3 vbp vbc normal 0 0 0 vdd transconductor
xcomparator vdd 0 n2p n2n tm vbq comp comparator
xcap n1p n1n n2p n2n n3p n3n 0 capacitor_array
cw_n2p n2p 0 30f
cw_n2n n2n 0 30f
cw_gate2 gate2 0 10f

* The cells that load nodes 1 and 3 take their cmfb gates from vbn.
vcmfb1 vcmfb1 vbn 0
vcmfb3 vcmfb3 vbn 0

* cmfb amplifier with the loop probe in its output net
xcmfb vdd 0 n2p n2n vcm vbn cmfb_out 0 0 cmfb_amplifier
vprobe cmfb_out gate2 dc 0 ac 0
iprobe 0 gate2 dc 0 ac 0

.control
set num_threads=1
save v(n2p) v(n2n) v(vcm) v(cmfb_out) v(gate2) i(vprobe)

* normal mode, then test mode with G_32 and G_23 off and the comparator on
foreach mode 0 1
  if $mode = 1
    alterparam tm_high=1
    reset
  end
  op
  let cm_error_mv = ((v(n2p) + v(n2n))/2 - v(vcm))*1e3
  if $mode = 0
    echo "cm_error_mv = $&cm_error_mv"
  else
    echo "cm_error_test_mv = $&cm_error_mv"
  end

  * Tian's probe, the shunt current run first
  alter iprobe acmag=1
  ac dec 40 1k 100meg
  set current_plot = $curplot
  alter iprobe acmag=0
  alter vprobe acmag=1
  ac dec 40 1k 100meg
  alter vprobe acmag=0
  let probe_current = {$current_plot}.vprobe#branch
  let voltage_ratio = -v(cmfb_out)/v(gate2)
  let current_ratio = -probe_current/(1 + probe_current)
  let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac unity_hz when loop_db=0 fall=last
  meas ac phase_at find loop_phase at=unity_hz
  meas ac dc_gain_db find loop_db at=1k
  let margin = 180 + phase_at
  let unity_mhz = unity_hz/1e6
  if $mode = 0
    echo "loop_gain_db = $&dc_gain_db"
    echo "unity_mhz = $&unity_mhz"
    echo "phase_margin_deg = $&margin"
  else
    echo "loop_gain_test_db = $&dc_gain_db"
    echo "unity_test_mhz = $&unity_mhz"
    echo "phase_margin_test_deg = $&margin"
  end
end
.endc
.end
