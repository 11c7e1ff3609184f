jullowpass ac: passband edge and 10 kHz tone gain at the mid trim code
.include spice/jullowpass.spice
.param code=8 cm_offset=0 supply_start=1 supply_ramp=1u
.include bench/filter_fixture.spice
xdut vdd 0 iref inp inn outp outn vcm t0 t1 t2 t3 tm kick comp jullowpass
vtm tm_src 0 0
vkick kick_src 0 0
vsig sig 0 dc 0 ac 1 sin(0 0.2 10k)

.control
set num_threads=1
save outp outn
op

* magnitude response
ac dec 100 1 20meg
let gain = db(v(outp)-v(outn))
meas ac dc_gain_db find gain at=1
let deviation = gain - dc_gain_db
meas ac edge_hz when deviation=-0.5 fall=last
let edge_khz = edge_hz/1000
print dc_gain_db edge_khz

* 10 kHz tone, 400 mVpp differential in
tran 0.1u 500u
let vout = v(outp)-v(outn)
meas tran out_max max vout from=300u to=500u
meas tran out_min min vout from=300u to=500u
let tone_gain_db = db((out_max-out_min)/0.4)
print tone_gain_db
.endc
.end
