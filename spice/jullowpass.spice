* jullowpass top: leapfrog ladder of seven transconductors
*
* Sign convention: a cell whose inputs are taken straight (inp from the p side)
* adds a positive transconductance; a minus sign is made by crossing its inputs.

.subckt jullowpass vdd vss iref inp inn outp outn vcm t0 t1 t2 t3 tm kick comp pd
xcore vdd vss iref inp inn n1p n1n n2p n2n outp outn vcm t0 t1 t2 t3 tm kick comp pd vbn
+ vcmfb1 vcmfb2 vcmfb3 jullowpass_core

* common-mode loops, one per integrator node
xcmfb1 vdd vss n1p n1n vcm vbn vcmfb1 pd pd cmfb_amplifier
xcmfb2 vdd vss n2p n2n vcm vbn vcmfb2 pd pd cmfb_amplifier
xcmfb3 vdd vss outp outn vcm vbn vcmfb3 pd pd cmfb_amplifier
.ends jullowpass

* The CMFB amplifiers sit outside the core, so a loop-gain bench can open each
* loop at its vcmfb net without touching the IP.
.subckt jullowpass_core vdd vss iref inp inn n1p n1n n2p n2n n3p n3n vcm t0 t1 t2 t3 tm kick
+ comp pd vbn vcmfb1 vcmfb2 vcmfb3
xbias vdd vss iref test pd vcm vbn vbp vbc vbk vbq bias_generator

* mode decode
* pd overrides tm. In power-down every cell is off and every integrator node is
* held at vss, node 2 too when tm is high, so a test that overlaps power-down
* starts from rest and never from a large preset ring.
xtm_inv tm vss vss vdd vdd tm_n sky130_fd_sc_hd__inv_2
xpd_inv pd vss vss vdd vdd active sky130_fd_sc_hd__inv_2
xnormal tm pd vss vss vdd vdd normal sky130_fd_sc_hd__nor2_1
xtest tm_n pd vss vss vdd vdd test sky130_fd_sc_hd__nor2_1

* node 1: input, source termination, feedback from node 2
xg_in vdd vss inp inn n1p n1n vbn vcmfb1 vbp vbc normal t0 t1 t2 t3 transconductor
xg_s vdd vss n1n n1p n1p n1n vbn vcmfb1 vbp vbc normal t0 t1 t2 t3 transconductor
xg_21 vdd vss n2n n2p n1p n1n vbn vcmfb1 vbp vbc active t0 t1 t2 t3 transconductor

* node 2: the inductor current
xg_12 vdd vss n1p n1n n2p n2n vbn vcmfb2 vbp vbc active t0 t1 t2 t3 transconductor
xg_32 vdd vss n3n n3p n2p n2n vbn vcmfb2 vbp vbc normal t0 t1 t2 t3 transconductor

* node 3: output and load termination
xg_23 vdd vss n2p n2n n3p n3n vbn vcmfb3 vbp vbc normal t0 t1 t2 t3 transconductor
xg_l vdd vss n3n n3p n3p n3n vbn vcmfb3 vbp vbc active t0 t1 t2 t3 transconductor

xcap n1p n1n n2p n2n n3p n3n vss capacitor_array

* test mode
xkick_buf kick vss vss vdd vdd kick_drive sky130_fd_sc_hd__buf_2
xkick vdd vss vbk kick_drive test n1p n1n kick_source
xcomp vdd vss n2p n2n test vbq comp_raw comparator
xcomp_buf comp_raw vss vss vdd vdd comp sky130_fd_sc_hd__buf_2

* routing estimates between blocks
cw_n1p n1p vss 30f
cw_n1n n1n vss 30f
cw_n2p n2p vss 30f
cw_n2n n2n vss 30f
cw_n3p n3p vss 30f
cw_n3n n3n vss 30f
cw_vcmfb1 vcmfb1 vss 15f
cw_vcmfb2 vcmfb2 vss 10f
cw_vcmfb3 vcmfb3 vss 10f
cw_vbn vbn vss 40f
cw_vbp vbp vss 40f
cw_vbc vbc vss 40f
cw_vcm vcm vss 20f
.ends jullowpass_core
