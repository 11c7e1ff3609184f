* jullowpass integrating capacitors

.subckt capacitor_array n1p n1n n2p n2n n3p n3n vss

* Values are set for Gm = 6.60 uS at code 8, typical. Each node's differential total counts half of
* its grounded capacitance, half of the input and output capacitance of the transconductors on it
* (50.6 fF and 17.5 fF per side each) and, on node 3, half of the 1 pF output load. Every floating
* value is split into anti-parallel halves so both sides carry the same bottom plates.
* Every capacitor is built from one 9.98 um unit, 0.2068 pF in the kit's model and about 0.215 pF
* with the plate fringe that extraction adds. Each unit is listed as it sits in the slots of
* layout/capacitor_array.tcl, so the layout matches device for device. The wiring gives each
* output 0.27 to 0.49 pF to vss, so the grounded MIM is only 4 or 5 units.

* node 1, 70 units, 14.48 pF floating
Xnode1_a1 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a2 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a3 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a4 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a5 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a6 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a7 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a8 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a9 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a10 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a11 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a12 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a13 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a14 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a15 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a16 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a17 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a18 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a19 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a20 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a21 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a22 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a23 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a24 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a25 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a26 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a27 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a28 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a29 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a30 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a31 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a32 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a33 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a34 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_a35 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b1 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b2 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b3 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b4 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b5 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b6 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b7 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b8 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b9 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b10 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b11 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b12 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b13 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b14 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b15 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b16 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b17 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b18 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b19 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b20 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b21 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b22 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b23 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b24 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b25 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b26 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b27 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b28 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b29 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b30 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b31 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b32 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b33 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b34 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode1_b35 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98

* node 2, 46 units, 9.51 pF floating
Xnode2_a1 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a2 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a3 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a4 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a5 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a6 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a7 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a8 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a9 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a10 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a11 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a12 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a13 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a14 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a15 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a16 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a17 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a18 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a19 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a20 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a21 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a22 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_a23 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b1 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b2 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b3 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b4 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b5 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b6 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b7 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b8 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b9 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b10 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b11 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b12 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b13 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b14 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b15 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b16 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b17 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b18 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b19 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b20 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b21 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b22 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode2_b23 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98

* node 3, 68 units, 14.06 pF floating
Xnode3_a1 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a2 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a3 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a4 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a5 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a6 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a7 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a8 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a9 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a10 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a11 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a12 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a13 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a14 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a15 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a16 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a17 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a18 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a19 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a20 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a21 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a22 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a23 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a24 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a25 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a26 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a27 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a28 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a29 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a30 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a31 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a32 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a33 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_a34 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b1 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b2 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b3 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b4 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b5 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b6 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b7 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b8 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b9 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b10 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b11 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b12 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b13 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b14 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b15 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b16 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b17 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b18 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b19 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b20 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b21 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b22 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b23 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b24 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b25 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b26 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b27 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b28 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b29 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b30 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b31 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b32 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b33 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xnode3_b34 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98

* bridge, 2.07 pF single-ended between like-signed outputs of nodes 1 and 3, 5 units a half
Xbridge_p_a1 n1p n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_p_a2 n1p n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_p_a3 n1p n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_p_a4 n1p n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_p_a5 n1p n3p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_p_b1 n3p n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_p_b2 n3p n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_p_b3 n3p n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_p_b4 n3p n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_p_b5 n3p n1p sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_n_a1 n1n n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_n_a2 n1n n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_n_a3 n1n n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_n_a4 n1n n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_n_a5 n1n n3n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_n_b1 n3n n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_n_b2 n3n n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_n_b3 n3n n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_n_b4 n3n n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xbridge_n_b5 n3n n1n sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98

* grounded, 5 units (1.03 pF) on each output of nodes 1 and 2 and 4 (0.83 pF) on node 3,
* with the wiring the dominant pole of each cmfb loop
Xground_n1p_1 n1p vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n1p_2 n1p vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n1p_3 n1p vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n1p_4 n1p vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n1p_5 n1p vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n1n_1 n1n vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n1n_2 n1n vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n1n_3 n1n vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n1n_4 n1n vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n1n_5 n1n vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n2p_1 n2p vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n2p_2 n2p vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n2p_3 n2p vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n2p_4 n2p vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n2p_5 n2p vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n2n_1 n2n vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n2n_2 n2n vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n2n_3 n2n vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n2n_4 n2n vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n2n_5 n2n vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n3p_1 n3p vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n3p_2 n3p vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n3p_3 n3p vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n3p_4 n3p vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n3n_1 n3n vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n3n_2 n3n vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n3n_3 n3n vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xground_n3n_4 n3n vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98

* dummies, the ring and two slots inside, both plates on vss
Xdummy1 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy2 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy3 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy4 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy5 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy6 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy7 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy8 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy9 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy10 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy11 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy12 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy13 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy14 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy15 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy16 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy17 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy18 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy19 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy20 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy21 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy22 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy23 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy24 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy25 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy26 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy27 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy28 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy29 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy30 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy31 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy32 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy33 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy34 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy35 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy36 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy37 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy38 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy39 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy40 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy41 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy42 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy43 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy44 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy45 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy46 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy47 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy48 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy49 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy50 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy51 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy52 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy53 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy54 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy55 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy56 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy57 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy58 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy59 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy60 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy61 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy62 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy63 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy64 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy65 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy66 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy67 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xdummy68 vss vss sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98

.ends capacitor_array
