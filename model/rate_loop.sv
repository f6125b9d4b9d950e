// ----------------------------------------------------------------------
//  rate_loop.sv
//  Fractional-Voc rate loop of the phase controller
// ----------------------------------------------------------------------

module rate_loop;

  real t_min_s;
  real t_max_s;
  real rate_step;

  real period_s;
  real elapsed_s;
  real area_vs;
  real mean_v;

  task automatic configure(input real shortest, input real longest,
                           input real step_fraction);
    t_min_s   = shortest;
    t_max_s   = longest;
    rate_step = step_fraction;
    reset();
  endtask

  // Reset leaves the controller before S1 at its highest rate.
  task automatic reset();
    period_s  = t_min_s;
    elapsed_s = 0.0;
    area_vs   = 0.0;
    mean_v    = 0.0;
  endtask

  // At the end of every cycle the mean cell voltage is compared with
  // k Voc of the pilot. Below it the states wait and the period grows,
  // and above it they end at their minimum and the period shrinks.
  task automatic step(input real dt, input real vcell, input real reference);
    area_vs   += vcell * dt;
    elapsed_s += dt;
    if (elapsed_s < period_s) return;

    mean_v = area_vs / elapsed_s;
    if (mean_v < reference) period_s = period_s * (1.0 + rate_step);
    else                    period_s = period_s * (1.0 - rate_step);
    if (period_s > t_max_s) period_s = t_max_s;
    if (period_s < t_min_s) period_s = t_min_s;

    elapsed_s = 0.0;
    area_vs   = 0.0;
  endtask

endmodule
