jullowpass kick source: kick charge, negative conductance, and the cell off with tm low

* supply, reference, tm and kick
* tm is high until 40 us. Kick pulses for 4 us once with tm high and once with tm low.
vsupply vdd 0 {vdd}
vmeter vdd vdd_kick 0
iref vdd iref 1u
vtm tm_src 0 pwl(0 {vdd} 40u {vdd} 40.01u 0)
xbuf_tm tm_src 0 0 vdd vdd tm sky130_fd_sc_hd__buf_1
vkick kick_src 0 pwl(0 0 10u 0 10.01u {vdd} 14u {vdd} 14.01u 0 60u 0 60.01u {vdd} 64u {vdd} 64.01u 0)
xbuf_kick kick_src 0 0 vdd vdd kick sky130_fd_sc_hd__buf_2
xbias vdd 0 iref tm 0 vcm vbn vbp vbc vbk vbq bias_generator

* node 1 held about vcm, differential voltage from vdiff
* The holding sources stand where node 1's capacitors would be, so their currents are the
* cell's output currents.
vdiff diff 0 0
ecommon common 0 vcm 0 1
ehold_p outp common diff 0 0.5
ehold_n outn common diff 0 -0.5
xkick vdd_kick 0 vbk kick tm outp outn kick_source

.control
set num_threads=1
save v(vdd) v(diff) i(vmeter) i(ehold_p) i(ehold_n)
tran 10n 80u 0 20n

* kick charge, into outp and out of outn, less the standing current before the kick
meas tran standing_p avg i(ehold_p) from=6u to=10u
meas tran standing_n avg i(ehold_n) from=6u to=10u
meas tran charge_p integ i(ehold_p) from=10u to=20u
meas tran charge_n integ i(ehold_n) from=10u to=20u
let kick_charge_pc = ((charge_p - standing_p*10u) - (charge_n - standing_n*10u))/2*1e12
let kick_common_charge_fc = ((charge_p - standing_p*10u) + (charge_n - standing_n*10u))*1e15
let standing_common_na = (standing_p + standing_n)*1e9
meas tran idd_kick avg i(vmeter) from=11u to=13u
meas tran idd_test avg i(vmeter) from=30u to=38u
let idd_kick_ua = idd_kick*1e6
let idd_test_ua = idd_test*1e6
echo "kick_charge_pc = $&kick_charge_pc"
echo "kick_common_charge_fc = $&kick_common_charge_fc"
echo "standing_common_na = $&standing_common_na"
echo "idd_kick_ua = $&idd_kick_ua"
echo "idd_test_ua = $&idd_test_ua"

* tm low, with kick high and then low
* Averages, because each kick edge couples a spike of a few uA into the held outputs.
meas tran idd_off_kick avg i(vmeter) from=61u to=63u
meas tran idd_off_idle avg i(vmeter) from=70u to=80u
meas tran out_p_off avg i(ehold_p) from=61u to=63u
meas tran out_n_off avg i(ehold_n) from=61u to=63u
let idd_off_na = 1e9*(abs(idd_off_kick) + abs(idd_off_idle) + abs(abs(idd_off_kick) - abs(idd_off_idle)))/2
let out_off_na = 1e9*(abs(out_p_off) + abs(out_n_off) + abs(abs(out_p_off) - abs(out_n_off)))/2
echo "idd_off_na = $&idd_off_na"
echo "out_off_na = $&out_off_na"

* current from outn into the node against the differential voltage, tm high and kick low
* A resistor from outp to outn would give a rising curve, so a falling one is a negative conductance.
dc vdiff -0.4 0.4 2m
let current = i(ehold_n)
wrdata kick_curve.txt current
.endc
.end
