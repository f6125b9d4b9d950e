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

The following table gives the slice figures (slice bench).

=========  ==========  ==========  ========  ==============  ================  ========
Corner     Rout (ohm)  Efficiency  Charge    Loss, shared    Loss, not shared  Ratio
=========  ==========  ==========  ========  ==============  ================  ========
tt         300         74.1 %      98.3 %    46.5 uW         91.1 uW           0.534
slow_cold  491         66.7 %      95.0 %    41.6 uW         79.0 uW           0.527
fast_hot   272         73.1 %      99.0 %    56.8 uW         107.3 uW          0.529
=========  ==========  ==========  ========  ==============  ================  ========

Charge is the voltage of C1A at the end of its P1 phase over the cell
voltage. The share phase removes about half of the bottom-plate loss at every
corner, as the charge reuse intends.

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
(controller bench, phases loaded with the slices' input gates).

=======================  ===========  ===========  ===========
Figure                   tt           slow_cold    fast_hot
=======================  ===========  ===========  ===========
S1 / S3 (ns)             123.6/123.4  144.3/144.5  124.1/123.9
S2 / S4 (ns)             28.4/28.5    32.4/32.5    27.7/27.6
highest rate (MHz)       3.11         2.44         3.17
power at that rate (uW)  6.67         4.14         11.9
timeouts (us)            0.47, 2.54   0.52, 2.59   0.48, 2.67
least dead time (ns)     3.8          12.7         2.5
=======================  ===========  ===========  ===========

The following table gives the start-up block's figures (startup bench).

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

The replica bench drives the replica with the slices as its VLOC load. The
following table gives its figures (replica bench, cell at 0.403 V; limit case
with the cell open at 0.652 V through 40 ohm and the main stage idle).

==========================  =====  =========  ========
Figure                      tt     slow_cold  fast_hot
==========================  =====  =========  ========
VLOC running (V)            1.088  1.085      1.079
replica input power (uW)    35.9   34.2       38.8
VLOC maximum, limit (V)     1.788  1.750      1.774
VLOC rise time, limit (us)  1.54   2.22       3.31
==========================  =====  =========  ========

The replica's input power is over the 20 uW of the power budget, because the
slices' high-side gates draw about 20 uA from VLOC at 2 MHz, not the 13 uA of
the plan.
