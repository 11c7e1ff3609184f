* jullowpass bias generator

.subckt bias_generator vdd vss iref tm pd vcm vbn vbp vbc vbk vbq

* reference input
* The switch opens in power-down and the pin is pulled to vdd, so a reference
* sourced from vdd sees no voltage across it and delivers nothing.
Xreference_switch iref pd_n reference vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 20 mV at 1 uA with 0.9 V of gate drive at 1.62 V
Xpd_iref iref pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* reference diode
* One N unit in parallel with a string of three takes the 1 uA of iref at the
* N unit's own current density, so every N unit on the reference carries close to 0.75 uA.
Xref_unit reference reference vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xref_third1 reference reference ref_third1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xref_third2 ref_third1 reference ref_third2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xref_third3 ref_third2 reference vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias
* A single long pfet diode, since two stacked gate drops do not fit at 1.62 V.
* Its W/L puts every P unit 100 to 120 mV above Vdsat at all three corners.
Xvbc_diode vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xvbc_sink vbc reference vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbp replica, P unit under a fifth-width cascode
Xvbp_unit vbp_source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xvbp_cascode vbp vbc vbp_source vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbp_sink vbp reference vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbn diodes
* The P unit and N unit of this branch set the tail-to-load ratio of every
* cell, and so the common mode of every node through its CMFB loop. The branch
* is built six times to average their mismatch, the largest term in the node
* common mode under mismatch. The N units are the cells' tail units (W=4 L=8).
* Each diode sits under a fifth-size input device on vcm and runs at the
* tails' own Vds of about 0.3 V. As a plain diode at 0.6 V it left the tails 2%
* short of the loads.
Xvbn_unit1 vbn_source1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xvbn_cascode1 vbn vbc vbn_source1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbn_replica1 vbn vcm vbn_drain1 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvbn_diode1 vbn_drain1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvbn_unit2 vbn_source2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xvbn_cascode2 vbn vbc vbn_source2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbn_replica2 vbn vcm vbn_drain2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvbn_diode2 vbn_drain2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvbn_unit3 vbn_source3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xvbn_cascode3 vbn vbc vbn_source3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbn_replica3 vbn vcm vbn_drain3 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvbn_diode3 vbn_drain3 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvbn_unit4 vbn_source4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xvbn_cascode4 vbn vbc vbn_source4 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbn_replica4 vbn vcm vbn_drain4 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvbn_diode4 vbn_drain4 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvbn_unit5 vbn_source5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xvbn_cascode5 vbn vbc vbn_source5 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbn_replica5 vbn vcm vbn_drain5 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvbn_diode5 vbn_drain5 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvbn_unit6 vbn_source6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xvbn_cascode6 vbn vbc vbn_source6 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbn_replica6 vbn vcm vbn_drain6 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvbn_diode6 vbn_drain6 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode reference
* vcm is the Vgs of a long, narrow nfet in strong inversion. Its overdrive sits
* about 0.30 V above the input device's Vgs at every process corner and grows
* slightly when hot, as the tails' Vdsat does. A resistor drop would lose 20%
* at fast_hot and push the tails out of saturation there.
Xvcm_unit vcm_source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xvcm_cascode vcm vbc vcm_source vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcm_diode vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xvcm_decouple vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tm inverter
Xtm_inv_n tm_n tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtm_inv_p tm_n tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* kick bias, test mode only
Xvbk_unit vbk_source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xvbk_cascode vbk_drain vbc vbk_source vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbk_switch vbk tm_n vbk_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbk_diode vbk vbk vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvbk_clamp vbk tm_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* comparator bias, test mode only
Xvbq_unit vbq_source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xvbq_cascode vbq_drain vbc vbq_source vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbq_switch vbq tm_n vbq_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbq_diode vbq vbq vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvbq_clamp vbq tm_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down
* Every block is off and its nodes are held. vcm and the reference go to vss.
* vbp goes to vss and vbc to vdd, so each P unit is fully on and holds its drain at
* vdd behind its cascode, which is off with no voltage across it. vbn goes to vdd,
* which turns every N unit of the generator and of the CMFB amplifiers on and ties
* their stack midpoints, tails and branch nodes to vss. No current flows, since the
* device above each of them is off. The cells take neither line in power-down. vbk
* and vbq are held by the tm clamps, since the top drives tm low in power-down.
Xpd_inv_n pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpd_inv_p pd_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpd_reference reference pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
Xpd_vbp vbp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
Xpd_vbc vbc pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
Xpd_vbn vbn pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
Xpd_vcm vcm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ discharges the vcm decoupling in about 1 us

* midpoints of the reference string, whose gates sit at vss
Xpd_ref_third1 ref_third1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
Xpd_ref_third2 ref_third2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* kick and comparator bias drains, between an off cascode and an open switch
Xpd_vbk_drain vbk_drain pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
Xpd_vbq_drain vbq_drain pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

.ends bias_generator
