// Real-number model of the jullowpass ladder, its test-mode oscillator and the comparator. Voltages and
// currents are differential, and each node obeys C dv/dt = i with the cells' Gm(v) v currents. The state
// advances by classical Runge-Kutta on a fixed 10 ns step, with parameters from block runs at one corner.
// While pd is high every node is held at zero, whatever tm is, and the comparator is off.
module jullowpass_model (
    input  real        vin,
    input  logic [3:0] trim,
    input  logic       tm,
    input  logic       kick,
    input  logic       pd,
    output real        vout,
    output real        vnode2,
    output logic       comp
);
  timeunit 1ns;
  timeprecision 1ps;

  localparam real step = 10e-9;
  localparam real phase_frequency = 100e3;
  localparam real pi = 3.14159265358979;

  // block parameters
  real k0 [0:15];
  real k2 [0:15];
  real g_on, g_off, excess_phase, c_in, c_out, c_in_off, c_out_off;
  real c_array1, c_array2, c_array3, c_bridge, c_wire1, c_wire2, c_wire3, c_load;
  real kick_current, kick_conductance, kick_limit;
  real trip_high, trip_low, delay_rise, delay_fall;

  // derived once, the node capacitances for normal and test mode
  real tau, kick_cubic, c11, c13, c33, c22, c11_test, c22_test, c33_test;

  // state
  real v1, v2, v3;
  real slope1, slope2, slope3;
  real vin_last;
  logic decision;
  int generation;

  function automatic real parameter_value(input string name, input string file);
    int fd, words;
    string line, key, rest;
    real value;
    bit found;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open %s", file);
    found = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      key = "";
      rest = "";
      words = $sscanf(line, "%s %f %s", key, value, rest);
      if (words <= 0 || key.len() == 0 || key.substr(0, 0) == "#") continue;
      if (words != 2) $fatal(1, "model parameters: unparsed line in %s: %s", file, line);
      if (key == name) begin
        if (found) $fatal(1, "model parameters: %s is given twice in %s", name, file);
        found = 1;
        parameter_value = value;
      end
    end
    $fclose(fd);
    if (!found) $fatal(1, "model parameters: %s is missing from %s", name, file);
  endfunction

  // transconductor with the first-order term of its excess phase
  function automatic real transconductor(input int code, input real v, input real dv);
    return (k0[code] + k2[code] * v * v) * (v - tau * dv);
  endfunction

  // kick source in test mode, a cubic whose describing function crosses zero at kick_limit
  function automatic real negative_conductance(input real v);
    return (kick_conductance + kick_cubic * v * v) * v;
  endfunction

  task automatic derivative(
      input int code, input bit test, input bit kicking, input real input_voltage, input real input_slope,
      input real x1, input real x2, input real x3,
      output real d1, output real d2, output real d3);
    real i1, i2, i3, det, k11, k22, k33;

    // node 1: G_in, G_s, G_21
    i1 = - transconductor(code, x2, slope2) - (test ? 2 * g_off + g_on : 3 * g_on) * x1;
    if (!test) i1 += transconductor(code, input_voltage, input_slope) - transconductor(code, x1, slope1);
    else i1 += (kicking ? kick_current : 0.0) - negative_conductance(x1);

    // node 2: G_12, G_32
    i2 = transconductor(code, x1, slope1) - (test ? g_off + g_on : 2 * g_on) * x2;
    if (!test) i2 -= transconductor(code, x3, slope3);

    // node 3: G_23, G_l
    i3 = - transconductor(code, x3, slope3) - (test ? g_off + g_on : 2 * g_on) * x3;
    if (!test) i3 += transconductor(code, x2, slope2);

    // nodes 1 and 3 share the bridging capacitor
    k11 = test ? c11_test : c11;
    k22 = test ? c22_test : c22;
    k33 = test ? c33_test : c33;
    det = k11 * k33 - c13 * c13;
    d1 = (k33 * i1 - c13 * i3) / det;
    d3 = (k11 * i3 - c13 * i1) / det;
    d2 = i2 / k22;
  endtask

  // Each new decision or a fall of tm cancels any change still waiting for its delay.
  task automatic drive_comp(input logic level, input real delay, input int mine);
    fork
      begin
        #(delay * 1e9);
        if (generation == mine) comp = level;
      end
    join_none
  endtask

  initial begin
    string file;
    if (!$value$plusargs("model_params=%s", file)) $fatal(1, "model parameters: +model_params=FILE is not given");

    for (int code = 0; code < 16; code++) begin
      k0[code] = parameter_value($sformatf("k0_code%0d", code), file);
      k2[code] = parameter_value($sformatf("k2_code%0d", code), file);
    end
    g_on = parameter_value("g_out", file);
    g_off = parameter_value("g_out_off", file);
    excess_phase = parameter_value("excess_phase", file);
    c_in = parameter_value("c_in", file);
    c_out = parameter_value("c_out", file);
    c_in_off = parameter_value("c_in_off", file);
    c_out_off = parameter_value("c_out_off", file);
    c_array1 = parameter_value("c_array1", file);
    c_array2 = parameter_value("c_array2", file);
    c_array3 = parameter_value("c_array3", file);
    c_bridge = parameter_value("c_bridge", file);
    c_wire1 = parameter_value("c_wire1", file);
    c_wire2 = parameter_value("c_wire2", file);
    c_wire3 = parameter_value("c_wire3", file);
    c_load = parameter_value("c_load", file);
    kick_current = parameter_value("kick_current", file);
    kick_conductance = parameter_value("kick_conductance", file);
    kick_limit = parameter_value("kick_limit", file);
    trip_high = parameter_value("trip_high", file);
    trip_low = parameter_value("trip_low", file);
    delay_rise = parameter_value("delay_rise", file);
    delay_fall = parameter_value("delay_fall", file);

    tau = excess_phase / (2 * pi * phase_frequency);
    kick_cubic = -4 * kick_conductance / (3 * kick_limit * kick_limit);

    // Grounded capacitance per side counts half towards a node's differential value. The array's
    // node 1 and node 3 values already hold half of the bridge, which joins like-signed sides.
    c11 = c_array1 + (3 * c_out + 2 * c_in + c_wire1) / 2;
    c22 = c_array2 + (2 * c_out + 2 * c_in + c_wire2) / 2;
    c33 = c_array3 + (2 * c_out + 2 * c_in + c_wire3 + c_load) / 2;
    c13 = -c_bridge / 2;

    // Test mode turns off G_in, G_s, G_23 and G_32, whose terminals then carry the off cell's
    // capacitance: G_s's input and the outputs of G_in and G_s on node 1, G_23's input and
    // G_32's output on node 2, and the other two terminals of G_23 and G_32 on node 3.
    c11_test = c_array1 + (c_out + 2 * c_out_off + c_in + c_in_off + c_wire1) / 2;
    c22_test = c_array2 + (c_out + c_out_off + c_in + c_in_off + c_wire2) / 2;
    c33_test = c_array3 + (c_out + c_out_off + c_in + c_in_off + c_wire3 + c_load) / 2;

    v1 = 0;
    v2 = 0;
    v3 = 0;
    slope1 = 0;
    slope2 = 0;
    slope3 = 0;
    vin_last = 0;
    decision = 0;
    generation = 0;
    comp = 0;
    vout = 0;
    vnode2 = 0;
  end

  always #(step * 1e9) begin
    int code;
    bit test, kicking, powered_down;
    real a1, a2, a3, b1, b2, b3, e1, e2, e3, f1, f2, f3;
    real input_slope, last2, crossing;

    if ($isunknown(trim)) $fatal(1, "jullowpass_model: trim is unknown at %0t", $realtime);
    code = trim;
    powered_down = (pd === 1'b1);
    test = (tm === 1'b1) && !powered_down;
    kicking = (kick === 1'b1);
    input_slope = (vin - vin_last) / step;
    last2 = v2;

    // one Runge-Kutta step, input held over the step
    derivative(code, test, kicking, vin, input_slope, v1, v2, v3, a1, a2, a3);
    derivative(code, test, kicking, vin, input_slope,
               v1 + a1 * step / 2, v2 + a2 * step / 2, v3 + a3 * step / 2, b1, b2, b3);
    derivative(code, test, kicking, vin, input_slope,
               v1 + b1 * step / 2, v2 + b2 * step / 2, v3 + b3 * step / 2, e1, e2, e3);
    derivative(code, test, kicking, vin, input_slope,
               v1 + e1 * step, v2 + e2 * step, v3 + e3 * step, f1, f2, f3);
    slope1 = (a1 + 2 * b1 + 2 * e1 + f1) / 6;
    slope2 = (a2 + 2 * b2 + 2 * e2 + f2) / 6;
    slope3 = (a3 + 2 * b3 + 2 * e3 + f3) / 6;
    v1 += slope1 * step;
    v2 += slope2 * step;
    v3 += slope3 * step;
    vin_last = vin;

    // power-down holds every node
    if (powered_down) begin
      v1 = 0;
      v2 = 0;
      v3 = 0;
      slope1 = 0;
      slope2 = 0;
      slope3 = 0;
    end

    vout = v3;
    vnode2 = v2;

    // comparator on node 2, the crossing placed within the step
    if (!test) begin
      if (decision || comp) generation++;
      decision = 0;
      comp = 0;
    end else if (!decision && v2 > trip_high) begin
      decision = 1;
      generation++;
      crossing = (v2 - trip_high) / (v2 - last2) * step;
      drive_comp(1'b1, delay_rise > crossing ? delay_rise - crossing : 0.0, generation);
    end else if (decision && v2 < trip_low) begin
      decision = 0;
      generation++;
      crossing = (v2 - trip_low) / (v2 - last2) * step;
      drive_comp(1'b0, delay_fall > crossing ? delay_fall - crossing : 0.0, generation);
    end
  end
endmodule
