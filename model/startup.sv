// ----------------------------------------------------------------------
//  startup.sv
//  Start-up, power-down and wake states
// ----------------------------------------------------------------------

module startup;

  localparam int DARK       = 0;
  localparam int POWER_DOWN = 1;
  localparam int DIM        = 2;
  localparam int STARTING   = 3;
  localparam int RUNNING    = 4;

  real v_light_v;
  real ce_on_ratio;
  real ce_off_ratio;
  real k_fraction;
  real t_enable_s;
  real t_bias_s;
  real t_vloc_s;

  int  state;
  real in_state_s;
  bit  enable;

  task automatic configure(input real light_threshold, input real on_ratio,
                           input real off_ratio, input real fraction,
                           input real enable_delay, input real bias_delay,
                           input real vloc_delay);
    v_light_v    = light_threshold;
    ce_on_ratio  = on_ratio;
    ce_off_ratio = off_ratio;
    k_fraction   = fraction;
    t_enable_s   = enable_delay;
    t_bias_s     = bias_delay;
    t_vloc_s     = vloc_delay;
    state        = DARK;
    in_state_s   = 0.0;
    enable       = 1'b0;
  endtask

  // ------------------------------------------------------------------
  //  Outputs
  // ------------------------------------------------------------------

  function automatic bit controller_on();
    return state == STARTING || state == RUNNING;
  endfunction

  function automatic bit replica_on();
    return state == RUNNING || (state == STARTING && in_state_s >= t_bias_s);
  endfunction

  function automatic bit main_on();
    return state == RUNNING;
  endfunction

  // ------------------------------------------------------------------
  //  State update
  // ------------------------------------------------------------------

  task automatic go(input int next);
    if (next != state) begin
      state      = next;
      in_state_s = 0.0;
    end
  endtask

  // CE compares 3 k Vpilot with VSTOR, with hysteresis.
  task automatic step(input real dt, input real vpilot, input real vstor,
                      input bit pd);
    real ratio;
    in_state_s += dt;
    ratio  = 3.0 * k_fraction * vpilot / vstor;
    enable = enable ? ratio > ce_off_ratio : ratio >= ce_on_ratio;

    if (vpilot < v_light_v) go(DARK);
    else if (pd) go(POWER_DOWN);
    else begin
      case (state)
        DARK, POWER_DOWN:
          go(DIM);
        DIM:
          if (enable && in_state_s >= t_enable_s) go(STARTING);
        STARTING:
          if (!enable) go(DIM);
          else if (in_state_s >= t_bias_s + t_vloc_s) go(RUNNING);
        default:
          if (!enable) go(DIM);
      endcase
    end
  endtask

endmodule
