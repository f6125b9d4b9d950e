// ----------------------------------------------------------------------
//  roltrip_model.sv
//  Real-number model of roltrip: op, P-V and profile runs
// ----------------------------------------------------------------------

module roltrip_model;

  localparam real STEP_S        = 5e-9;
  localparam int  SETTLE_STEPS  = 80_000;
  localparam int  AVERAGE_STEPS = 20_000;
  localparam int  PV_POINTS     = 201;
  localparam int  TABLE_POINTS  = 3001;
  localparam real LIGHT_LIMIT   = 1.5;
  localparam int  MAX_STEPS     = 20_000_000;

  model_params  params ();
  roltrip_macro macro ();

  string mode, params_path, out_path, profile_path;
  real   light, vstor;
  int    pd;

  // ------------------------------------------------------------------
  //  Output
  // ------------------------------------------------------------------

  task automatic report(input string name, input real value);
    $display("%s = %.6g", name, value);
  endtask

  function automatic int open_out();
    int fd;
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "roltrip_model: mode %s needs +out=FILE", mode);
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "roltrip_model: cannot write %s", out_path);
    return fd;
  endfunction

  // ------------------------------------------------------------------
  //  Operating point
  // ------------------------------------------------------------------

  real op_vcell, op_period, op_p_cell, op_p_stor, op_p_bp, op_p_drive, op_p_house;
  real op_vmp, op_p_mpp;

  task automatic operating_point();
    real sum_v [2], sum_p_cell [2], sum_p_stor [2], sum_period [2];
    real sum_bp, sum_drive, sum_house;
    int  half;

    macro.node.preset(0.0);
    for (int i = 0; i < SETTLE_STEPS; i++)
      macro.step(STEP_S, light, vstor, pd != 0);

    for (int h = 0; h < 2; h++) begin
      sum_v[h] = 0.0; sum_p_cell[h] = 0.0; sum_p_stor[h] = 0.0; sum_period[h] = 0.0;
    end
    sum_bp = 0.0; sum_drive = 0.0; sum_house = 0.0;

    for (int i = 0; i < AVERAGE_STEPS; i++) begin
      macro.step(STEP_S, light, vstor, pd != 0);
      half = (i < AVERAGE_STEPS / 2) ? 0 : 1;
      sum_v[half]      += macro.vcell_v;
      sum_p_cell[half] += macro.p_cell_w;
      sum_p_stor[half] += macro.p_stor_w;
      sum_period[half] += macro.period_s;
      sum_bp           += macro.p_bp_w;
      sum_drive        += macro.p_drive_w;
      sum_house        += macro.p_house_w;
    end

    op_vcell   = (sum_v[0] + sum_v[1]) / AVERAGE_STEPS;
    op_period  = (sum_period[0] + sum_period[1]) / AVERAGE_STEPS;
    op_p_cell  = (sum_p_cell[0] + sum_p_cell[1]) / AVERAGE_STEPS;
    op_p_stor  = (sum_p_stor[0] + sum_p_stor[1]) / AVERAGE_STEPS;
    op_p_bp    = sum_bp / AVERAGE_STEPS;
    op_p_drive = sum_drive / AVERAGE_STEPS;
    op_p_house = sum_house / AVERAGE_STEPS;
    macro.main_cell.max_power(light, op_vmp, op_p_mpp);

    // The two halves of the window must agree, or there is no steady state.
    if (!(agree(sum_v[0], sum_v[1], 2e-3 * AVERAGE_STEPS / 2)
          && agree(sum_p_stor[0], sum_p_stor[1],
                    (5e-3 * op_p_mpp + 1e-7) * AVERAGE_STEPS / 2))) begin
      report("settled", 0.0);
      $fatal(1, "roltrip_model: no steady state at light %g, storage %g V", light, vstor);
    end
  endtask

  function automatic bit agree(input real a, input real b, input real tolerance);
    return (a - b) <= tolerance && (b - a) <= tolerance;
  endfunction

  task automatic print_operating_point();
    report("light", light);
    report("vstor_v", vstor);
    report("temp_c", params.temp_c);
    report("state", real'(macro.control.state));
    report("vcell_v", op_vcell);
    report("vref_v", macro.vref_v);
    report("vpilot_v", macro.vpilot_v);
    report("period_ns", op_period * 1e9);
    report("rate_mhz", 1e-6 / op_period);
    report("rout_ohm", macro.stage.rout(op_period));
    report("p_cell_uw", op_p_cell * 1e6);
    report("p_mpp_uw", op_p_mpp * 1e6);
    report("vmp_v", op_vmp);
    report("cell_pct", 100.0 * op_p_cell / op_p_mpp);
    report("p_bp_uw", op_p_bp * 1e6);
    report("p_drive_uw", op_p_drive * 1e6);
    report("p_house_uw", op_p_house * 1e6);
    report("p_stor_uw", op_p_stor * 1e6);
    report("eff_model_pct", 100.0 * op_p_stor / op_p_mpp);
    report("settled", 1.0);
  endtask

  // ------------------------------------------------------------------
  //  P-V sweep
  // ------------------------------------------------------------------

  task automatic pv_sweep();
    int  fd;
    real voc, volts, amps;

    operating_point();
    print_operating_point();

    fd  = open_out();
    voc = macro.main_cell.open_circuit(light);
    $fdisplay(fd, "# written by model/roltrip_model.sv, mode pv, light %g, parameters %s",
              light, params_path);
    $fdisplay(fd, "kind,vcell_v,i_cell_ma,p_cell_uw");
    for (int i = 0; i < PV_POINTS; i++) begin
      volts = voc * i / (PV_POINTS - 1);
      amps  = macro.main_cell.current(volts, light);
      $fdisplay(fd, "sweep,%.6g,%.6g,%.6g", volts, amps * 1e3, volts * amps * 1e6);
    end
    amps = macro.main_cell.current(op_vmp, light);
    $fdisplay(fd, "mpp,%.6g,%.6g,%.6g", op_vmp, amps * 1e3, op_p_mpp * 1e6);
    amps = macro.main_cell.current(op_vcell, light);
    $fdisplay(fd, "operating,%.6g,%.6g,%.6g", op_vcell, amps * 1e3, op_p_cell * 1e6);
    $fclose(fd);
    report("voc_v", voc);
  endtask

  // ------------------------------------------------------------------
  //  Illumination profile
  // ------------------------------------------------------------------

  real profile_time [$];
  real profile_light [$];
  int  profile_pd [$];
  real pmax_table [TABLE_POINTS];

  task automatic read_profile();
    int    fd, line_number, fields, hash;
    string line, text, rest;
    real   time_s, level, down;

    if (!$value$plusargs("profile=%s", profile_path))
      $fatal(1, "roltrip_model: mode profile needs +profile=FILE");
    fd = $fopen(profile_path, "r");
    if (fd == 0) $fatal(1, "roltrip_model: cannot open %s", profile_path);

    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      hash = params.find(line, "#");
      text = (hash >= 0) ? ((hash > 0) ? line.substr(0, hash - 1) : "") : line;
      text = params.trim(text);
      if (text.len() == 0) continue;

      // Two or three numbers; see model_params.sv for the -1 of $sscanf.
      down   = 0.0;
      fields = $sscanf(text, "%f %f", time_s, level);
      if (fields == 2) begin
        fields = $sscanf(text, "%f %f %f", time_s, level, down);
        if (fields == 3 && $sscanf(text, "%f %f %f%s", time_s, level, down, rest) != -1)
          fields = 0;
        else if (fields == -1)
          fields = 2;
        else if (fields != 3)
          fields = 0;
      end
      if (fields < 2 || !(down == 0.0 || down == 1.0))
        $fatal(1, "roltrip_model: %s:%0d: not a 'time_s light [pd]' line", profile_path, line_number);
      if (!(level >= 0.0 && level <= LIGHT_LIMIT))
        $fatal(1, "roltrip_model: %s:%0d: light %g out of 0 to %g", profile_path, line_number,
               level, LIGHT_LIMIT);
      if (profile_time.size() == 0 ? time_s != 0.0 : !(time_s > profile_time[$]))
        $fatal(1, "roltrip_model: %s:%0d: times must start at 0 and rise", profile_path,
               line_number);
      profile_time.push_back(time_s);
      profile_light.push_back(level);
      profile_pd.push_back(int'(down));
    end
    $fclose(fd);
    if (profile_time.size() < 2)
      $fatal(1, "roltrip_model: %s holds fewer than two points", profile_path);
  endtask

  // Light is linear between points, power-down holds the earlier point's value.
  task automatic profile_at(input real time_s, inout int index, output real level,
                            output bit down);
    real share;
    while (index < profile_time.size() - 2 && time_s >= profile_time[index + 1]) index++;
    share = (time_s - profile_time[index]) / (profile_time[index + 1] - profile_time[index]);
    if (share > 1.0) share = 1.0;
    level = profile_light[index] + share * (profile_light[index + 1] - profile_light[index]);
    down  = profile_pd[index] != 0;
  endtask

  function automatic real pmax_at(input real level);
    real position, share;
    int  index;
    position = level / LIGHT_LIMIT * (TABLE_POINTS - 1);
    index    = int'($floor(position));
    if (index >= TABLE_POINTS - 1) return pmax_table[TABLE_POINTS - 1];
    share = position - index;
    return pmax_table[index] + share * (pmax_table[index + 1] - pmax_table[index]);
  endfunction

  function automatic string ratio_text(input real part, input real whole);
    return (whole > 0.0) ? $sformatf("%.6g", 100.0 * part / whole) : "nan";
  endfunction

  task automatic profile_run();
    int  fd, index, total_steps, sample_steps, count, state_now;
    real sample_us, level, vmp, pmp, time_s;
    real sum_light, sum_v, sum_period, sum_p_cell, sum_p_mpp, sum_p_stor;
    real e_cell, e_mpp, e_stor;
    bit  down;

    read_profile();
    if (!$value$plusargs("sample_us=%f", sample_us)) sample_us = 10.0;
    sample_steps = int'(sample_us * 1e-6 / STEP_S);
    total_steps  = int'(profile_time[$] / STEP_S);
    if (sample_steps < 1 || total_steps > MAX_STEPS)
      $fatal(1, "roltrip_model: profile of %g s or sample of %g us out of range",
             profile_time[$], sample_us);

    for (int i = 0; i < TABLE_POINTS; i++) begin
      macro.main_cell.max_power(LIGHT_LIMIT * i / (TABLE_POINTS - 1), vmp, pmp);
      pmax_table[i] = pmp;
    end

    // settle at the first point, unrecorded
    macro.node.preset(0.0);
    for (int i = 0; i < SETTLE_STEPS; i++)
      macro.step(STEP_S, profile_light[0], vstor, profile_pd[0] != 0);

    fd = open_out();
    $fdisplay(fd, "# written by model/roltrip_model.sv, mode profile, %s, storage %g V, parameters %s",
              profile_path, vstor, params_path);
    $fdisplay(fd, "time_us,light,state,vcell_v,period_ns,p_cell_uw,p_mpp_uw,cell_pct,p_stor_uw,stor_pct");
    index = 0;
    count = 0;
    e_cell = 0.0; e_mpp = 0.0; e_stor = 0.0;
    sum_light = 0.0; sum_v = 0.0; sum_period = 0.0;
    sum_p_cell = 0.0; sum_p_mpp = 0.0; sum_p_stor = 0.0;

    for (int step = 0; step < total_steps; step++) begin
      time_s = step * STEP_S;
      profile_at(time_s, index, level, down);
      macro.step(STEP_S, level, vstor, down);
      pmp = pmax_at(level);

      sum_light  += level;
      sum_v      += macro.vcell_v;
      sum_period += macro.period_s;
      sum_p_cell += macro.p_cell_w;
      sum_p_mpp  += pmp;
      sum_p_stor += macro.p_stor_w;
      count++;

      // Ratios to the maximum are written as nan in the dark.
      if (count == sample_steps) begin
        state_now = macro.control.state;
        $fdisplay(fd, "%.6g,%.6g,%0d,%.6g,%.6g,%.6g,%.6g,%s,%.6g,%s",
                  (time_s + STEP_S - 0.5 * count * STEP_S) * 1e6, sum_light / count,
                  state_now, sum_v / count, sum_period / count * 1e9,
                  sum_p_cell / count * 1e6, sum_p_mpp / count * 1e6,
                  ratio_text(sum_p_cell, sum_p_mpp), sum_p_stor / count * 1e6,
                  ratio_text(sum_p_stor, sum_p_mpp));
        e_cell += sum_p_cell * STEP_S;
        e_mpp  += sum_p_mpp * STEP_S;
        e_stor += sum_p_stor * STEP_S;
        sum_light = 0.0; sum_v = 0.0; sum_period = 0.0;
        sum_p_cell = 0.0; sum_p_mpp = 0.0; sum_p_stor = 0.0;
        count = 0;
      end
    end
    $fclose(fd);

    report("duration_us", total_steps * STEP_S * 1e6);
    report("vstor_v", vstor);
    report("e_mpp_uj", e_mpp * 1e6);
    report("e_cell_uj", e_cell * 1e6);
    report("e_stor_uj", e_stor * 1e6);
    report("cell_energy_pct", 100.0 * e_cell / e_mpp);
    report("eff_profile_pct", 100.0 * e_stor / e_mpp);
  endtask

  // ------------------------------------------------------------------
  //  Main
  // ------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "roltrip_model: +params=FILE is required");
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "roltrip_model: +mode=op, pv or profile is required");
    if (!$value$plusargs("light=%f", light)) light = 1.0;
    if (!$value$plusargs("vstor=%f", vstor)) vstor = 0.95;
    if (!$value$plusargs("pd=%d", pd)) pd = 0;
    if (!(light >= 0.0 && light <= LIGHT_LIMIT) || !(vstor > 0.0))
      $fatal(1, "roltrip_model: light %g or storage %g V out of range", light, vstor);

    params.load(params_path);
    macro.configure();

    case (mode)
      "op":      begin operating_point(); print_operating_point(); end
      "pv":      pv_sweep();
      "profile": profile_run();
      default:   $fatal(1, "roltrip_model: unknown mode '%s'", mode);
    endcase
    $finish;
  end

endmodule
