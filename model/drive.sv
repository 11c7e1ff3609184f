// Stimulus and recording for the model bench and the model records
module model_drive;
  timeunit 1ns;
  timeprecision 1ps;

  localparam real step = 10e-9;
  localparam real pi = 3.14159265358979;
  localparam real impulse_at = 1e-6;
  localparam real tm_rise = 10e-6;
  localparam real kick_start = tm_rise + 2.5e-6;
  localparam real kick_length = 4e-6;

  real vin, vout, vnode2;
  logic [3:0] trim;
  logic tm, kick, comp;
  string mode, samples_file, changes_file;
  int samples, changes, every, code;
  real amplitude, frequency, stop, record_from;

  logic pd = 1'b0;

  jullowpass_model dut (.vin, .trim, .tm, .kick, .pd, .vout, .vnode2, .comp);

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model_drive: +%s= is not given", name);
    return value;
  endfunction

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_drive: +mode= is not given");
    if (!$value$plusargs("samples=%s", samples_file)) $fatal(1, "model_drive: +samples= is not given");
    if (!$value$plusargs("trim=%d", code)) $fatal(1, "model_drive: +trim= is not given");
    if (!$value$plusargs("every=%d", every)) every = 1;
    stop = required("stop");
    record_from = required("record_from");
    amplitude = 0;
    frequency = 0;
    if (mode == "impulse" || mode == "sine") amplitude = required("amplitude");
    if (mode == "sine") frequency = required("frequency");
    if (mode == "test") begin
      if (!$value$plusargs("changes=%s", changes_file)) $fatal(1, "model_drive: +changes= is not given");
      changes = $fopen(changes_file, "w");
      if (changes == 0) $fatal(1, "model_drive: cannot write %s", changes_file);
    end else if (mode != "impulse" && mode != "sine") begin
      $fatal(1, "model_drive: unknown mode %s", mode);
    end
    samples = $fopen(samples_file, "w");
    if (samples == 0) $fatal(1, "model_drive: cannot write %s", samples_file);

    trim = code[3:0];
    tm = 0;
    kick = 0;
    vin = 0;
  end

  // Inputs change half a step before the model's update, so each one is held over exactly one step.
  initial begin
    longint count;
    real now;
    #(step * 0.5e9);
    count = 0;
    forever begin
      now = $realtime * 1e-9 + step / 2;
      if (mode == "impulse") vin = (now > impulse_at + step / 2 && now < impulse_at + step * 1.5) ? amplitude : 0.0;
      else if (mode == "sine") vin = amplitude * $sin(2 * pi * frequency * now);
      else begin
        tm = (now > tm_rise);
        kick = (now > kick_start && now < kick_start + kick_length);
      end
      if (now - step >= record_from && count % every == 0)
        $fdisplay(samples, "%.9e %.12e %.12e", now - step, vout, vnode2);
      count++;
      if (now >= stop) begin
        $fclose(samples);
        if (mode == "test") $fclose(changes);
        $finish;
      end
      #(step * 1e9);
    end
  end

  always @(comp) if (mode == "test" && $realtime > 0) $fdisplay(changes, "%.9e %0d", $realtime * 1e-9, comp);
endmodule
