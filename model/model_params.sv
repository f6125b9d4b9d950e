// ----------------------------------------------------------------------
//  model_params.sv
//  Parameter file reader of the roltrip model
// ----------------------------------------------------------------------

module model_params;

  // Every key must appear exactly once, and none has a default.
  string keys [$] = '{
    "temp_c", "iph_a", "i0_a", "n", "rs_ohm", "rsh_ohm", "thermal_v",
    "pilot_area", "k_fraction", "rstor_ohm", "c_cell_f",
    "rssl_ohm_hz", "rfsl_ohm", "e_bp_j", "e_drive_j",
    "p_ctrl_w", "p_idle_w", "t_min_s", "t_max_s", "rate_step",
    "v_light_v", "ce_on_ratio", "ce_off_ratio",
    "t_enable_s", "t_bias_s", "t_vloc_s"
  };

  real values [string];

  real temp_c, iph_a, i0_a, n, rs_ohm, rsh_ohm, thermal_v;
  real pilot_area, k_fraction, rstor_ohm, c_cell_f;
  real rssl_ohm_hz, rfsl_ohm, e_bp_j, e_drive_j;
  real p_ctrl_w, p_idle_w, t_min_s, t_max_s, rate_step;
  real v_light_v, ce_on_ratio, ce_off_ratio;
  real t_enable_s, t_bias_s, t_vloc_s;

  // ------------------------------------------------------------------
  //  Text helpers
  // ------------------------------------------------------------------

  function automatic bit blank(input byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last  = text.len() - 1;
    while (first <= last && blank(text.getc(first))) first++;
    while (last >= first && blank(text.getc(last))) last--;
    if (last < first) return "";
    return text.substr(first, last);
  endfunction

  function automatic int find(input string text, input byte c);
    for (int i = 0; i < text.len(); i++)
      if (text.getc(i) == c) return i;
    return -1;
  endfunction

  function automatic bit known(input string key);
    foreach (keys[i])
      if (keys[i] == key) return 1'b1;
    return 1'b0;
  endfunction

  // ------------------------------------------------------------------
  //  Reader
  // ------------------------------------------------------------------

  task automatic load(input string path);
    int    fd, line_number, equals, hash, fields;
    string line, text, key, value_text, rest;
    real   value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_params: cannot open %s", path);

    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      hash = find(line, "#");
      text = (hash >= 0) ? ((hash > 0) ? line.substr(0, hash - 1) : "") : line;
      text = trim(text);
      if (text.len() == 0) continue;

      equals = find(text, "=");
      if (equals <= 0 || equals == text.len() - 1)
        $fatal(1, "model_params: %s:%0d: not a 'name = value' line", path, line_number);
      key        = trim(text.substr(0, equals - 1));
      value_text = trim(text.substr(equals + 1, text.len() - 1));

      if (!known(key))
        $fatal(1, "model_params: %s:%0d: unknown key '%s'", path, line_number, key);
      if (values.exists(key))
        $fatal(1, "model_params: %s:%0d: key '%s' given twice", path, line_number, key);
      // $sscanf gives -1 when the text ends before the last conversion,
      // so a lone number reads 1 with "%f" and -1 with "%f%s".
      fields = $sscanf(value_text, "%f", value);
      if (fields != 1 || $sscanf(value_text, "%f%s", value, rest) != -1 || value != value)
        $fatal(1, "model_params: %s:%0d: '%s' is not a number", path, line_number, value_text);
      values[key] = value;
    end
    $fclose(fd);

    foreach (keys[i])
      if (!values.exists(keys[i]))
        $fatal(1, "model_params: %s lacks key '%s'", path, keys[i]);

    temp_c       = values["temp_c"];
    iph_a        = values["iph_a"];
    i0_a         = values["i0_a"];
    n            = values["n"];
    rs_ohm       = values["rs_ohm"];
    rsh_ohm      = values["rsh_ohm"];
    thermal_v    = values["thermal_v"];
    pilot_area   = values["pilot_area"];
    k_fraction   = values["k_fraction"];
    rstor_ohm    = values["rstor_ohm"];
    c_cell_f     = values["c_cell_f"];
    rssl_ohm_hz  = values["rssl_ohm_hz"];
    rfsl_ohm     = values["rfsl_ohm"];
    e_bp_j       = values["e_bp_j"];
    e_drive_j    = values["e_drive_j"];
    p_ctrl_w     = values["p_ctrl_w"];
    p_idle_w     = values["p_idle_w"];
    t_min_s      = values["t_min_s"];
    t_max_s      = values["t_max_s"];
    rate_step    = values["rate_step"];
    v_light_v    = values["v_light_v"];
    ce_on_ratio  = values["ce_on_ratio"];
    ce_off_ratio = values["ce_off_ratio"];
    t_enable_s   = values["t_enable_s"];
    t_bias_s     = values["t_bias_s"];
    t_vloc_s     = values["t_vloc_s"];

    check(path);
  endtask

  // ------------------------------------------------------------------
  //  Ranges
  // ------------------------------------------------------------------

  task automatic positive(input string path, input string key);
    if (!(values[key] > 0.0))
      $fatal(1, "model_params: %s: %s = %g must be positive", path, key, values[key]);
  endtask

  task automatic not_negative(input string path, input string key);
    if (!(values[key] >= 0.0))
      $fatal(1, "model_params: %s: %s = %g must not be negative", path, key, values[key]);
  endtask

  task automatic check(input string path);
    foreach (keys[i]) begin
      if (keys[i] == "temp_c") continue;
      if (keys[i] inside {"rstor_ohm", "rfsl_ohm", "e_bp_j", "e_drive_j",
                          "p_ctrl_w", "p_idle_w", "t_enable_s", "t_bias_s",
                          "t_vloc_s"})
        not_negative(path, keys[i]);
      else
        positive(path, keys[i]);
    end
    if (k_fraction >= 1.0)
      $fatal(1, "model_params: %s: k_fraction = %g must lie below 1", path, k_fraction);
    if (pilot_area > 1.0)
      $fatal(1, "model_params: %s: pilot_area = %g exceeds the main cell", path, pilot_area);
    if (t_max_s < t_min_s)
      $fatal(1, "model_params: %s: t_max_s lies below t_min_s", path);
    if (rate_step >= 1.0)
      $fatal(1, "model_params: %s: rate_step = %g must lie below 1", path, rate_step);
    if (ce_off_ratio > ce_on_ratio)
      $fatal(1, "model_params: %s: ce_off_ratio lies above ce_on_ratio", path);
  endtask

endmodule
