* Whole-filter test fixture, included by every filter bench
*
* A deck places the filter (xdut), sets code, cm_offset, supply_start and supply_ramp with .param, and
* drives node sig (the differential input), tm_src, kick_src and pd_src with its own
* sources. The supply starts at supply_start times vdd.

.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}

* supply and reference
vsupply vdd 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
iref vdd iref 1u


* input common mode from vcm through a follower, signal through 10 kOhm per side
ecm cm_follow 0 vcm 0 1
vcm_offset cm_in cm_follow {cm_offset}
esig_p drive_p cm_in sig 0 0.5
esig_n drive_n cm_in sig 0 -0.5
rsource_p drive_p inp 10k
rsource_n drive_n inn 10k

* static digital pins through standard cells
vbit0 bit0_src 0 {vdd*bit0}
vbit1 bit1_src 0 {vdd*bit1}
vbit2 bit2_src 0 {vdd*bit2}
vbit3 bit3_src 0 {vdd*bit3}
xbuf0 bit0_src 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1
xbuf1 bit1_src 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
xbuf2 bit2_src 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
xbuf3 bit3_src 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
xbuf_tm tm_src 0 0 vdd vdd tm sky130_fd_sc_hd__buf_1
xbuf_kick kick_src 0 0 vdd vdd kick sky130_fd_sc_hd__buf_1
xbuf_pd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1

* output load, the ADC driver's input
cload_p outp 0 1p
cload_n outn 0 1p
cload_comp comp 0 5f
