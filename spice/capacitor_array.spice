* jullowpass integrating capacitors

.subckt capacitor_array n1p n1n n2p n2n n3p n3n vss

* Values are set for Gm = 6.60 uS at code 8, typical. Each node's differential total counts half of
* its grounded MIM, half of the bottom-plate estimate, half of the input and output capacitance
* of the transconductors on it (50.6 fF and 17.5 fF per side each) and, on node 3, half of the
* 1 pF output load. Every floating value is split into anti-parallel halves so both sides carry
* the same bottom plates.

* node 1, 15.32 pF floating
Xnode1_a1 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=27.53 l=27.53
Xnode1_a2 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=27.53 l=27.53
Xnode1_a3 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=27.53 l=27.53
Xnode1_a4 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=27.53 l=27.53
Xnode1_a5 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=27.53 l=27.53
Xnode1_b1 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=27.53 l=27.53
Xnode1_b2 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=27.53 l=27.53
Xnode1_b3 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=27.53 l=27.53
Xnode1_b4 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=27.53 l=27.53
Xnode1_b5 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=27.53 l=27.53

* node 2, 10.05 pF floating
Xnode2_a1 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79
Xnode2_a2 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79
Xnode2_a3 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79
Xnode2_b1 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79
Xnode2_b2 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79
Xnode2_b3 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79

* node 3, 14.83 pF floating
Xnode3_a1 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=27.08 l=27.08
Xnode3_a2 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=27.08 l=27.08
Xnode3_a3 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=27.08 l=27.08
Xnode3_a4 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=27.08 l=27.08
Xnode3_a5 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=27.08 l=27.08
Xnode3_b1 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=27.08 l=27.08
Xnode3_b2 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=27.08 l=27.08
Xnode3_b3 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=27.08 l=27.08
Xnode3_b4 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=27.08 l=27.08
Xnode3_b5 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=27.08 l=27.08

* bridge, 2.15 pF single-ended between like-signed outputs of nodes 1 and 3
Xbridge_p_a n1p n3p sky130_fd_pr__cap_mim_m3_1 w=23.05 l=23.05
Xbridge_p_b n3p n1p sky130_fd_pr__cap_mim_m3_1 w=23.05 l=23.05
Xbridge_n_a n1n n3n sky130_fd_pr__cap_mim_m3_1 w=23.05 l=23.05
Xbridge_n_b n3n n1n sky130_fd_pr__cap_mim_m3_1 w=23.05 l=23.05

* grounded, 1 pF per output, the dominant pole of each cmfb loop
Xground_n1p n1p vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xground_n1n n1n vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xground_n2p n2p vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xground_n2n n2n vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xground_n3p n3p vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xground_n3n n3n vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* estimated bottom-plate parasitics, until the array is drawn
* The kit's MIM model has no bottom plate. Each met3 plate is taken 0.2 um larger than its MIM on
* every side, at Magic's met3-to-substrate figures (12.37 aF/um2 and 40.99 aF/um), about 0.9% of
* the MIM value. Grounded MIMs have their bottom plate on vss.
Cbottom_n1p n1p vss 81.8f
Cbottom_n1n n1n vss 81.8f
Cbottom_n2p n2p vss 46.0f
Cbottom_n2n n2n vss 46.0f
Cbottom_n3p n3p vss 79.9f
Cbottom_n3n n3n vss 79.9f

.ends capacitor_array
