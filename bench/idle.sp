jullowpass idle: supply current with test mode off, reference included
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
* The supply ramps up from 0 V, so the transient starts from the trivial operating point
* and reaches the filter's own by itself, settled well before 100 us (startup bench).
save vsupply#branch
tran 0.2u 150u
meas tran supply_avg avg vsupply#branch from=100u to=150u
let idd_ua = -supply_avg*1e6
print idd_ua
.endc
.end
