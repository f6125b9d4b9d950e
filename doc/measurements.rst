=====================
Roltrip measurements
=====================

Every figure here comes from the schematic, simulated by `signoff sim
signoff/roltrip.toml BENCH --corner CORNER` with the kit's models, one ngspice
thread per run. The bench and corner are named with each table.

1 Capacitor unit
================

The flying capacitors are pfet_01v8 devices of W = 500 um and L = 20 um in
accumulation, 36 units in one n-well per capacitor. The capunit bench holds
the array at a bottom-plate level of 0.2 V and reads the capacitance of each
side from a small-signal run at 0.35, 0.4 and 0.5 V across the unit. The
bottom-plate ratio is the n-well junction capacitance over the gate
capacitance, with the well drawn around the whole array. The n-well junction
uses the kit's nominal coefficients at every corner, because the kit's
models carry no well diode.

The following table gives the density and ratio (capunit bench).

=========  ==============  ==============  ==============  ============
Corner     0.35 V          0.40 V          0.50 V          tau (ns)
=========  ==============  ==============  ==============  ============
tt         7.03, 1.29 %    7.14, 1.27 %    7.32, 1.24 %    1.79
slow_cold  7.13, 1.22 %    7.24, 1.20 %    7.40, 1.17 %    1.81
fast_hot   6.72, 1.44 %    6.94, 1.39 %    7.15, 1.35 %    1.78
=========  ==============  ==============  ==============  ============

Density is in fF/um2. The accumulation-layer time constant, from the corner
frequency of the gate capacitance, stays well under 10 ns.

The measured ratio of about 1.3 % is below the 2 % that the efficiency budget
assumed, so the budget's bottom-plate line falls from 6.5 to about 4.2
points. A 500/20 unit gives 2.6 nF for 36 units, inside the 4 to 6 nF per
capacitor of the plan for two slices in parallel (5.2 nF per position).

2 Power stage slice
===================

The slice bench drives one pwr_slice from phase sources of the controller's
shape (217.5 ns phases, 25 ns share, 2.5 ns dead times, 500 ns period), with
the cell at 0.403 V through 1 ohm, VLOC at 1.15 V through 50 ohm and storage
through 20 ohm. It runs once with the share pulse and once with it held low,
and reads the bottom-plate loss from the well junction current drawn outside
the share phase, at the level it is drawn from.

The following table gives the slice figures (slice bench, in the sign-off
run).

=========  ==========  ==========  ========  ==============  ================  ========
Corner     Rout (ohm)  Efficiency  Charge    Loss, shared    Loss, not shared  Ratio
=========  ==========  ==========  ========  ==============  ================  ========
tt         301         74.1 %      98.3 %    52.1 uW         95.5 uW           0.546
slow_cold  497         66.6 %      94.9 %    40.5 uW         77.4 uW           0.523
fast_hot   270         73.6 %      98.9 %    56.8 uW         101.9 uW          0.558
=========  ==========  ==========  ========  ==============  ================  ========

Charge is the voltage of C1A at the end of its P1 phase over the cell
voltage. The share phase removes about half of the bottom-plate loss at every
corner, as the charge reuse intends.

Every switch is drawn in fingers of 10 um or less, with its gate strapped in
metal1 from both ends. The gate delay was estimated by hand from 48 ohm per
square of poly, the worst point of a gate contacted at both ends (RC/8), and
the gate capacitance of one finger from an .ac run at tt (14.5 fF for a
10/0.15 nfet_01v8_lvt finger, 28.1 fF for a 10/0.35 pfet_01v8_lvt finger).
The following table gives the estimate, with the single finger of the first
circuit for comparison.

==================  ============  ===============  =========  =====================
Switch              Fingers       Poly per finger  Per gate   Single finger before
==================  ============  ===============  =========  =====================
S1, S3, S5          40 x 10/0.15  3.2 kohm         5.8 ps     9.2 ns
S2, S4              30 x 10/0.15  3.2 kohm         5.8 ps     5.2 ns
SH1, SH2            10 and 20     3.2 kohm         5.8 ps     0.6 and 2.3 ns
S6                  90 x 10/0.35  1.37 kohm        4.8 ps     39 ns
S7                  60 x 10/0.35  1.37 kohm        4.8 ps     17 ns
==================  ============  ===============  =========  =====================

The metal1 straps add about 2 to 20 ps, so every gate settles within about
30 ps, against a dead time of 3 ns and a share phase of 30 to 43 ns. The
slice bench at tt moved from 300.5 to 301.5 ohm with the fingers (schematic).

3 Comparator
============

The comparator has a pfet_01v8_lvt input pair of 80/3 (nf = 8) on a 14-unit
tail of 0.25 uA units. The cmp bench drives it through the sense dividers
from a plate that leaves the share level and settles 10 mV beyond the 95 %
threshold. The cmp_cm bench drives the comparator alone from 1 kohm at a
0.85 V supply across the common-mode range.

The following table gives the comparator figures (cmp and cmp_cm benches).

=====================================  =========  ===========  ==========
Figure                                 tt         slow_cold    fast_hot
=====================================  =========  ===========  ==========
delay through dividers, rise (ns)      32.0       54.4         19.8
delay through dividers, fall (ns)      25.0       41.3         30.6
supply current (uA)                    4.15       1.79         6.67
common-mode range, within 60 ns (V)    0.10-0.25  none         0.15-0.35
delay alone at 0.2 V common mode (ns)  54.5       88.9         29.4
offset at 0.2 V common mode (mV)       0.62       0.65         3.09
=====================================  =========  ===========  ==========

The delay through the dividers meets the 60 ns of the project's own row at
every corner because each tap has a 1.46 pF capacitor from its plate. The
comparator alone at slow_cold does not decide within 60 ns at any common mode
from a 1 kohm source, so its common-mode range there is empty. This is an
open item.

4 Controller and start-up
=========================

The following table gives the controller's state durations and power
(controller bench in the sign-off run of `.ci/run` on a clean clone,
schematic, phases loaded with the slices' input gates). The delays are
current-starved cells on ID1 to ID4.

=======================  ===========  ===========  ===========
Figure                   tt           slow_cold    fast_hot
=======================  ===========  ===========  ===========
S1 / S3 (ns)             146.3/145.3  134.6/126.6  130.6/130.3
S2 / S4 (ns)             41.5/41.9    44.6/42.6    35.3/35.6
highest rate (MHz)       2.52         2.40         2.88
power at that rate (uW)  7.11         4.17         10.27
timeouts (us)            0.54, 2.61   0.49, 2.23   0.47, 2.34
least dead time (ns)     4.7          14.6         3.0
=======================  ===========  ===========  ===========

The following table gives the start-up block's figures (startup bench in the
sign-off run).

==================================  =====  =========  ========
Figure                              tt     slow_cold  fast_hot
==================================  =====  =========  ========
light threshold, VPILOT (V)         0.371  0.356      0.355
storage current, dark (uA)          0.011  0.0001     1.27
storage current, power-down (uA)    0.33   0.15       0.55
backup charge time (us)             0.59   1.46       0.38
backup well forward bias (V)        0.08   0.20       0.13
==================================  =====  =========  ========

5 Replica
=========

The replica bench drives the replica from phase sources with two slices as
its VLOC load. The following table gives its figures (replica bench run with
`signoff sim` at each corner, cell at 0.403 V; limit case with the cell open
at 0.652 V through 40 ohm and the main stage idle).

==========================  =====  =========  ========
Figure                      tt     slow_cold  fast_hot
==========================  =====  =========  ========
VLOC running (V)            1.087  1.069      1.076
replica input power (uW)    36.6   34.2       40.2
VLOC maximum, limit (V)     1.786  1.757      1.775
VLOC rise time, limit (us)  1.53   2.09       3.36
==========================  =====  =========  ========

The replica's input power is over the 20 uW of the power budget, because the
slices' high-side gates draw about 20 uA from VLOC at 2 MHz, not the 13 uA of
the plan.

6 Simulation time
=================

The whole macro costs about 7.1 CPU seconds per simulated microsecond at tt,
6.9 at slow_cold and 5.1 at fast_hot while it switches at full light. These
are the wall times of the typ bench's one-thread runs in the sign-off run over
their 40 us, with the operating point included. A cold start, which idles for
its first microseconds, costs 4.4, 4.9 and 3.8 s per us.
