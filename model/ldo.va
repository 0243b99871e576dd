`include "disciplines.vams"

module ldo(vin, vout, vref, gnd);
  inout vin, vout, vref, gnd;
  electrical vin, vout, vref, gnd;
  electrical a1, mg, x, gate, integ;

  // trim divider
  (* type="instance" *) parameter real code = 16 from [0:31];
  parameter real feedback_ratio = 0.6667 from (0:1);
  parameter real trim_step = 2.5e-3 from (0:inf);
  parameter real reference_nominal = 0.8 from (0:inf);
  (* type="instance" *) parameter real offset = 0;

  // error amplifier and a1
  parameter real amplifier_gm = 11e-6 from (0:inf);
  parameter real a1_conductance = 3e-6 from [0:inf);
  parameter real a1_capacitance = 0.3e-12 from (0:inf);
  parameter real mirror_current = 50e-6 from (0:inf);

  // current buffer
  parameter real miller_capacitance = 0.65e-12 from (0:inf);
  parameter real buffer_gm = 1.5e-3 from (0:inf);
  parameter real buffer_capacitance = 0.5e-12 from [0:inf);

  // auxiliary integrator, current at d per volt at vfb, and its time constant
  parameter real aux_gm = 1e-3 from (0:inf);
  parameter real aux_time = 10e-6 from (0:inf);

  // level shift to the gain stage's gate, and the sink's output conductance there
  parameter real shift_resistance = 50e3 from (0:inf);
  parameter real shift_capacitance = 2e-12 from (0:inf);
  parameter real shift_conductance = 1.5e-6 from [0:inf);
  parameter real gain_capacitance = 0.15e-12 from (0:inf);

  // gain stage, gm = gain_gm (i / gain_current) ^ gain_exponent
  parameter real gain_current = 200e-6 from (0:inf);
  parameter real gain_gm = 3.5e-3 from (0:inf);
  parameter real gain_exponent = 0.5 from [0:1);

  // diode and pass device
  parameter real gate_current = 200e-6 from (0:inf);
  parameter real gate_gm = 1e-3 from (0:inf);
  parameter real gate_exponent = 0.5 from [0:1);
  parameter real gate_capacitance = 2e-12 from (0:inf);
  parameter real gate_drain_capacitance = 0.5e-12 from [0:inf);
  parameter real mirror_ratio = 4 from (0:inf);
  parameter real mirror_ratio_slope = 0;
  parameter real pass_conductance = 10e-6 from [0:inf);
  parameter real pass_drop = 2.1 from (0:inf);
  parameter real bleed_conductance = 0.25e-3 from [0:inf);

  // numerical scales of the internal nodes
  parameter real floor_width = 1e-3;
  parameter real integ_unit = 1e-6;
  parameter real integ_capacitance = 1e-12;

  real ratio, vfb, error, i_cm, i_aux, i_mirror, i_mg, i_md, base, floor_arg;

  analog begin
    ratio = 1 / (1 / feedback_ratio + (code - 16) * trim_step / reference_nominal);
    vfb = ratio * V(vout, gnd);
    error = vfb - V(vref, gnd);

    // current buffer: cm into x, whose capacitance lumps the poles at x and d
    I(vout, x) <+ miller_capacitance * ddt(V(vout, x));
    I(x, gnd) <+ buffer_gm * V(x, gnd) + buffer_capacitance * ddt(V(x, gnd));
    i_cm = buffer_gm * V(x, gnd);

    // auxiliary integrator, aux_time d(i_aux)/dt + i_aux = aux_gm (error - offset), in units of integ_unit
    I(integ, gnd) <+ integ_capacitance * ddt(V(integ, gnd))
      + integ_capacitance / aux_time * (V(integ, gnd) - aux_gm / integ_unit * (error - offset));
    i_aux = integ_unit * V(integ, gnd);

    // mirror current cannot reverse
    floor_arg = (mirror_current - i_cm - i_aux) / (floor_width * mirror_current);
    if (floor_arg > 30)
      i_mirror = mirror_current - i_cm - i_aux;
    else
      i_mirror = floor_width * mirror_current * ln(1 + exp(floor_arg));

    // a1
    I(gnd, a1) <+ -amplifier_gm * error + i_mirror - mirror_current;
    I(a1, gnd) <+ a1_conductance * V(a1, gnd) + a1_capacitance * ddt(V(a1, gnd));

    // level shift, mg following a1 at dc less the share lost to the sink
    I(a1, mg) <+ V(a1, mg) / shift_resistance + shift_capacitance * ddt(V(a1, mg));
    I(mg, gnd) <+ shift_conductance * V(mg, gnd) + gain_capacitance * ddt(V(mg, gnd));

    // gain stage, large signal from its gm law, mg at 0 V for gain_current
    base = 1 + (1 - gain_exponent) * gain_gm / gain_current * V(mg, gnd);
    floor_arg = base / floor_width;
    if (floor_arg < 30)
      base = floor_width * ln(1 + exp(floor_arg)) + 1e-12;
    i_mg = gain_current * pow(base, 1 / (1 - gain_exponent));

    // diode at g, large signal from its gm law, gate holding the change of vsg
    base = 1 + (1 - gate_exponent) * gate_gm / gate_current * V(gate, gnd);
    floor_arg = base / floor_width;
    if (floor_arg < 30)
      base = floor_width * ln(1 + exp(floor_arg)) + 1e-12;
    i_md = gate_current * pow(base, 1 / (1 - gate_exponent));

    // g, with cgd of the pass device to vout
    I(gate, gnd) <+ i_md - i_mg + (gate_capacitance + gate_drain_capacitance) * ddt(V(gate, gnd))
      - gate_drain_capacitance * ddt(V(vin, vout));
    I(gnd, vout) <+ gate_drain_capacitance * ddt(V(vin, vout) - V(gate, gnd));

    // pass device and the standing load at vout
    I(vin, vout) <+ (mirror_ratio + mirror_ratio_slope * V(gate, gnd)) * i_md + pass_conductance * (V(vin, vout) - pass_drop);
    I(vout, gnd) <+ bleed_conductance * V(vout, gnd);
  end
endmodule
