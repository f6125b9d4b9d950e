=======================
Roltrip design failures
=======================

Each note gives what failed, its cause and the fix. Figures come from the
schematic unless a note says otherwise.

1 Power stage
=============

1.1 Weak PMOS stack switches
----------------------------

The first slice used pfet_01v8 at L = 0.15 for S6 and S7, as the switch table
of the plan has it. Its output impedance was 2144 ohm per slice at 2 MHz
(slice bench, tt), against about 312 ohm needed. Cause: pfet_01v8 is very weak
below 1 V of drive (44,000 to 196,000 ohm um at 0.8 V source-gate, 16,300 ohm
um at 1.0 V, from DC sweeps at tt), and S6 sees only VSTOR less its source
level. Fix: S6 and S7 are pfet_01v8_lvt at L = 0.35 (about 16,000 ohm um at
0.8 V and 9,700 ohm um at 1.0 V), which gave 475 ohm per slice.

1.2 Parallel count of kit devices
---------------------------------

A capacitor array drawn as one kit device with mult = 36 simulated as a single
unit. Cause: the kit subcircuit passes mult only to its mismatch term, so the
parallel count needs m as well. Fix: every array device carries m equal to
mult.

1.3 Missing well junction model
-------------------------------

The flying capacitors' n-wells had no junction to the substrate, so the
bottom-plate loss read zero. Cause: the kit's pfet models hold no well diode.
Fix: a diode model of the n-well to substrate junction (spice/nwell.spice),
from the kit's nominal well coefficients, on every capacitor well, with the
area and perimeter of the array.

1.4 Share-off run lost its probes
---------------------------------

The slice bench's second transient, without the share pulse, read a
bottom-plate loss near zero. Cause: ngspice drops the saved device currents
on reset, so the well currents of the second run were not recorded. Fix: the
save list is given again after the reset.

2 Comparator, bias and sensing
==============================

2.1 Slow first stage
--------------------

The first comparator took 560 ns at 10 mV overdrive. Cause: a starved first
stage loaded by a large input pair. Fix: a tail three times larger, which
gave 43/31 ns (rise/fall) for the comparator alone at tt.

2.2 Starved tail at slow_cold
-----------------------------

The comparator did not decide at slow_cold. Cause: the tail current source
ran out of headroom at 0.85 V with slow thresholds.

2.3 Floating sense ground
-------------------------

The sense block tied its dividers to the global ground node, which a
subcircuit must not do. Fix: a VSS port.

3 Controller and start-up
=========================

3.1 Slow first cut of the controller
------------------------------------

The first controller cut held S1 for far longer than the 100 to 150 ns
target, and at slow_cold still 359 ns (controller bench).

3.2 Backup switch well
----------------------

The VSTOR-to-VLOC backup switch's n-well was forward-biased by up to 0.74 V
when VLOC neared VSTOR. Cause: the well was tied to one side only.

4 Scripts and benches
=====================

4.1 Source current sign
-----------------------

The first cell-power figures were negative. Cause: ngspice gives a voltage
source's current flowing into its positive terminal. Fix: the benches read the
cell current through a series source whose positive side faces the cell, and
the storage current at the storage source, both with the sign that the
scripts expect, and the scripts refuse a non-positive cell power.

4.2 Path test hid a path
------------------------

The first path test decided which switches were off from the operating-point
voltages, which left a floating plate between two switches undecided and hid
a path. Fix: a switch is off when its gate sits at its off rail, judged from
the gate alone.

4.3 Parameters in the control language
--------------------------------------

A bench computed its window from a .param inside .control and read an empty
value. Cause: .param values are not expanded in .control. Fix: .csparam.
