// ----------------------------------------------------------------------
//  roltrip_macro.sv
//  Cell, tripler, rate loop and start-up of one macro
// ----------------------------------------------------------------------

module roltrip_macro;

  pv_cell     main_cell ();
  pv_cell     pilot ();
  cell_node   node ();
  tripler     stage ();
  rate_loop   loop ();
  startup     control ();

  real k_fraction;
  real p_ctrl_w;
  real p_idle_w;
  real vmp_full_v;

  real light_seen;
  real vpilot_v;
  real vref_v;
  real vcell_v;
  real period_s;
  real i_cell_a;
  real i_out_a;
  real p_cell_w;
  real p_stor_w;
  real p_bp_w;
  real p_drive_w;
  real p_house_w;

  // ------------------------------------------------------------------
  //  Set-up from the parameter file
  // ------------------------------------------------------------------

  task automatic configure();
    real pmp;
    main_cell.configure(roltrip_model.params.iph_a, roltrip_model.params.i0_a,
                   roltrip_model.params.n, roltrip_model.params.thermal_v,
                   roltrip_model.params.rs_ohm, roltrip_model.params.rsh_ohm, 1.0);
    pilot.configure(roltrip_model.params.iph_a, roltrip_model.params.i0_a,
                    roltrip_model.params.n, roltrip_model.params.thermal_v,
                    roltrip_model.params.rs_ohm, roltrip_model.params.rsh_ohm,
                    roltrip_model.params.pilot_area);
    main_cell.max_power(1.0, vmp_full_v, pmp);

    node.configure(roltrip_model.params.c_cell_f);
    stage.configure(roltrip_model.params.rssl_ohm_hz, roltrip_model.params.rfsl_ohm,
                    roltrip_model.params.rstor_ohm, roltrip_model.params.e_bp_j,
                    roltrip_model.params.e_drive_j, vmp_full_v);
    loop.configure(roltrip_model.params.t_min_s, roltrip_model.params.t_max_s,
                   roltrip_model.params.rate_step);
    control.configure(roltrip_model.params.v_light_v, roltrip_model.params.ce_on_ratio,
                      roltrip_model.params.ce_off_ratio, roltrip_model.params.k_fraction,
                      roltrip_model.params.t_enable_s, roltrip_model.params.t_bias_s,
                      roltrip_model.params.t_vloc_s);

    k_fraction = roltrip_model.params.k_fraction;
    p_ctrl_w   = roltrip_model.params.p_ctrl_w;
    p_idle_w   = roltrip_model.params.p_idle_w;
    light_seen = -1.0;
  endtask

  // ------------------------------------------------------------------
  //  One time step
  // ------------------------------------------------------------------

  task automatic step(input real dt, input real light, input real vstor, input bit pd);
    real control_a, i_in_a;
    bit  main, replica;

    // pilot and reference
    if (light != light_seen) begin
      vpilot_v   = pilot.open_circuit(light);
      vref_v     = k_fraction * vpilot_v;
      light_seen = light;
    end

    // states and rate
    control.step(dt, vpilot_v, vstor, pd);
    if (control.controller_on()) loop.step(dt, node.volts, vref_v);
    else                         loop.reset();
    main     = control.main_on();
    replica  = control.replica_on();
    period_s = loop.period_s;

    // currents at this step's cell voltage
    vcell_v   = node.volts;
    i_cell_a  = main_cell.current(vcell_v, light);
    p_house_w = control.controller_on() ? p_ctrl_w : p_idle_w;
    control_a = p_house_w / vstor;
    i_out_a   = main ? stage.output_current(vcell_v, vstor, period_s, control_a) : 0.0;
    i_in_a    = stage.input_current(vcell_v, i_out_a, period_s, main, replica);

    // powers
    p_cell_w  = vcell_v * i_cell_a;
    p_stor_w  = vstor * (i_out_a - control_a);
    p_bp_w    = main ? stage.bottom_plate_power(vcell_v, period_s) : 0.0;
    p_drive_w = replica ? stage.drive_power(vcell_v, period_s) : 0.0;

    node.step(dt, i_cell_a, i_in_a);
  endtask

endmodule
