// ----------------------------------------------------------------------
//  tripler.sv
//  Averaged switched-capacitor tripler and its losses
// ----------------------------------------------------------------------

module tripler;

  localparam real RATIO = 3.0;

  real rssl_ohm_hz;
  real rfsl_ohm;
  real rstor_ohm;
  real e_bp_j;
  real e_drive_j;
  real v_quote_v;

  // The per-cycle energies are quoted at the cell's full-light
  // maximum-power voltage (v_quote_v) and scale with Vcell squared,
  // because both are charge moved at the cell voltage.
  task automatic configure(input real rssl, input real rfsl, input real rstor,
                           input real bottom_plate, input real drive,
                           input real quote);
    rssl_ohm_hz = rssl;
    rfsl_ohm    = rfsl;
    rstor_ohm   = rstor;
    e_bp_j      = bottom_plate;
    e_drive_j   = drive;
    v_quote_v   = quote;
  endtask

  // ------------------------------------------------------------------
  //  Output impedance
  // ------------------------------------------------------------------

  // Rout = sqrt(Rssl^2 + Rfsl^2), Rssl = rssl_ohm_hz / f
  function automatic real rout(input real period);
    real slow;
    slow = rssl_ohm_hz * period;
    return $sqrt(slow * slow + rfsl_ohm * rfsl_ohm);
  endfunction

  // Current into the storage pin. The control draw leaves at the pin,
  // so the series resistor carries the difference.
  function automatic real output_current(input real vcell, input real vstor,
                                         input real period, input real control_a);
    return (RATIO * vcell - vstor + rstor_ohm * control_a)
           / (rout(period) + rstor_ohm);
  endfunction

  // ------------------------------------------------------------------
  //  Losses drawn from the cell
  // ------------------------------------------------------------------

  function automatic real bottom_plate_power(input real vcell, input real period);
    return e_bp_j * (vcell / v_quote_v) * (vcell / v_quote_v) / period;
  endfunction

  function automatic real drive_power(input real vcell, input real period);
    return e_drive_j * (vcell / v_quote_v) * (vcell / v_quote_v) / period;
  endfunction

  // Losses as currents: P = E (V / Vq)^2 f, so I = E V f / Vq^2
  function automatic real input_current(input real vcell, input real out_a,
                                        input real period, input bit main_on,
                                        input bit replica_on);
    real per_volt, amps;
    per_volt = vcell / (v_quote_v * v_quote_v * period);
    amps     = 0.0;
    if (main_on)    amps += RATIO * out_a + e_bp_j * per_volt;
    if (replica_on) amps += e_drive_j * per_volt;
    return amps;
  endfunction

endmodule
