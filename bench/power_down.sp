jullowpass power-down: supply current held in power-down, wake-up, and node 2 after power-down in test mode

.include spice/jullowpass.spice
.param code=8 cm_offset=0 supply_start=1 supply_ramp=1u

* Trapezoidal integration kept an undamped point-to-point ring of 6 uA in the supply current
* after the pd edge at slow_cold, at the bench's fixed 0.1 us step, with the nodes still to
* 30 uV. Gear's method damps it.
.option method=gear
.include bench/filter_fixture.spice
xdut vdd 0 iref inp inn outp outn vcm t0 t1 t2 t3 tm kick comp pd jullowpass
vsig sig 0 0
vkick kick_src 0 0

* pd high until 40 us, then low; tm is low for the first run and high for the second
.param tm_high=0
vtm tm_src 0 {vdd*tm_high}
vpd pd_src 0 pwl(0 {vdd} 40u {vdd} 40.01u 0)

.control
set num_threads=1
save vdd pd vcm vsupply#branch xdut.n1p xdut.n1n xdut.n2p xdut.n2n outp outn
tran 0.1u 140u
meas tran pd_avg avg vsupply#branch from=20u to=40u
let pd_current_na = -pd_avg*1e9
echo "pd_current_na = $&pd_current_na"
wrdata wake_up.txt v(vdd)-v(pd) v(vcm) vsupply#branch v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n) v(outp) v(outn)

* tm high through power-down and after it
alterparam tm_high=1
reset
tran 0.1u 80u
meas tran pd_test_avg avg vsupply#branch from=20u to=40u
let pd_test_current_na = -pd_test_avg*1e9
echo "pd_test_current_na = $&pd_test_current_na"
let first = tran1.pd_current_na
let pd_current_ua = (first + pd_test_current_na + abs(first - pd_test_current_na))/2e3
echo "pd_current_ua = $&pd_current_ua"
let ring = abs(v(xdut.n2p) - v(xdut.n2n))
meas tran ring_peak max ring from=40u to=80u
let wake_ring_mv = ring_peak*1e3
echo "wake_ring_mv = $&wake_ring_mv"
.endc
.end
