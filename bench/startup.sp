jullowpass startup: settling of every integrator node after a supply ramp
.include spice/jullowpass.spice
.param code=8 cm_offset=0 supply_start=0 supply_ramp=10u
.include bench/filter_fixture.spice
xdut vdd 0 iref inp inn outp outn vcm t0 t1 t2 t3 tm kick comp pd jullowpass
vtm tm_src 0 0
vkick kick_src 0 0
vpd pd_src 0 0
vsig sig 0 0

.control
set num_threads=1
save vdd vcm vsupply#branch xdut.n1p xdut.n1n xdut.n2p xdut.n2n outp outn
tran 0.1u 400u
wrdata startup.txt v(vdd) v(vcm) vsupply#branch v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n) v(outp) v(outn)
.endc
.end
