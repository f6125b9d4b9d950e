=====================
Roltrip measurements
=====================

Every figure here comes from `signoff sim signoff/roltrip.toml BENCH --corner
CORNER` or from a sign-off run, with the kit's models and one ngspice thread
per run. The bench, the run and whether the slice is its schematic or its
extraction are named with each table. Block benches that do not hold the slice
are the same in both.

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
through 20 ohm. It runs once with the share pulse and once with it held low.
The bottom-plate loss is read from the plates' own lifts over four cycles,
each weighted by the level it is lifted to, because the extraction gives the
wells as fixed capacitors and has no well diode to probe.

The following table gives the slice figures (slice bench on the extracted
slice, in the sign-off run of signoff/pwr_slice.toml inside `.ci/run` on a
clean clone of commit a474359).

=========  ==========  ==========  ========  ==============  ================  ========
Corner     Rout (ohm)  Efficiency  Charge    Loss, shared    Loss, not shared  Ratio
=========  ==========  ==========  ========  ==============  ================  ========
tt         309         70.5 %      98.3 %    81.4 uW         164.6 uW          0.494
slow_cold  532         62.6 %      94.6 %    65.3 uW         117.1 uW          0.558
fast_hot   274         70.7 %      99.1 %    79.8 uW         163.5 uW          0.488
=========  ==========  ==========  ========  ==============  ================  ========

Charge is the voltage of C1A at the end of its P1 phase over the cell
voltage. The share phase removes about half of the bottom-plate loss at every
corner, as the charge reuse intends. The schematic with its well diodes gave
301 ohm, 74.1 % and 52.1 uW of shared loss at tt. Each drawn bottom plate
carries about 54 pF of well, because the 20 tap rings of a plate add about
24 % to its 360,000 um2 of gate, and Magic books the rings' n-tap as a drain
junction besides (doc/failures.rst, 5.9).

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

The capacitor units contact a fifth of each gate head, source and drain row
and ring short side. The long sides of each ring are contacted in pieces
centred on every gate, 1 um long at the top and 5 um long at the bottom,
where metal 1 straps them, and each MIM plate is contacted along a 2.4 um
strip. The units work in accumulation, so their charge reaches the bottom
plate through the n-well and the ring's bottom row, and the p+ rows carry
only the overlap charge. This took the drawn slice from 1.5 million shapes to
0.61 million, and its own sign-off from about 45 minutes of Magic time to
about 5 (DRC 124 s, extraction 60 s, LVS 64 s and the planted fault 120 s in
a `signoff run signoff/pwr_slice.toml` outside CI). The merged extraction
keeps the same devices, and its wiring capacitance falls from 298.9 to
281.7 pF.

The following table gives a hand estimate of the series resistance of one
capacitor unit's well path (kit typical values: n-well 1700 ohm per square,
n-tap contact 182 ohm, metal 1 0.125 ohm per square; spreading into the 5 um
pieces at the 20.29 um gate pitch).

==================================  ===============  ==============
Term                                full bottom row  5 um pieces
==================================  ===============  ==============
n-tap contacts                      0.08 ohm         0.34 ohm
well spreading into the pieces      0                14.6 ohm
well across the 25 um finger        19.4 ohm         19.4 ohm
metal 1 strap, 1.2 um, one end      25.4 ohm         25.4 ohm
via1 and via2 to the lane           7.9 ohm          7.9 ohm
total per unit                      52.8 ohm         67.6 ohm
==================================  ===============  ==============

With 20 units in parallel the pieces add 0.74 ohm to each flying capacitor,
1.9 ns at 2.57 nF, small against a 217 ns phase. With 0.74 ohm in series with
each capacitor's well in a scratch netlist the slice bench at tt read
312.5 ohm and 70.54 % against 309.0 ohm and 70.65 %. The strap was 0.23 um
wide at first, 133 ohm per unit, and with that whole path (8.76 ohm per
flying capacitor) in series with each capacitor's well the slice bench at tt
read 353.1 ohm and 69.36 %. At 1.2 um the path is 3.38 ohm per flying
capacitor, and the same test reads 325.5 ohm and 70.11 % against 309.1 ohm
and 70.60 % without it (extracted slice). The wider strap leaves the shape
count at 608,005.

The extraction of the drawn slice is capacitance only, so the resistance of
the flying-capacitor wiring was estimated by hand from the GDS (metal 3 and
metal 4 at 0.047 ohm per square, metal 2 at 0.125, 3.41 ohm a via cut) and
added to the finger-merged netlist as series resistors. The following table
gives the slice bench at tt (extracted slice) with these resistors, before
and after the wiring was widened.

============================================  ==========  ==========
Wiring                                        Rout (ohm)  Efficiency
============================================  ==========  ==========
0.6 um tracks and risers, 0.26 um straps      2480        39.1 %
10 um tracks, 3 um risers and straps, arrays  464.5       66.2 %
widened, capacitance only                     310.1       70.4 %
============================================  ==========  ==========

After widening, each switch reaches its capacitor riser through 3.0 to
11.1 ohm and each capacitor riser adds 4.4 to 5.7 ohm. The capacitor risers,
gate bars and well straps account for about 85 ohm of the remaining
difference to capacitance only, and the switch side for about 71 ohm. The
wider wiring adds 0.19 to 0.33 pF to each plate. In a `signoff run
signoff/pwr_slice.toml` outside CI charge_reuse read 0.494 at tt, 0.559 at
slow_cold and 0.488 at fast_hot, and the slice held 622,873 shapes on
3.318 mm2.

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

CM is a cell of its own, cmp_track, with an input pair of 160/3 and a mirror
of 32/2.6 on the same bias line IB1, and a second comparator that raises DIM
when VR falls below 0.194 of VSTOR. The following table gives its figures
(offset bench with 30 fixed-seed samples at tt with CM at the full-light
level of VR, 0.202 V, run with `signoff sim`, whose CM figure the CI run on
commit a474359 repeats, and a DIM trip bench of 30 samples outside
signoff/, schematic).

=======================================  =========  ===========  ==========
Figure                                   tt         slow_cold    fast_hot
=======================================  =========  ===========  ==========
CM offset, one sigma (mV)                1.582
CM offset, mean (mV)                     0.31
CM offset, mean plus 3 sigma (mV)        5.06
CE offset, one sigma (mV)                3.26
CE offset, mean plus 3 sigma (mV)        10.5
DIM trip, fraction of VSTOR              0.1942     0.1937       0.1964
DIM trip spread, one sigma (mV)          1.9
=======================================  =========  ===========  ==========

The step bench's skew is CM's sigma from this offset run (1.582 mV) at its
input pair, together with the sense and pilot divider ratios. DIM never rose
at full light in the step runs (highest level 0.4 mV), and it rises 21 to
27 us after the step to 30 % light with storage at 0.95 V. With storage at
0.85 V it stays low.

3.1 Bias and the Dim state
--------------------------

The bias block holds two self-biased cores. The first core runs while ENC is
high and feeds IB1 to IB5 and ID1 to ID4. In Dim a trickle core of about
0.1 uA feeds only the enable comparator's line. The bias bench cuts both
loops and runs .ac at the operating point. The following table gives its
figures (bias bench, `signoff sim` at each corner, schematic).

====================================  =====  =========  ========
Figure                                tt     slow_cold  fast_hot
====================================  =====  =========  ========
return ratio, largest (full core)     0.464  0.495      0.449
return ratio, largest (trickle core)  0.461  0.491      0.441
trickle line within 10 % (us)         2.97   2.36       2.17
IB1 (uA)                              0.255  0.163      0.366
ID1 (uA)                              0.505  0.322      0.727
full core within 10 % after ENC (us)  0.64   2.58       0.51
OK after ENC (us)                     2.37   6.65       1.29
bias draw in Dim (uA)                 0.27   0.19       0.38
====================================  =====  =========  ========

The enable comparator CE compares VR with a tap of VSTOR, so its threshold is
a ratio of pilot voltage to storage voltage. The following table gives it as
that ratio (1.86 Vpilot/VSTOR) and as a fraction of full light from the pilot
model (sense bench, `signoff sim` at each corner, schematic).

====================  ======  ======  ============  ============
Corner (storage)      On      Off     On, light     Off, light
====================  ======  ======  ============  ============
tt (0.95 V)           1.0853  1.0643  27.5 %        26.0 %
slow_cold (0.85 V)    1.0877  1.0646  about 22 %    about 21.5 %
fast_hot (0.95 V)     1.0852  1.0666  27.5 %        26.2 %
====================  ======  ======  ============  ============

Note that at 0.85 V the macro enables at about 22 % light, where it charges
storage, so the drain rows at 25 % light and 0.85 V do not read the Dim state.
The drain bench prints the storage current signed, negative where the macro
charges storage, and drain_dim runs at 0.85 and 0.95 V, so that 25 % light is
read inside Dim at 0.95 V.

The offset bench sweeps CE on its taps, as wired in the start-up block. The
pilot leads VR's lag by as much as keeps it above 0.40 V, so CE's sweep lasts
45 us with storage at 0.95 V and 147 us at 0.85 V, and VR then holds at the
top for 10 us. Against the earlier
fixed sweep of 126 us this took the 30 samples at tt from 1538 CPU s (CI run
on commit a474359) to 967 CPU s (`signoff sim` here) and moved
CE's nominal offset from 0.40 to 0.88 mV by the comparator's ramp lag, while
CM, CA, CB and CL read the same (offset bench, tt and slow_cold, schematic).
Its
30 fixed-seed samples at tt (`signoff sim`, schematic) give 3.26 mV one sigma, so at 3 sigma the on
ratio rises from 1.085 to about 1.15, above the 1.117 that 30 % light
reaches with storage at 0.95 V. A part with about 1.5 sigma of CE offset
would then not enable at 30 % light with full storage, which stands in the
open items. The same bench shows VR lifted by 15 to 20 mV within about 1 us
when ENC enables the comparators, and falling back over about 11 us.

4 Controller and start-up
=========================

The following table gives the controller's state durations (controller
bench, `signoff sim` at each corner, schematic, phases loaded with the slices'
input gates). The bench releases RSTN at 10.5 us, after the bias's OK, as
the start-up block does in the macro. The delays are current-starved cells on
ID1 to ID4.

=======================  ===========  ===========  ===========
Figure                   tt           slow_cold    fast_hot
=======================  ===========  ===========  ===========
S1 (ns)                  146.4        113.0        142.5
S2 (ns)                  41.0         38.6         35.4
highest rate (MHz)       2.52         2.69         2.70
S1 with DIM (ns)         1235         801          1148
rate with DIM (MHz)      0.39         0.57         0.42
least dead time (ns)     4.66         14.5         3.02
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
its VLOC load. The following table gives its figures with the bottom-plate
share (replica bench run with `signoff sim` at each corner, cell at 0.403 V,
the slice sheet of the previous landing with its well diodes as the load).
The limit case with the cell open was not run again.

==========================  =====  =========  ========
Figure                      tt     slow_cold  fast_hot
==========================  =====  =========  ========
VLOC running (V)            1.104  1.077      1.081
replica input power (uW)    29.9   31.6       36.8
VLOC rise time (us)         2.14   2.96       1.13
==========================  =====  =========  ========

The replica's input power is still over the 20 uW of the power budget,
because the slices' high-side gates draw about 18 uA from VLOC at 2 MHz. In
the typ bench at tt with the extracted slice the replica branch draws
38.9 uW (CI run on commit a474359).

6 Simulation time
=================

The whole macro costs about 7.1 CPU seconds per simulated microsecond at tt,
6.9 at slow_cold and 5.1 at fast_hot while it switches at full light. These
are the wall times of the typ bench's one-thread runs in the sign-off run over
their 40 us, with the operating point included. A cold start, which idles for
its first microseconds, costs 4.4, 4.9 and 3.8 s per us. These figures come from the
first landing's sign-off run on the slice sheet. With the drawn slice's
finger-merged extraction the typ bench costs about 10 to 11 s per us at tt. In the CI run on commit a474359, with eight runs at a time, the typ
bench's runs of 40 us took 331 to 434 s and the step bench's runs of 95 us
took 487 to 695 s of wall time each.

7 Range crossings
=================

The crossings of benches/crossings.toml add fast and hot at 0.85 V
(fast_hot_low), the passives at the opposite corner to the transistors
(slow_cold_low_rc, fast_hot_high_rc), slow and hot (slow_hot) and fast and
cold (fast_cold). They were run with `signoff sim` on a configuration that
includes benches/crossings.toml, for the capacitor unit and the replica only
(schematic).
The replica's runs used the replica with its bottom-plate share and the slice
sheet of the first landing (with its well diodes) as its VLOC load. The
following table gives the capacitor unit (capunit bench, density in fF/um2
and bottom-plate ratio at 0.4 V, accumulation time constant).

================  =======  =======  ========
Corner            Density  Ratio    tau (ns)
================  =======  =======  ========
fast_hot_low      6.94     1.39 %   1.78
slow_cold_low_rc  7.24     1.20 %   1.81
fast_hot_high_rc  6.94     1.39 %   1.78
slow_hot          7.01     1.38 %   1.78
fast_cold         7.19     1.21 %   1.80
================  =======  =======  ========

The following table gives the replica (replica bench, cell at 0.403 V).

================  ================  ==========  ==============  ===================
Corner            VLOC running (V)  Input (uW)  Rise time (us)  Least boot lift (V)
================  ================  ==========  ==============  ===================
fast_hot_low      1.069             35.7        1.65            0.813
slow_cold_low_rc  1.075             31.6        2.41            0.822
fast_hot_high_rc  1.082             36.8        1.66            0.917
slow_hot          1.071             32.6        2.46            0.827
fast_cold         1.096             33.1        1.63            0.916
================  ================  ==========  ==============  ===================

Nothing breaks at these crossings in the two blocks.

The other blocks' shortest benches were run at the same five crossings with
`signoff sim CONFIG BENCH --corner CORNER`, where CONFIG is a scratch
configuration outside signoff/ that holds the corners of
benches/crossings.toml and takes the slice from its finger-merged extraction
(build/layout/pwr_slice_merged.spice). The offset bench ran with
`--samples 0`, so it gives the offsets without mismatch. No bench needed an
`--at`, and the cmp_cm bench was run again with `--at vsup=0.95` at the two
0.95 V crossings. The figures come from the blocks' sheets, and the slice's
from its extraction.

The following table gives the comparator read through the sense dividers
(cmp bench, schematic).

================  ===============  ===============  ===================  ==================
Corner            Rise (ns)        Fall (ns)        Supply current (uA)  Current when off (nA)
================  ===============  ===============  ===================  ==================
fast_hot_low      20.8             31.6             5.96                 94.9
slow_cold_low_rc  45.8             35.2             1.97                 0.02
fast_hot_high_rc  22.0             30.8             5.07                 100.3
slow_hot          40.2             31.4             3.39                 1.64
fast_cold         25.9             21.4             4.87                 1.75
================  ===============  ===============  ===================  ==================

The worst delay is 45.8 ns at slow_cold_low_rc, inside the 60 ns of
check_delay and below the 54.4 ns of slow_cold.

The following table gives the comparator alone, driven from 1 kohm across
the common-mode range (cmp_cm bench, schematic). The bench holds its own
supply at 0.85 V, so it does not follow the corner's supply. Its two fast
and hot rows were run from a copy of the bench that lets the delay
measurements at 0.10 V fail. There the offset (17.9 mV) is larger than the
bench's 10 mV step, so the output does not switch.

================  ==================  ===================  ====================  ===================
Corner            Range in 60 ns (V)  Delay at 0.2 V (ns)  Offset at 0.2 V (mV)  Largest offset (mV)
================  ==================  ===================  ====================  ===================
fast_hot_low      0.15-0.35           29.4                 3.09                  17.9 at 0.10 V
slow_cold_low_rc  none                71.5                 0.72                  2.27 at 0.35 V
fast_hot_high_rc  0.20-0.35           35.1                 2.84                  17.7 at 0.10 V
slow_hot          0.10                63.9                 0.75                  2.81 at 0.10 V
fast_cold         0.10-0.35           41.8                 0.58                  3.16 at 0.10 V
================  ==================  ===================  ====================  ===================

At 0.95 V, the supply of the two 0.95 V crossings, the range is 0.15 to
0.35 V at fast_hot_high_rc (2.63 mV at 0.2 V) and 0.10 to 0.35 V at
fast_cold (0.51 mV). At fast_hot_low the bench gives the figures of
fast_hot, because the two corners differ only in the supply, which the bench
does not use.

The following table gives the offsets of the comparators on their sense
taps, without mismatch (offset bench, schematic). CB is wired as CA and
reads the same. CE's hysteresis is the step of the VE tap.

================  =======  =======  =======  =======  ===============  ===============
Corner            CM (mV)  CA (mV)  CL (mV)  CE (mV)  CM hyst. (mV)    CE hyst. (mV)
================  =======  =======  =======  =======  ===============  ===============
fast_hot_low      -1.19    3.74     1.40     0.76     0.71             2.43
slow_cold_low_rc  0.28     0.70     0.51     0.38     2.95             2.18
fast_hot_high_rc  -1.29    3.19     1.36     0.64     0.96             2.81
slow_hot          0.12     0.78     0.81     0.31     2.45             2.34
fast_cold         -0.04    0.58     -0.10    0.50     1.49             2.74
================  =======  =======  =======  =======  ===============  ===============

The same run gives CM at -0.06 mV (tt), 0.30 mV (slow_cold) and -1.41 mV
(fast_hot). The offset of CM without mismatch stays within 1.5 mV at every
corner, so it adds little to the 3-sigma figure of the tt sample run.

The following table gives the sense block (sense bench, schematic).

================  =====  ========  =========  ==========  ===============  ===========  ===================
Corner            k      VE ratio  CE on      CE off      CE on, VPILOT    VS tau (us)  Divider current (uA)
================  =====  ========  =========  ==========  ===============  ===========  ===================
fast_hot_low      0.621  0.1804    1.0865     1.0687      0.497 V          0.30         6.06
slow_cold_low_rc  0.621  0.1804    1.0873     1.0662      0.497 V          0.27         6.15
fast_hot_high_rc  0.621  0.1803    1.0853     1.0659      0.554 V          0.51         4.61
slow_hot          0.621  0.1804    1.0858     1.0647      0.496 V          0.48         4.46
fast_cold         0.621  0.1803    1.0853     1.0650      0.554 V          0.29         5.88
================  =====  ========  =========  ==========  ===============  ===========  ===================

CE's thresholds are given as the ratio of pilot voltage to storage voltage,
as in section 3.1, and stay within 0.2 % of those at the three corners.

The following table gives the bias block (bias bench, schematic).

================  ===========  ==============  =============  =========  =========  ==================  ============  ===========
Corner            Return full  Return trickle  Trickle (us)   IB1 (uA)   ID1 (uA)   Full core (us)      OK (us)       Dim (uA)
================  ===========  ==============  =============  =========  =========  ==================  ============  ===========
fast_hot_low      0.456        0.445           2.21           0.338      0.671      0.97                1.40          0.36
slow_cold_low_rc  0.508        0.507           4.70           0.223      0.442      2.00                4.36          0.27
fast_hot_high_rc  0.432        0.420           3.49           0.274      0.543      0.34                1.97          0.29
slow_hot          0.470        0.470           3.18           0.224      0.443      2.07                4.95          0.25
fast_cold         0.462        0.456           2.33           0.291      0.577      0.30                1.31          0.30
================  ===========  ==============  =============  =========  =========  ==================  ============  ===========

The return ratios are the largest over frequency, the trickle line and the
full core are the times to stay within 10 % (the full core after ENC), and
OK is the ready flag after ENC. The largest return ratio, 0.508 at
slow_cold_low_rc, meets the 0.8 of bias_stability.

The following table gives the controller (controller bench, schematic,
phases loaded with the slices' input gates, reset released after OK).

================  ========  ========  ===========  ==============  ===========  ================  ==========
Corner            S1 (ns)   S2 (ns)   Rate (MHz)   S1, DIM (ns)    Rate, DIM    Dead time (ns)    Power (uW)
================  ========  ========  ===========  ==============  ===========  ================  ==========
fast_hot_low      115.2     30.3      3.22         880             0.54         4.25              8.29
slow_cold_low_rc  86.4      31.0      3.30         560             0.80         14.6              5.46
fast_hot_high_rc  193.9     46.1      2.02         1578            0.31         2.91              8.40
slow_hot          105.1     33.8      3.11         747             0.62         9.33              5.75
fast_cold         142.6     37.6      2.65         1220            0.39         3.35              8.30
================  ========  ========  ===========  ==============  ===========  ================  ==========

The least dead time is 2.91 ns at fast_hot_high_rc and meets the 2 ns of
dead_time. Reset leaves P1 first at every crossing. The delay cells follow
the resistor corner through ID1 to ID4, so the highest rate spans 2.02 to
3.30 MHz here against 2.52 to 2.70 MHz at the three corners, and the share
state lasts up to 47.0 ns (S4 at fast_hot_high_rc).

The following table gives the start-up block (startup bench, schematic).

================  ===============  ==============  ======================  ================  ================  ==========
Corner            Light (VPILOT)   Dark (uA)       Power-down (uA)         Backup (us)       Well fwd. (V)     Sequence
================  ===============  ==============  ======================  ================  ================  ==========
fast_hot_low      0.337 V          1.17            0.18                    0.47              0.079             correct
slow_cold_low_rc  0.359 V          0.0001          0.07                    1.45              0.199             correct
fast_hot_high_rc  0.355 V          1.29            0.28                    0.38              0.089             correct
slow_hot          0.323 V          0.013           0.08                    0.96              0.079             correct
fast_cold         0.384 V          0.036           0.20                    0.48              0.073             correct
================  ===============  ==============  ======================  ================  ================  ==========

The well's forward bias is at most 0.199 V (slow_cold_low_rc), inside the
0.3 V of backup_well.

The following table gives the slice (slice bench on the slice's
finger-merged extraction, drawn before the contact change of section 2; the
later extraction gives the same ratios within 0.0003).

================  ==========  ==========  ========  ==============  ================  ========
Corner            Rout (ohm)  Efficiency  Charge    Loss, shared    Loss, not shared  Ratio
================  ==========  ==========  ========  ==============  ================  ========
fast_hot_low      280         66.7 %      98.2 %    70.9 uW         142.4 uW          0.498
slow_cold_low_rc  533         62.5 %      94.6 %    66.2 uW         118.4 uW          0.559
fast_hot_high_rc  275         70.6 %      99.1 %    80.9 uW         165.6 uW          0.488
slow_hot          419         64.3 %      94.4 %    70.7 uW         133.7 uW          0.529
fast_cold         255         72.1 %      99.3 %    82.6 uW         168.0 uW          0.492
================  ==========  ==========  ========  ==============  ================  ========

The ratio is at most 0.559 (slow_cold_low_rc), inside the 0.6 of
charge_reuse and equal to slow_cold, because the slice holds no resistor,
so the resistor corner of the crossing does not reach it.

No row breaks at the crossings. The comparator alone decides within 60 ns at
no common mode at slow_cold_low_rc, as at slow_cold, and only at 0.10 V at
slow_hot. Behind the sense taps it meets check_delay at every crossing.

