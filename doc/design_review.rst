====================================
Roltrip design review
====================================

1 Scope
=======

The plan of the macro was reviewed before design work by reviewers who had
only the requirements and the plan. Each finding below was worked as a
concrete case, and the plan was fixed before the blocks were drawn. A second
reading of the plan added the cases R2-1 and R2-2. The first whole circuit
was then read as netlists and waveforms and run at the range crossings,
which gave R3-1 to R3-12. Severity is serious where a locked row or a device
limit would fail, and moderate otherwise.

2 Findings
==========

The following table lists each finding with its failing case, its fix and the
test or run that covers it. "Open" in the last column means that the covering
run exists but does not pass yet, and the item stands in the open-item list.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Typical, full light, 0.95 V. S1 ended at the first touch of 0.62
       Vpilot, so the loop held the ripple peak and the mean sat near 378 mV.
     - serious
     - CM compares VS, half the cell voltage low-passed at about 0.4 us,
       so the loop holds the cycle mean.
     - typ and step print the mean cell voltage and the rate at every
       corner; rows efficiency_typ, cell_power_full, cell_power_dim.
   * - DR-2
     - Every S1 and S3. A 0.15 to 0.3 pF input pair behind a 300 kohm
       divider still read "charged" from the share level through the
       minimum state.
     - serious
     - CA and CB compare TA/2 with (BA + 0.95 Vcell)/2 behind 30 kohm
       dividers, across the capacitor.
     - cmp bench, delay through the dividers from the share level (own
       row check_delay, 60 ns).
   * - DR-3
     - Cold start and wake at slow_cold, 0.85 V. With VLOC at VSTOR the
       replica's high-side switches stayed near threshold and VLOC never
       rose.
     - serious
     - Bootstrapped replica high-side gates (Vcell + VSTOR from the first
       cycle). Only the replica switches until VLOC is at least 2.5 Vcell.
     - replica bench at slow_cold with the cell open; rows cold_start,
       bias_startup, wake.
   * - DR-4
     - P1 with VLOC at 0 V and the controller out of reset. The path VCELL,
       S1, T1, S6, B2, S4, VSS held one off switch.
     - serious
     - S6 gate from VSTOR. The main stage runs only while VLOC is ready.
     - tests/test_dc_paths.py counts the off switches on every path in
       every state for pwr_slice and replica.
   * - DR-5
     - 7 to 13 % light, 0.95 V. The controller ran while 3 Voc was below
       storage, and 25 to 120 uA flowed back into the cell.
     - serious
     - Running needs CE (1.86 Vpilot above VSTOR, with hysteresis).
     - own row drain_dim at light 0.1 and 0.15, every corner.
   * - DR-6
     - control_power at typical. Counting only the replica's own loss hid
       up to 18 uW.
     - serious
     - The row counts everything except the power stage, the replica's
       whole input included. S6 moved to VSTOR.
     - typ prints p_ctrl_uw and each component from the supply straps.
   * - DR-7
     - Every landing. About 2400 us of whole-circuit time at about 9 s per
       us exceeds the CI budget.
     - serious
     - CPU time per simulated us measured on the first whole netlist,
       bench lengths trimmed, KLU, only measured nodes saved.
     - README, section on simulation time; CI log.
   * - DR-8
     - efficiency_typ on the extracted slice. A 2 % bottom-plate ratio
       costs 6 to 7 points with sharing.
     - serious
     - 6.5 points budgeted. The capacitor unit was measured before the
       stage was sized.
     - capunit bench; slice bench (bp_loss_share_uw, bp_loss_noshare_uw);
       row efficiency_typ.
   * - DR-9
     - 30 % light, 0.85 V. One 0.5 us timeout forced 0.8 to 1.2 MHz where
       0.36 MHz is needed.
     - moderate
     - Two timeouts, 1.4 to 1.6 us for the 95 % checks and 2.2 to 2.6 us
       for the fractional wait. A first 0.5 us timeout for the 95 % checks
       still ended every state at 30 % light and 0.85 V (design failures,
       3.18).
     - controller bench (t_timeout95_us, t_timeout_cm_us); step prints
       the dim rate.
   * - DR-10
     - Typical, full light. 50 mV of ripple needs about 7 nF of input
       decoupling.
     - moderate
     - MIM decoupling in each slice, 3.5 nF per slice.
     - typ prints vcell_ripple_mv.
   * - DR-11
     - Start-up with the cell at Voc. 3 Voc is 1.96 V, above the 1.95 V
       limit of the 1.8 V devices.
     - moderate
     - The replica's output switches stay open above about 1.75 V. This
       holds VLOC only: at each start at full light the replica's stack top
       still rises above 1.8 V for a short time.
     - own rows vloc_limit_cold and vloc_limit_wake, every corner.
   * - R2-1
     - Wake after a settled power-down. After 15 us of power-down the
       flying capacitors, VLOC and the bias nodes still hold their running
       charge, so the bench does not show a real wake from a long
       power-down.
     - serious
     - The wake bench takes its operating point in power-down with the
       light on, so every node starts settled, and then releases PD.
     - wake bench; row wake.
   * - R2-2
     - Cold start and wake. The 7 nF decoupling passes through the 90 %
       band before the controller starts, so a first-crossing t90 can pass
       while the converter drops out afterwards.
     - serious
     - t90 is the time after which the cycle-averaged cell power stays at
       or above 90 % to the end of the run, held for at least 10 cycles
       (cold start) or 5 cycles (wake); otherwise the measurement fails.
     - scripts/measure.py, settle mode, with its tests in
       tests/test_measure.py; rows cold_start and wake.
   * - R3-1
     - Step bench, skew of 3. Only CM's input pair moved, by 2.97 mV, while
       the comparator's sample run gave 4.4 mV at one sigma, dominated by
       the load mirror.
     - serious
     - CM is a cell of its own, cmp_track (input pair 160/3, mirror
       32/2.6). Its sample run gives 1.582 mV one sigma, 5.06 mV at 3
       sigma with the mean, and the step bench's skew is that sigma at its input pair
       plus the divider ratios.
     - offset bench, own row cmp_offset (30 fixed-seed samples, tt);
       step bench's skew, rows cell_power_full and cell_power_dim.
   * - R3-2
     - Step at tt, 0.95 V, skew -3. At 30 % light the rate pins at
       1.65 MHz and storage gets 41.9 % of the maximum.
     - serious
     - A headroom flag DIM in cmp_track (VR against 0.194 of VSTOR)
       lengthens the controller's least state at dim light, so the rate
       falls to about 0.4 MHz with storage at 0.95 V. At 0.85 V, where DIM
       stays low, the 95 % checks' timeout of 1.4 to 1.6 us lets each
       state wait for its check, so the rate falls to about 0.46 MHz
       (61.6 % at slow_cold, skew -3, extracted slice, against 48.3 % with
       a 0.5 us timeout).
     - step prints eff_dim_pct; own row eff_dim, every corner and skew.
   * - R3-3
     - Drain bench, pd 0, light 0.17 to 0.25. Between the light threshold
       and enable the macro drew up to 17.6 uA.
     - serious
     - In Dim only the light detect and an enable comparator of its own in
       the start-up block run, from a trickle core of about 0.1 uA. The full
       bias core, the other comparators and the plate dividers wait for
       ENC, and the VE divider draws 0.13 uA. Note that the enable is
       ratiometric, so at 0.85 V storage it trips near 22 % light.
     - own row drain_dim at light 0.1, 0.15, 0.2 and 0.25, every corner.
   * - R3-4
     - The drawn slice. Single fingers of 300 to 900 um gave gate time
       constants of 5 to 39 ns behind 48 ohm per square of poly.
     - serious
     - Every switch in fingers of 10 um or less, strapped from both ends:
       under 30 ps per gate, estimated by hand.
     - doc/measurements.rst; LVS of the drawn slice in
       signoff/pwr_slice.toml; row dead_time.
   * - R3-5
     - Block 4. The delays were resistors charging MOS capacitors, and
       ID1 to ID4 ended on wire loads.
     - serious
     - Current-starved cells on ID1 to ID4, with a regular-threshold trip
       whose swing falls where the current falls. S1 spreads 1.23 times.
     - controller bench, every state's duration at every corner.
   * - R3-6
     - cmp_bias. The reference had no defined operating point and the
       ready flag tripped before the current settled.
     - serious
     - The first core is kept for the running state and a trickle core
       feeds Dim. The bias bench cuts both loops and gives a return ratio of
       at most 0.495 (slow_cold). The ready flag's ramp restarts with ENC
       until the level holds, with a 5 % margin.
     - locked rows bias_stability and bias_startup; bias bench.
   * - R3-7
     - typ at slow_cold, 0.95 V. VLOC reached 1.839 V, because the limit
       trips at VSTOR plus a PMOS threshold.
     - moderate
     - The limit still trips at VSTOR plus a threshold, but CL now joins
       the main stage before VLOC reaches it: 1.751 V in the typ bench at
       slow_cold with the extracted slice. A limit on a pilot tap was
       tried and not kept (doc/failures.rst, 3.8 and 3.13).
     - own row vloc_limit_typ, every corner.
   * - R3-8
     - typ at tt. The replica drew 41.9 uW against 20 uW.
     - moderate
     - Share switches in the replica cut its bottom-plate loss (36.1 to
       29.9 uW in its own bench). Open: the high-side gates still take
       about 9 pC a cycle from VLOC, and the replica draws 38.9 uW in the
       typ bench at tt with the extracted slice. Control power is 65.4 uW.
     - typ prints p_rep_uw; row control_power.
   * - R3-9
     - typ at fast_hot. The 95 % checks timed out, 0.806 MHz and 122.6 mV
       of ripple.
     - moderate
     - With CM's lower offset the typ bench at fast_hot runs at 2.29 MHz
       with 49.6 mV of ripple (extracted slice). The thresholds were not
       moved, because centring them raised the rate and the control power
       at tt (doc/failures.rst, 2.17).
     - typ prints the rate and ripple at every corner.
   * - R3-10
     - typ at tt. The window started while the circuit left a burst
       regime.
     - moderate
     - The measurement fails unless the two halves of its window agree
       within 0.5 point, and prints the drift.
     - tests/test_measure.py (test_typ_drifting_window_fails,
       test_typ_small_drift_passes).
   * - R3-11
     - `make test` on a fresh clone. The path tests need the netlists.
     - moderate
     - The test target depends on the netlists.
     - CI runs `make test` after `make clean`.
   * - R3-12
     - The controller and replica sheets came from Python writers.
     - moderate
     - The sheets are the source; the writers are removed.
     - the sheets themselves.

