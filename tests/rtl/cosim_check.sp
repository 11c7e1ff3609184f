test_controller in ngspice through d_cosim
.param vdd=1.8
vdd vdd 0 {vdd}

* clock, reset and test_mode
vclk clk 0 pulse(0 {vdd} 500n 10n 10n 490n 1u)
vrst rst_n 0 pwl(0 0 2.3u 0 2.31u {vdd})
vtm tm 0 pwl(0 0 10.3u 0 10.31u {vdd} 600.3u {vdd} 600.31u 0)

* comparator stand-in at 78 kHz
vcomp comp 0 pulse(0 {vdd} 17.77u 20n 20n 6.39u 12.82u)

* logic
* Each input bridge has in_low equal to in_high. A band between them would give
* an X on every edge, which Icarus takes as a second posedge.
abridge [clk rst_n tm comp] [dclk drst_n dtm dcomp] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
acontroller [dclk drst_n dtm dcomp] [dkick dsdo dvalid ddone] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/test_controller.vvp"]
aback [dkick dsdo dvalid ddone] [kick sdo sdo_valid done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
ckick kick 0 5f
csdo sdo 0 5f
cvalid sdo_valid 0 5f
cdone done 0 5f

.control
set num_threads=1
save v(kick) v(sdo) v(sdo_valid) v(done)
tran 20n 610u
let threshold = 0.9
meas tran kick_rise when v(kick)=threshold rise=1
meas tran kick_fall when v(kick)=threshold fall=1
meas tran valid_rise when v(sdo_valid)=threshold rise=1
meas tran valid_fall when v(sdo_valid)=threshold fall=1
meas tran done_fall when v(done)=threshold fall=1
let kick_us = (kick_fall - kick_rise) * 1e6
let frame_us = (valid_fall - valid_rise) * 1e6

* read the frame one bit per clock
let count = 0
let span = 0
let index = 0
while index < 20
  let sample_time = valid_rise + (index + 0.5) * 1u
  meas tran level find v(sdo) at=$&sample_time
  if index < 10
    let count = 2 * count + (level gt threshold)
  else
    let span = 2 * span + (level gt threshold)
  end
  let index = index + 1
end
echo "kick_us = $&kick_us"
echo "frame_us = $&frame_us"
echo "count = $&count"
echo "span = $&span"
.endc
.end
