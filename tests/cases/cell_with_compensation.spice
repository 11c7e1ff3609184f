* a small cell in the shape of an extracted transconductor
.subckt other a b
R0 a b 1k
.ends
.subckt transconductor vdd vss inp inn outp outn
X0 d1 inp s1 vss sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58
+ w=20 l=1
X1 d2 inn s2 vss sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1
X2 s2 s1 s2 vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=9.02 ps=70.32 w=4 l=0.5
X3 s1 s2 s1 vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=9.02 ps=70.32 w=4 l=0.5
X4 s1 tail vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
X5 s1 s2 vss sky130_fd_pr__res_high_po w=0.69 l=6.26
C0 s1 vss 1.5f
.ends
