* jullowpass common-mode feedback amplifier

.subckt cmfb_amplifier vdd vss outp outn vcm vbn vcmfb pd hold

* pair A, outp against vcm
* Each 70k half keeps the pair linear for a 0.1 V peak on one output, with
* the tail at one N unit's current.
Xsense_a vdd outp source_sa vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xref_a vcmfb vcm source_ra vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegen_sa source_sa tail_a vss sky130_fd_pr__res_high_po w=0.35 l=75
Xdegen_ra source_ra tail_a vss sky130_fd_pr__res_high_po w=0.35 l=75

* tail A, two strings of two N units
* Four units at one unit's current halve the tail's own mismatch.
Xtail_a1 tail_a vbn tail_a_mid1 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_a2 tail_a_mid1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_a3 tail_a vbn tail_a_mid2 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_a4 tail_a_mid2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair B, outn against vcm
Xsense_b vdd outn source_sb vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xref_b vcmfb vcm source_rb vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdegen_sb source_sb tail_b vss sky130_fd_pr__res_high_po w=0.35 l=75
Xdegen_rb source_rb tail_b vss sky130_fd_pr__res_high_po w=0.35 l=75

* tail B
Xtail_b1 tail_b vbn tail_b_mid1 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_b2 tail_b_mid1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_b3 tail_b vbn tail_b_mid2 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_b4 tail_b_mid2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos reference, one N unit's current from the same four-unit sink as a tail
* The cascode on vcm holds the sink near the pair tails' Vds, so the sink and
* the two tails stay in ratio at every supply.
Xpref_cascode pref vcm pref_sink vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xpref_sink1 pref_sink vbn pref_mid1 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpref_sink2 pref_mid1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpref_sink3 pref_sink vbn pref_mid2 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpref_sink4 pref_mid2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* P mirror, each device on its own 150k source resistor
* An error in the standing current reaches the node divided only by the pairs'
* Gm. W=20 L=4 runs in moderate inversion, and the resistors (about 0.11 V)
* take over most of the matching from its Vth. At L=8 the sources ran 1.6%
* above the diode at fast_hot, where their Vds is 0.45 V larger.
Xpref_diode pref pref pref_top vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xpref_degen vdd pref_top vss sky130_fd_pr__res_high_po w=0.35 l=150

* standing source into vcmfb, twice the reference
* At zero error the vcm side of both pairs takes 0.75 uA of this 1.5 uA and
* leaves 0.75 uA for the diode. The vcm side rather than the output side is
* subtracted so that a rising common mode raises vcmfb.
Xsource1 vcmfb pref source1_top vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsource1_degen vdd source1_top vss sky130_fd_pr__res_high_po w=0.35 l=150
Xsource2 vcmfb pref source2_top vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsource2_degen vdd source2_top vss sky130_fd_pr__res_high_po w=0.35 l=150

* vcmfb diode
* The diode has the geometry of the CMFB units it drives (W=3 L=6) and sits
* under a fifth-size input device on vcm, so it runs at their Vds. As a plain
* diode at 0.6 V it needed 2% more current than they did, worth 10 mV of
* common-mode error.
Xdiode_replica vcmfb vcm diode_drain vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdiode diode_drain vcmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* power-down
* vbn is at vdd and vcm at vss, so every N unit is on and holds its stack, tail and the
* pair sources at vss, while the pairs and the reference cascode are off. vcmfb is held at
* vss so the cells' CMFB shares are off, and hold pulls both outputs to vss. The P mirror's
* diode would sit between off devices, so pref is held at vdd.
Xpd_inv_n pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpd_inv_p pd_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpd_pref pref pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
Xpd_diode diode_drain pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch, between the off replica and the off diode
Xpd_vcmfb vcmfb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
Xhold_p outp hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=0.5 keeps its leakage off the node when open
Xhold_n outn hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches Xhold_p

.ends cmfb_amplifier
