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
