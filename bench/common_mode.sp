jullowpass common_mode: common-mode error of the integrator nodes at the operating point
.include spice/jullowpass.spice
.param code=8 cm_offset=0 supply_start=1 supply_ramp=1u
.include bench/filter_fixture.spice
xdut vdd 0 iref inp inn outp outn vcm t0 t1 t2 t3 tm kick comp jullowpass
vtm tm_src 0 0
vkick kick_src 0 0
vsig sig 0 0

.control
set num_threads=1
op
let node1_mv = 1000*((v(xdut.n1p)+v(xdut.n1n))/2 - v(vcm))
let node2_mv = 1000*((v(xdut.n2p)+v(xdut.n2n))/2 - v(vcm))
let node3_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))
compose errors values node1_mv node2_mv node3_mv
let cm_error_mv = vecmax(abs(errors))
print node1_mv node2_mv node3_mv v(vcm) xdut.vcmfb1 xdut.vcmfb2 xdut.vcmfb3
print cm_error_mv
.endc
.end
