// ----------------------------------------------------------------------
//  pv_cell.sv
//  Single-diode cell, main or pilot
// ----------------------------------------------------------------------

module pv_cell;

  localparam int NEWTON_STEPS = 60;
  localparam int SEARCH_STEPS = 80;
  localparam real CURRENT_TOL = 1e-13;
  localparam real VOLTAGE_TOL = 1e-12;
  localparam real GOLDEN      = 0.6180339887498949;

  real iph_a;
  real i0_a;
  real n_vt;
  real rs_ohm;
  real rsh_ohm;
  real guess_a;

  // ------------------------------------------------------------------
  //  Set-up
  // ------------------------------------------------------------------

  // The pilot is the same cell at a fraction of the area. Currents scale
  // with the area and resistances against it, so Voc is unchanged.
  task automatic configure(input real iph, input real i0, input real n,
                           input real thermal_v, input real rs,
                           input real rsh, input real area);
    iph_a   = iph * area;
    i0_a    = i0 * area;
    n_vt    = n * thermal_v;
    rs_ohm  = rs / area;
    rsh_ohm = rsh / area;
    guess_a = 0.0;
  endtask

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // ------------------------------------------------------------------
  //  Terminal current
  // ------------------------------------------------------------------

  // I = L Iph - I0 (exp((V + I Rs) / n Vt) - 1) - (V + I Rs) / Rsh
  function automatic real balance(input real volts, input real amps,
                                  input real light);
    real junction;
    junction = volts + amps * rs_ohm;
    return light * iph_a - i0_a * ($exp(junction / n_vt) - 1.0)
           - junction / rsh_ohm - amps;
  endfunction

  // The balance falls with the current, so Newton runs inside a bracket
  // and bisects whenever a step would leave it.
  function automatic real current(input real volts, input real light);
    real low, high, amps, value, slope, next;
    int  step;
    low  = -magnitude(volts) / rs_ohm - 1e-3;
    high = light * iph_a + i0_a + magnitude(volts) / rsh_ohm + 1e-6;
    amps = (guess_a > low && guess_a < high) ? guess_a : 0.5 * (low + high);

    for (step = 0; step < NEWTON_STEPS; step++) begin
      value = balance(volts, amps, light);
      if (value > 0.0) low = amps;
      else             high = amps;
      slope = -i0_a * rs_ohm / n_vt * $exp((volts + amps * rs_ohm) / n_vt)
              - rs_ohm / rsh_ohm - 1.0;
      next = amps - value / slope;
      if (next <= low || next >= high) next = 0.5 * (low + high);
      if (magnitude(next - amps) < CURRENT_TOL) begin
        guess_a = next;
        return next;
      end
      amps = next;
    end
    $fatal(1, "pv_cell: no current found at %g V, light %g", volts, light);
    return 0.0;
  endfunction

  // ------------------------------------------------------------------
  //  Open-circuit voltage
  // ------------------------------------------------------------------

  function automatic real open_circuit(input real light);
    real low, high, volts, value, slope, next;
    int  step;
    if (light <= 0.0) return 0.0;
    low   = 0.0;
    high  = n_vt * $ln(1.0 + light * iph_a / i0_a);
    volts = 0.5 * high;

    for (step = 0; step < NEWTON_STEPS; step++) begin
      value = light * iph_a - i0_a * ($exp(volts / n_vt) - 1.0) - volts / rsh_ohm;
      if (value > 0.0) low = volts;
      else             high = volts;
      slope = -i0_a / n_vt * $exp(volts / n_vt) - 1.0 / rsh_ohm;
      next  = volts - value / slope;
      if (next <= low || next >= high) next = 0.5 * (low + high);
      if (magnitude(next - volts) < VOLTAGE_TOL) return next;
      volts = next;
    end
    $fatal(1, "pv_cell: no open-circuit voltage at light %g", light);
    return 0.0;
  endfunction

  // ------------------------------------------------------------------
  //  Maximum-power point
  // ------------------------------------------------------------------

  task automatic max_power(input real light, output real vmp, output real pmp);
    real low, high, left, right, p_left, p_right;
    int  step;
    low   = 0.0;
    high  = open_circuit(light);
    left  = high - GOLDEN * (high - low);
    right = low + GOLDEN * (high - low);
    p_left  = left * current(left, light);
    p_right = right * current(right, light);

    for (step = 0; step < SEARCH_STEPS; step++) begin
      if (p_left > p_right) begin
        high    = right;
        right   = left;
        p_right = p_left;
        left    = high - GOLDEN * (high - low);
        p_left  = left * current(left, light);
      end else begin
        low     = left;
        left    = right;
        p_left  = p_right;
        right   = low + GOLDEN * (high - low);
        p_right = right * current(right, light);
      end
    end
    vmp = 0.5 * (low + high);
    pmp = vmp * current(vmp, light);
  endtask

endmodule
