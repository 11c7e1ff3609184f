jullowpass comparator: trip points, hysteresis, delay, and the cell held off with tm low

* supply, reference and tm
* tm is high until 300 us, then low with the input still above the trip point.
vsupply vdd 0 {vdd}
vmeter vdd vdd_comparator 0
iref vdd iref 1u
vtm tm_src 0 pwl(0 {vdd} 300u {vdd} 300.01u 0)
xbuf_tm tm_src 0 0 vdd vdd tm sky130_fd_sc_hd__buf_1
xbias vdd 0 iref tm 0 vcm vbn vbp vbc vbk vbq bias_generator

* differential input about vcm through 10 kOhm per side
* Two slow ramps over +-30 mV find the trip points, then steps of -20 to +20 mV and back
* with 10 ns edges give the delays.
vsig sig 0 pwl(0 -30m 20u -30m 120u 30m 220u -30m 230u -20m 240u -20m 240.01u 20m 260u 20m 260.01u -20m
+ 280u -20m 280.01u 20m)
ecommon common 0 vcm 0 1
esig_p drive_p common sig 0 0.5
esig_n drive_n common sig 0 -0.5
rsource_p drive_p inp 10k
rsource_n drive_n inn 10k

* cell and its next stage
xcomparator vdd_comparator 0 inp inn tm vbq out comparator
xbuf out 0 0 vdd vdd comp sky130_fd_sc_hd__buf_2
cload comp 0 5f

.control
set num_threads=1
save v(out) v(sig) v(inp) v(inn) v(vdd) i(vmeter)
tran 10n 340u 0 20n

* trip points and hysteresis
let vin = v(inp) - v(inn)
let half = v(vdd)/2
meas tran t_high when v(out)=half rise=1 from=20u to=120u
meas tran t_low when v(out)=half fall=1 from=120u to=220u
meas tran trip_high find vin at=t_high
meas tran trip_low find vin at=t_low
let trip_high_mv = trip_high*1e3
let trip_low_mv = trip_low*1e3
let hysteresis_mv = trip_high_mv - trip_low_mv
let offset_mv = (trip_high_mv + trip_low_mv)/2
echo "trip_high_mv = $&trip_high_mv"
echo "trip_low_mv = $&trip_low_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"

* delay from the input's zero crossing to out at half supply
meas tran t_step_up when vin=0 rise=1 from=239u to=250u
meas tran t_out_up when v(out)=half rise=1 from=239u to=259u
meas tran t_step_down when vin=0 fall=1 from=259u to=270u
meas tran t_out_down when v(out)=half fall=1 from=259u to=279u
let delay_rise_ns = (t_out_up - t_step_up)*1e9
let delay_fall_ns = (t_out_down - t_step_down)*1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"

* supply current with out high, out low and tm low
meas tran idd_high avg i(vmeter) from=250u to=258u
meas tran idd_low avg i(vmeter) from=270u to=278u
meas tran idd_off avg i(vmeter) from=330u to=340u
meas tran out_off max v(out) from=330u to=340u
let idd_high_ua = idd_high*1e6
let idd_low_ua = idd_low*1e6
let idd_off_na = idd_off*1e9
let out_off_uv = out_off*1e6
echo "idd_high_ua = $&idd_high_ua"
echo "idd_low_ua = $&idd_low_ua"
echo "idd_off_na = $&idd_off_na"
echo "out_off_uv = $&out_off_uv"
.endc
.end
