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

1.5 Slow charging phase
-----------------------

With the first switch widths the controller's 95 % checks almost never
tripped inside a phase, so the timeouts set the rate at about 0.8 MHz. Cause:
the P1 charging path (S1 and the S2 pair) had a time constant of about
150 ns against a phase of 100 to 150 ns. Fix: S1, S3 and S5 widened to
400 um, S2 and S4 to 300 um, S6 to 900 um and S7 to 600 um. The slice bench
at tt then gave 98 % charge at the end of a 217 ns phase and 300 ohm per
slice at 2 MHz.

1.6 VSTOR-domain drivers near off at slow_cold
----------------------------------------------

At slow_cold the slice bench stalled (1 us of simulated time in more than
5 minutes), the low-side gates rose over 200 ns and a bottom plate was pulled
to -0.34 V. Cause: pfet_01v8 at L = 0.15 passes only 1.3 uA/um at 0.85 V
source-gate and 0 C at ss (3.2 uA for W = 6, DC run), so the drivers' pull-up
barely conducted. Fix: every driver and level-shifter PMOS of pwr_slice and
replica is pfet_01v8_lvt at L = 0.35 (66 uA for W = 6 at the same point),
with the last low-side stages doubled. The slice bench then ran in 34 s at
slow_cold.

1.7 Storage drain at fast_hot
-----------------------------

The first whole-macro drain runs drew 17.5 uA from storage in the dark at
fast_hot, against the specification's 5 uA. Reading each block's supply
strap showed 3.6 uA in each slice, 5.6 uA in the replica and 3.6 uA in the
controller. Cause: every other stage of an idle driver chain holds its
pfet_01v8_lvt off, and at L = 0.35 that device leaks 65 nA/um at ff and 70 C
(DC run), against 4.6 nA/um at L = 0.5. Fix: every logic and driver PMOS of
pwr_slice, replica and controller is at L = 0.5, the last stages 1.4 times
wider. The same run then drew 3.2 uA.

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
ran out of headroom at 0.85 V with slow thresholds (under 0.1 V across it at
a common mode of 0.19 V). Fix: the input pair at L = 3 and a tail of 14
units. It is still marginal, and the comparator alone from 1 kohm takes 79
to 304 ns at slow_cold (cmp_cm bench).

2.4 Delay through the sense dividers
------------------------------------

The 95 % checks took 68 to 118 ns through their dividers. Cause: the 30 kohm
taps drive about 1.5 pF of input pair, and the tail kicks the tap. Fix: a
1.46 pF MIM capacitor from each plate to its tap, so a plate step reaches the
tap at once (32, 54 and 31 ns at tt, slow_cold and fast_hot, cmp bench).

2.5 Comparator current and leakage
----------------------------------

The comparator drew 4.8 uA, and with EN low its lvt logic leaked about
0.5 uA at fast_hot. Fix: one 0.25 uA unit, a 14-unit tail and 2 units for the
second stage, CE and CL at a quarter unit, and the output logic PMOS at
L = 0.5. Series supply switches were tried against the leakage and cost 20 ns
at slow_cold, so they were removed.

2.6 Comparator offset
---------------------

The random offset is 4.4 mV (one sigma, 30 fixed-seed samples at tt),
against about 1 mV that the 95 % checks need. Cause: the NMOS load mirror.
Degenerating it gave 94 to 117 ns at slow_cold, so it is not applied. Open.

2.7 Ready flag
--------------

The bias ready flag's level check trips on the rising edge before the current
is within 10 %, and it does not see a static current error. Fix: the ramp
restarts with ENC and runs about four times longer (MOK 0.5 um), and the
level margin is 5 % (MLP 2.1 um). OK now comes 0.78 to 4.07 us after the
current is within 10 % (bias bench, fast_hot and slow_cold), although the
level check alone still trips early.

2.3 Floating sense ground
-------------------------

The sense block tied its dividers to the global ground node, which a
subcircuit must not do. Fix: a VSS port.

2.8 Reference kicked by the comparators
---------------------------------------

In the first whole-macro run the converter started and stopped every few
microseconds. VR, the pilot divider's tap, swung between 0 and 0.45 V each
time the comparators were enabled, so CE fell, the controller went back to
reset and the comparators were disabled again. Cause: VR has 0.37 Mohm behind
it and carries the gates of two input pairs of about 2 pF, which the tail
node kicks when a comparator turns on. Fix: 30 pF of MIM on VR. The pilot
divider is never switched off, so VR is settled before every wake.

2.9 Reworked comparator and bias, not kept
------------------------------------------

A second comparator and bias were built against the comparator's offset and
the reference's operating point: a load mirror of 16/1.3 in two fingers,
outputs of 6 units for CA and CB, and a weak-inversion core at a size ratio
of 4 with a 4 times longer degeneration and 2.9 pF on nbias. On their own
benches they held: the return ratio peaked at 0.41, 0.45 and 0.39 (bias
bench, tt, slow_cold, fast_hot), the offset fell to 2.50 mV one sigma (offset
bench, 30 samples at tt) and the check delay stayed under 60 ns. In the whole
macro they failed. At slow_cold the step bench held the cell at 482 to 552 mV
at full light (cell power 46 to 76 %, against 98 % before), the CE bias line
at tt settled only after 79 us in the cold start (row bias_startup, 20 us),
and the typ bench's window drifted by 0.6 to 2.3 points between its halves
at every corner. Cause: not isolated. The slice and controller without the
rework gave 98.2 % at slow_cold, 0.85 V, skew -3 (step bench), so the
rework is the change that broke tracking, and the slower CA and CB checks at
slow_cold are the likely path. CE's line was also moved by the delay cells
(3.10). Fix: the first comparator, bias and sense
sheets are kept, and the rework stays open.

2.10 Tracking comparator of its own, not kept
---------------------------------------------

A cell of its own for CM (input pair 160/3, mirror 32/2.6) with a headroom
flag that lengthens the least state at dim light gave 1.48 mV one sigma of
offset and 66.7 % efficiency after the step at tt, 0.95 V, skew -3 (step
bench), against 42.0 %. It was built on top of the reworked bias of 2.9 and
was run at tt only, and at fast_hot on a 30 % light bench it reached only
55.1 %. Not kept for that reason at first. The cell was later ported to the
first bias core (2.13 to 2.16 give what it then met), and it is the tracking
comparator now.

2.11 Bias bench did not finish
------------------------------

At tt and fast_hot the bias bench did not finish within its 4 minutes.
Cause: the loop-cut copy's 1 GH inductor and 1 F capacitor stayed in the
22 us transient. Fix: the copies run the transient closed through 1 nH and
1 fF (alter) and get the cut back for the operating point and .ac. The bench
now takes about 10 s a corner.

2.12 Trickle core scaled from the full core
-------------------------------------------

A trickle core for Dim made by scaling the full core (NMOS W/L 0.05 at
L = 8.4, ten times the degeneration) gave ID1 of 0.232, 0.489 and 0.735 uA
against 0.310, 0.510 and 0.764 uA (slow_cold, tt, fast_hot), 25 % low at
slow_cold, which would move the delay cells and the check delay. Fix: the full
core is kept as it was and runs only while ENC is high, and a separate
trickle core of about 0.1 uA feeds the enable comparator alone.

2.13 Enable comparator at trickle current
-----------------------------------------

CE could not stay a copy of the shared comparator cell at trickle current.
Cause: the cell's bias node carries about 1.2 pF of gates, so at 6 to 25 nA
it takes 15 to 60 us to decide. Fix: an enable comparator of its own in the
start-up block.

2.14 Trickle line moved by the main stage
-----------------------------------------

bias_startup read 34.6 us at slow_cold. Cause: the enable comparator's line
at 18 nA dipped 10.7 % when the main stage started, because VSTOR steps up
about 28 mV through its 20 ohm. Fix: two trickle units, 0.8 pF on tnbias and
0.4 pF from tpbias to VSTOR. bias_startup is then 4.28 us at slow_cold, with
excursions within 6.3 %.

2.15 Enable comparator in triode at fast_hot
--------------------------------------------

The macro did not wake at fast_hot and 30 % light. Cause: in the first enable
comparator ME5 (8/8) loaded the first stage with 0.56 pF, which slewed at
about 2 mV/us, and its input pair ran in triode (tail 0.42 V, load 0.33 V).
Fix: input pair 4/8, loads 8/4, ME5 4/1. Wake at 30 % light is 3.48 us at
fast_hot.

2.16 Headroom flag of the tracking comparator
---------------------------------------------

The headroom flag DIM, a comparator of VR against a tap of VSTOR, first spread
6.5 mV one sigma with an 8/2 pair and a 4/2 mirror, about its whole window
between full and 30 % light. At fast_hot its trip moved 2.5 % lower, because
MD5 at L = 0.5 had a higher threshold than the mirror at L = 2.6 and pushed
the pair near triode. The tap at a fifth of VSTOR ignored the storage pin's
rise of about 25 mV at full light behind its 20 ohm, and with the divider
opened at its foot the tap started at VSTOR, so DIM rose for 3 us at enable
at full light. Fix: pair 80/3, mirror 32/2.6, MD5 48/2.6, the tap at 0.194
with 2 pF on it, and the enable switch at the top of the divider. The trip
then spreads about 1.9 mV one sigma (30 samples at tt, a bench outside
signoff/), 0.1942, 0.1964 and 0.1937 of VSTOR at tt, fast_hot and slow_cold.

2.17 Centred checks, not kept
-----------------------------

The 95 % checks were lowered to about 92.3 % (XRBA2 and XRBB2 at L = 65
instead of 62.6) against the timeouts at fast_hot. The typ bench at fast_hot
then held one mode at 1.53 MHz (65.4 %, halves 0.04 point apart), but at tt
the rate rose to 2.25 MHz, efficiency fell from 65.5 to 64.1 % and control
power rose to 69.3 uW against the 70 uW row. Not kept.

3 Controller and start-up
=========================

3.1 Slow controller at slow_cold
--------------------------------

The first controller held S1 for 359 ns at slow_cold (controller bench).
Cause: about 10 ns per gate at ss, 0.85 V and 0 C, over about six gates per
handover (NOR3 stacks, latch, decode), on top of the delay cell. Fix: NAND
set/reset latches with lvt devices and one level of decode. S1 is now 124,
144 and 124 ns at tt, slow_cold and fast_hot.

3.3 Delay cells
---------------

Current-starved delay cells biased from cmp_bias first spread 1.98 times
between fast_hot and slow_cold (107 to 213 ns), which no scaling fits into
the 100 to 150 ns window of S1, and the first landing used res_high_po
resistors charging MOS capacitors instead. The cells are now current-starved
again, each discharging a pfet_01v8 accumulation capacitor into its own sink
(ID1 to ID4, 0.310, 0.510 and 0.764 uA at slow_cold, tt and fast_hot), and
three faults were met on the way (controller bench, schematic):

- With an lvt trip inverter S1 spread 2.7 times (239 ns at slow_cold, 89 ns
  at fast_hot). Cause: the trip level fell at slow_cold, so the swing grew
  where the current was smallest. Fix: a regular-threshold nfet_01v8 trip
  against a weak lvt PMOS load that is on only while the cell runs, so the
  swing shrinks where the current is low. S1 now spreads 1.23 times (113 to
  134 ns).
- All four latches set at once at slow_cold after a timed-out state of
  3.4 us, and P1 never rose again. Cause: the S1 cell's ramp was still
  refilling, so its trip node still read done. Fix: an NMOS holds each trip
  node low while its cell is idle, and a wider precharge on the S1 cell.
- The fractional wait came out at 1.5 us instead of 2.5 us after a timeout.
  Cause: its 7 pF ramp refilled only partly within one share phase. Fix:
  precharge PMOS of W = 16 for the fractional wait and 4 for the 95 %
  timeout.

3.4 Dead time
-------------

P2 rose before P1 fell at fast_hot (-0.13 ns), and later 0.06 ns. Cause: a
one-gate skew in the handover. Fix: a long-channel PMOS in the first buffer
of each phase output delays every turn-on (3.8, 12.7 and 2.5 ns at tt,
slow_cold and fast_hot).

3.2 Backup switch well
----------------------

The VSTOR-to-VLOC backup switch's n-well was forward-biased by up to 0.8 V.
Cause: the well was tied to one side, and in Dim the disabled VLOC comparator
let the switch turn on with VLOC above VSTOR. Fix: a single lvt PMOS whose
well sits on vmax, the higher of VLOC and VSTOR from two cross-coupled lvt
PMOS with a 0.55 pF hold capacitor, turned on by a bias-free detect that runs
whenever there is light (0.08 to 0.20 V forward at the three corners).

3.5 Start-up operating point at slow_cold
-----------------------------------------

The start-up block's operating point failed at slow_cold. Cause: an
nfet_01v8 sink at W = 0.42, L = 20 falls in a kit bin with a negative Pclm
at ss. Fix: three W = 0.5, L = 16 devices in series.

3.6 Backup switch too weak
--------------------------

The backup switch took 18 us to charge VLOC at slow_cold. Cause: pfet_01v8
at L = 0.15 passes a few uA at 0.85 V. Fix: pfet_01v8_lvt, W = 14, L = 0.6
(1.46 us).

3.7 Replica limit and selector
------------------------------

The replica's VLOC limit first had the wrong polarity, so S7 never closed.
Its VMAX selector then had a dead zone between VSTOR and VSTOR plus the PMOS threshold, where
VMAX sagged to 0.65 V and VLOC fed back into VCELL. A divider into an
inverter threshold spread 13 % over the corners. Fix: one more inverter, a
selector whose VLOC-side PMOS is always weakly on, 7 pF on VMAX, and a PMOS
detector from VLOC with its gate on VSTOR (about 3 % over the corners). At tt
VLOC peaks at 1.788 V with the cell open, only 12 mV under the limit.

3.8 VLOC limit against the pilot
--------------------------------

The VLOC limit trips at VSTOR plus a PMOS threshold, so VLOC reaches 1.839 V
in the typ bench at slow_cold with storage at 0.95 V. A limit that compares
VLOC/10 (its own 2 Mohm divider, gated until enable) with a 7.75/29 tap of the
pilot divider in a sixth comparator was tried: VLOC then peaked at 1.848 V in
a 12 us typ run at slow_cold, 0.95 V. Cause: the comparator's input pair
(about 2 pF a side) kicks both high-impedance taps when the comparators are
enabled, from 0.134 to 0.321 V on the VLOC tap and from 0.173 to 0.219 V on
the pilot tap with 9 pF, and they settle with about 2.7 us, so the limit sat
near 1.9 V during the first rise of VLOC. On a share of CL's low bias line
the comparator first took 5 us to decide. Not kept: the VSTOR-referred
detector stays, and the item stands in the open-item list.

3.9 Share cell drew current in reset
------------------------------------

The first current-starved controller raised the storage drain in power-down
at fast_hot from 4.05 to 4.92 uA, 0.08 uA under the 5 uA row. Cause: in reset
the share state's gate g24 is low, so the share cell's trip load is on while
its ramp stays high (its ID2 sink is off with the bias), and the load and the
trip NMOS conduct 1.06 uA (operating point of the controller in reset,
fast_hot). Fix: a PMOS in series with the trip load, off in reset (W = 4,
L = 0.35, so that it adds little to the load). The controller then draws
0.45 uA in reset at fast_hot.

3.10 CE's bias line moved by the delay cells
--------------------------------------------

With the current-starved delay cells, CE's bias line never settled within
10 % in the cold start at any corner, so the row bias_startup had no value
(coldstart bench, schematic). Cause: the four ID sinks share nbias with
CE's trickle line, and the delay cells connect and release them every state,
so nbias moves with the controller. Fix: 2.9 pF of MIM on nbias. The bias
then settles in 3.07 us at slow_cold and 1.13 us at fast_hot, against a limit
of 20 us.

3.11 VLOC detector draw in Dim and power-down
---------------------------------------------

The VLOC detector drew 0.57 uA in its sinks and 0.23 uA of shoot-through in
its inverter at fast_hot, in Dim and in power-down. Fix: sink stacks twice as
long and a weak inverter. drain_pd went from 4.08 to 3.42 uA.

3.12 Least state at dim light
-----------------------------

With 182 um2 added to the least-state ramp, efficiency after the step to 30 %
light was 56.5 % at 0.63 MHz at fast_hot (a 30 % light bench outside
signoff/), 1.5 points over the row. Fix: CD1X at 40/7.6 (304 um2), which gives
0.42 MHz and 61.0 % (step bench, fast_hot, 0.95 V, skew -3).

3.13 VLOC peak at start
-----------------------

VLOC reached 1.846 V in the typ bench at slow_cold with storage at 0.95 V,
where its limit trips. Cause: CL is enabled together with the controller's
release from reset, and its bias node slewed from VSTOR to its level on IB5
alone, so CL stayed blind for about 3 us while the replica lifted VLOC to
the limit (VL above VS from 7.3 us, CL high at 8.75 us). Speed-up capacitors
on the VL divider and a lower tap pair for CL did not move the peak. A
0.2 pF capacitor from each comparator's inverted enable to its bias node
brought the peak to 1.654 V, but it moved CE's bias line by 10 % when the
running comparators were enabled together (bias_startup 18.6 us), and 0.29 pF
on IB5 alone gave 1.540 V. Neither was applied, because the trickle bias of
2.12 changed how the comparators start: with it the peak is 1.727 V in the
typ bench at slow_cold on the schematic slice with its wells.

3.14 Replica bottom plates
--------------------------

The replica drew 36.1 uW in its own bench at tt, against 20 uW in the power
budget. A run without the well diodes of its four flying capacitors gave
26.9 uW, so about 9 uW went into their bottom plates. Fix: share switches
between the halves' bottom plates as in the slice, at 6 % of the slice's
width with their gates on VSTOR. The replica bench then gave 29.9 uW and the
typ bench's replica branch 37.2 uW instead of 40.2 uW (tt, schematic slice).

3.15 Two-step high-side gate drive, not kept
--------------------------------------------

An NMOS follower from VSTOR beside each nH driver (W = 40 and 100) was tried,
so that VLOC would only top up the high-side gates. The slices' VLOC load fell
from 20.5 to 19.3 uA (replica bench, tt). Cause: most of those gates' charge
is inversion charge above VCELL plus a threshold, out of the follower's
reach. Not kept.

3.16 Headroom flag at 0.85 V storage
------------------------------------

After the step to 30 % light with storage at 0.85 V, eff_dim reads 48.1 % at
slow_cold and skew -3 (step bench, extracted slice, CI run on commit 0331aed).
There every P1 lasts 478 ns, about the 95 % timeout (493 ns in the
controller bench), with no wait between cycles, so the macro cycles at
0.9 MHz, against 0.45 MHz and 61.5 % at skew +3. DIM stays low, because it compares VR with a fixed fraction of
VSTOR. The pilot model gives 0.571 V at 30 % light and 0.652 V at full light,
so VR is 0.177 and 0.202 V. DIM must be high at 30 % light with 0.85 V
storage (a fraction above 0.208) and low at full light with 0.95 V storage
(a fraction below 0.213). That window of 2.2 % is narrower than the flag's
own spread (0.1937 to 0.1964 over the corners, 1.9 mV one sigma), so no
fraction of VSTOR serves both. The rate was later bounded through the 95 %
checks instead (3.18).

3.17 Enable comparator at nine times its area, not kept
-------------------------------------------------------

CE's sample run gives 3.32 mV one sigma (offset bench, 30 samples at tt), so
a part about 1.5 sigma high would not enable at 30 % light with storage at
0.95 V. Each pair device and each mirror device was made three devices in
series of nine times the area at the same W/L (288 um2 a side). The on
ratio moved from 1.085 to 1.088 at tt in the sense bench's ramp, but ENC
then rose 9.6 us after the VE step at slow_cold instead of about 3.5 us, and
the start-up bench's sequence check failed there, because the trickle line
now charges about 4.6 pF of mirror gates. Not kept. A larger pair with a
smaller mirror, or more current on CE's line within the Dim budget, is the
next step. Open.

3.18 Timeout of the 95 % checks
-------------------------------

The cause of 3.16 was the 95 % timeout, not the flag. At 30 % light the cell
current charges the flying capacitors for longer than the 0.49 us timeout at
slow_cold, so CA and CB never tripped. Each state ended at the timeout with
the capacitors at about 93 % of the cell, and CM stayed high, so no state
waited for the tracking decision (a 30 us run at 30 % light with the
comparator outputs saved, slow_cold, skew -3, 0.85 V, outside signoff/). At
full light the checks trip within about 440 ns, so the timeout never ended a
state there. Fix: CT95 at 30/10.5 (315 um2) and its refill switch at W = 12.
The timeout is 1.58, 1.38 and 1.40 us at tt, slow_cold and fast_hot
(controller bench, schematic), under the 2.2 to 2.6 us of the fractional
wait. eff_dim at slow_cold, skew -3, 0.85 V went from 48.3 to 61.6 % at
0.46 MHz, with the full-light window unchanged (p_full_pct 98.13 %, step
bench, extracted slice), and the typ bench at tt read 61.42 %.

3.19 Enable pulse at a wake at slow_cold
---------------------------------------

With the drain bench starting in the dark (section 4.19), ENC rose for 0.50 us
at 8.1 us at slow_cold, 25 % light, 0.85 V, while VR (0.071 V) lay far below
VE (0.154 V) (a copy of that run with CE's nodes saved, outside signoff/,
extracted slice). When ENB rises, VE falls from VSTOR to its tap and pulls
CE's tail node to -0.24 V through the pair's gates; the line current then
recharges the tail and, while the mirror's gates (about 0.5 pF, estimated from
their 128 um2) charge, the VE side lifts the first stage's output (0.39 V
against 0.31 V on the mirror at 8.0 us) and CE fires until the mirror takes
over. RSTN stayed low, so nothing started, and the drain bench read 0.96 uA
there. At tt (15 and 25 % light, 0.85 V) and fast_hot (25 % light, 0.85 V;
20 % light, 0.95 V) ENC stayed below 1 mV in such copies with the light
raised over 0.5 us (extracted slice).

Tried: a hold on the first stage (MEK1) released when half of CE's line
current has charged 0.75 pF to the threshold of a long inverter. The pulse was
gone (ENC below 21 uV), but in the wake bench at slow_cold and full light ENC
moved from 7.81 to 20.39 us and t90 from 17.33 to 29.94 us (a copy of the CI
run's deck before and after, outside signoff/, extracted slice). That start
lies past the typ bench's window (from 15 us) and the step bench's full-light
window (22 to 35 us), so it was not kept. A hold timed on the mirror itself,
or a VE that does not swing to VSTOR while disabled, is the next step. Open.

3.20 Replica stack top at start
-------------------------------

Section 4 of the datasheet held every device to 1.8 V on the strength of
the VLOC rows alone. In cold starts (every node at 0 V) and wakes from a
settled power-down at full light, the replica's stack top nodes T2A and T2B
reached 1.907 V at fast_hot with storage at 0.85 V, 1.892 V at fast_hot with
0.95 V, 1.884 V at tt with 0.85 V and 1.80 V at slow_cold with 0.95 V, for
about 0.1 us at the end of Starting, while VLOC stayed at or below 1.74 V
(whole-macro runs outside signoff/ with those nodes saved: the slice from
its extraction, every other block from its sheet, the fitted cell, storage a
source behind 20 ohm, PD through 1 kohm with 2 ns edges). The devices on
them are S3A_2 and S3B_2 (drain to gate while GH1 or GH3 is low, and drain
to substrate) and the sources of S7A_1 and S7B_1. In steady running the
highest node is 1.07 to 1.20 V. Cause: in Starting the main stage is open
and the cell sits near its open-circuit voltage; once VLOC reaches its
limit, the replica's output switches are held open while the replica keeps
switching, so its top plates float to about three cell voltages. The limit
of design review item DR-11 holds VLOC, not the stack top, and no bench
reads these nodes. Fix: none in the circuit. The datasheet, section 4, and
DR-11 now state the excursion.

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

4.4 Sense bench read VR's lag
-----------------------------

The sense bench read the enable threshold from the pilot ramp, and the 30 pF
on VR lags that ramp by about 2 mV. Fix: the thresholds are read from VR
itself, and the ramp is four times slower.

4.5 Start-up bench timing
-------------------------

With the enable comparator in the start-up block, CE rises about 3.5 us after
VE steps at slow_cold, so the start-up bench's sequence check failed. Fix:
the check times and the OK edge of the bench follow.

4.6 Controller bench too short for DIM
--------------------------------------

The controller bench's DIM cycle ran past the end of the run. Fix: the run is
40 us, because the DIM cycle lasts 2.6 us at tt.

4.7 Drain bench at slow_cold and 25 % light
-------------------------------------------

At slow_cold the drain bench's operating point fails, and ngspice's transient
fallback leaves VR (30 pF) at 0.141 V instead of 0.166 V, so the run at 25 %
light reads a Dim current (0.54 uA), although at 0.85 V storage the macro
enables there by design and charges storage. Closed by section 4.19.

4.8 Step window before the wake had ended
-----------------------------------------

With the trickle bias the macro wakes in about 16 us at slow_cold, so the
step bench's full-light window (12 to 25 us) held the start, and
cell_power_full read 70.6 and 73.6 % at slow_cold, 0.85 V, skew +3 and -3
(step bench, extracted slice). Fix: the step moves to 35 us and the window
to 22 to 35 us, with the same lengths of both windows. The same runs then
read 97.7 and 98.1 %.

4.9 Signed storage current in the drain bench
---------------------------------------------

In the CI run on commit 0331aed on another machine, signoff refused drain_dim
with i_stor_ua at -118.88 uA, a figure that meets its limit by its sign alone.
At 25 % light and 0.85 V storage the macro enables by design, and from the
transient-fallback operating point it had started and was charging storage,
while the same runs here read it still starting (0.42 to 1.05 uA). Fix: the
drain bench declares its storage current signed (negative where the macro
charges storage), and drain_dim runs at both storage voltages, so 25 % light
reads the Dim state at 0.95 V at every corner.

4.10 Time step of the whole-macro benches
-----------------------------------------

To shorten CI, the typ bench at tt ran with larger limits on the time step.
With a 10 ns or 25 ns cap (against 2 ns) the main stage never cycled: the
replica lifted VLOC to 1.38 V within 5 us and the controller did not leave
its start. The cause is not found, so the 2 ns cap stays. Looser tolerances
(vntol 10 uV, abstol 10 pA) gave 555 s against 618 s for the same run and
61.43 against 61.42 % efficiency, too little gain to take. Gear integration
ran slower than the trapezoidal rule and was stopped. Later, with the same
typ run at tt alone on the machine, a 3 ns cap took 250 s against 280 s and
gave the same figures, and a 4 or 5 ns cap stalled the controller again (the
replica drew 0.008 uW), so the 2 ns cap stays.

4.11 Controller bench released reset before the bias was ready
----------------------------------------------------------------

The controller bench released RSTN 0.5 us after enabling its bias, before
OK at every corner (OK takes 1.3 to 6.7 us). Where the delay cell D2 had
not yet set its output, a P2 pulse left before P1, so the bench's reset
check failed at tt, slow_hot and fast_cold, and its P2 count shifted by one
cycle, which made the S2 figure read the S4 state of the cycle before (the
range crossings found it). Fix: the bench holds reset to 10.5 us, after OK,
as the start-up block does in the macro, and the dead-time search now
includes the first cycle after each reset. The reset check then passes at
tt, slow_cold and fast_hot.

4.12 Offset bench on a stale operating point and before the bias
-----------------------------------------------------------------

The offset bench took its levels from a VE divider that no longer exists,
so CM sat at 0.146 V instead of the 0.18 to 0.20 V of VR in use, and it
swept from 4 us, before the bias was ready at the slow corners (CM
hysteresis of 8.1 mV at slow_cold_low_rc). Fix: the bench wires the start-up
block as in the macro, takes every level from the sense block's ratios with
VR at its full-light level, and sweeps from 20 us. CM's sample sigma rose
from 1.342 to 1.582 mV, and the step bench's skew follows it. With a 12 mV
margin one sample of 30 found no rising CE trip, because CE's spread is
3.3 mV one sigma; the CE sweep runs 20 mV beyond each tap level. A first
version of the CE sweep took the pilot down to 0.400 V at slow_cold, close
to the 0.356 V light threshold, because its lead ahead of VR's lag was
applied over 10 us. Fix: a 14 us segment, which keeps the pilot above
0.394 V.

4.13 Comparator bench voided at the fast, hot corners
-----------------------------------------------------

At fast_hot_low and fast_hot_high_rc the cmp_cm bench's runs were voided
("the measure tr, tf found nothing"), because at 0.10 V common mode the
comparator's offset (17.9 mV) exceeds the bench's 10 mV step, so its output
never switches, and a failed measure voids a run unless the bench lists it.
Fix: the bench lists the delay measurements that a point out of range
cannot find in may_fail. The same holds at fast_hot, which differs only in
a supply that the bench does not use.

4.14 Faster CE sweep missed a late trip
---------------------------------------

To shorten CI, the offset bench's CE sweep now leads VR's lag by as much as
keeps the pilot above 0.40 V, 19 us a segment with storage at 0.95 V instead
of 56 us. In the 30 samples at tt one part (CE offset 9.1 mV) then found no
rising trip, because on the faster ramp the trickle-biased comparator
tripped after VR had reached its top. Fix: VR holds at the top for 10 us
after the rising segment. All 30 samples then trip, with CE at 3.26 mV one
sigma against 3.32 mV on the slower sweep (`signoff sim`, schematic).

4.15 Settle monitor stopped nothing
-----------------------------------

To shorten CI, the coldstart and wake benches stop once the cell power has
held 91 % of its maximum for twice the cycles that the measurement needs. On
a small test deck the stop on the monitor's counter never fired and the run
went to its end. Cause: ngspice checks a stop condition against saved
vectors, and the benches save only what the measurement reads. Fix: the
counter node is saved with the others.

4.16 Maximum-power table at low light
-------------------------------------

The monitor's table of the cell's maximum power against light was up to
12 % off between points in steps of 0.05, and 0.83 % off in steps of 0.01,
against one point of margin. Cause: where the shunt resistance dominates,
the maximum power goes as the square of light. Fix: the generated table
holds the maximum power over light, which is nearly linear, and a source
multiplies it back by light; it is within 0.063 % of the fit from light
0.001 to 1. The wake runs that stop early end with ngspice's last stored
message, from the operating point's gmin stepping, in place of the pause;
the wave is whole up to the stop and its figures equal those of the full
run (wake, tt, full light: 5.997 us and 1.6639 V on both).

4.17 Earlier step with VR preset, not kept
------------------------------------------

To shorten the step bench by 10 us, its step moved from 35 to 25 us and the
full-light window to 12 to 25 us, with VR preset to its full-light level.
At slow_cold, skew -3, 0.85 V cell_power_full then read 73.6 % (step bench,
extracted slice), because the first P1 still came at 12.8 us: the wake is
set by the bias and the replica's start, not by VR's settling. Not kept.

4.18 Drain window inside the start at fast_hot
----------------------------------------------

In the CI run on commit 268f7d5 drain_dim read 15.955 uA at fast_hot, 25 %
light, 0.85 V, a point where the light enables the macro. CE tripped at
about 17 us there, and the replica's start and the first cycles of the main
stage drew up to 600 uA from storage before 20 us, inside the window of 10 to
20 us. A run of 40 us (drain bench, extracted slice) showed the macro charging
storage from 26 us on, at 110 to 140 uA. The same point had read -53.2 uA in
the run on 63aa695, where CE tripped earlier, so the figure hung on the
enable's timing. Fix: a run in which ENC has risen by 20 us goes on to 40 us
and reads 30 to 40 us, and an idle run stops at 20 us and reads 10 to 20 us as
before, which keeps the bench's CPU time near its old value. Runs of 40 us
read from 30 us on gave at fast_hot -138.07 uA at 0.85 V and 4.601 uA at
0.95 V with 25 % light, and 4.2564 and 4.6518 uA at 20 % light, at tt
-36.218 and 1.0512 uA and at slow_cold 0.73217 and 0.50479 uA with 25 %
light (0.85 and 0.95 V). The bench as kept gives -138.24 uA at fast_hot, 25 %
light, 0.85 V (run to 40 us) and 4.2501 uA at 20 % light (stopped at 20 us).
At slow_cold and 0.85 V the run still reads the macro before its start
(section 4.7).

4.19 Drain bench on ngspice's transient fallback
------------------------------------------------

In the CI run on commit 4a94452 on another machine, drain_dim gave no value at
tt, 15 % light, 0.85 V: ngspice had not finished after 20 minutes. The bench
took its operating point at the run's own light. In the CI run here on the
same commit that point failed gmin and source stepping, fell back to ngspice's
transient operating point, ENC rose and the run went on to 40 us (56 s); the
same deck run again here later converged by true gmin stepping and stopped at
20 us (22 s). Which path a run takes hangs on the machine, and every run at a
light where ENC had risen had taken the fallback. Fix: the bench takes its
operating point in the dark and raises the light to its level over 1 us, as
light reaches the cell after darkness. Every operating point of the bench then
converged by gmin stepping here (dynamic at tt and slow_cold, true gmin at
fast_hot with 0.85 V), and no run fell back to the transient one (signoff sim
of the drain bench at each corner, extracted slice). The reading is now the
Dim draw 9 to 19 us after the light is up, in a run where ENC stays low. At
25 % light and 0.85 V the macro no longer enables within the run, because VR
(30 pF behind the divider) is still rising (about 0.135 V at 20 us at tt); the
run there reads 0.497 uA at tt and 3.82 uA at fast_hot instead of a charging
current. This also closes section 4.7: at slow_cold the run converges and
reads the Dim state (0.36 to 0.96 uA at 0.85 V), where the enable pulse of
section 3.19 is seen.

4.20 Cell model digits hung on the CPU
--------------------------------------

In .ci/run on a clean clone of commit 8901c81 here, the cell model that
scripts/cell_fit.py wrote differed from the committed one in the tenth digit
(I0 1.042638817e-11 against 1.042638819e-11, and one row of the
maximum-power table). Cause: the fit solved its 3 by 3 linear part with
numpy's LAPACK, whose OpenBLAS kernel follows the CPU. The same script with
OPENBLAS_CORETYPE set gave the committed file for Haswell, Zen and Prescott
and the other digits for SkylakeX and Sandybridge, as did the kernel that
OpenBLAS picks itself on this machine's AVX-512 CPU. Fix: the fit solves
that system by Gauss elimination in Python floats, which gave one and the
same cell.spice and cell.json for all five kernels. The model was written
again from it: I0 moved by 1e-9 of its value and n by 6e-11.

5 Drawn slice
=============

5.1 Capacitor lengths
---------------------

The plan's 30 to 40 um capacitor lengths give "could not find a valid
modelname", because the pfet_01v8 model stops at L = 20.2 um. Fix: L = 20, with
an accumulation time constant of 1.79 ns at tt (capunit bench).

5.2 Fingers as one device
-------------------------

A flying capacitor written as one pfet_01v8 with nf = 36 simulated at 6.07
instead of 7.03 fF/um2, with a 65 ns accumulation time constant instead of
1.8 ns, and the slice's output impedance rose from 301 to 422 ohm (capunit
and slice benches, tt). Fix: the schematic keeps W = 500, mult = 36.

5.3 Long p-diffusion fingers
----------------------------

500 um fingers of p-diffusion broke rule LU.3 (p-diffusion within 15 um of an
n-tap) 282 times. Fix: fingers of 25 um in stacked rings.

5.4 Shorts in the first drawn slice
-----------------------------------

The first extraction shorted VCELL to VSS through the MIM capacitors, because
the script took the largest metal4 shape as the top plate, which is the
generator's bottom-plate strip. Fix: the top-plate contact is taken. Later,
in every small nfet at L = 0.15 the metal2 patch of the gate via touched the
source riser, so the substrate's net carried VSS, RUN and eleven driver
nodes. Fix: the gate via sits over the drain column, joined to the gate
contact in metal1.

5.5 Extraction per finger
-------------------------

Magic's extraction kept every finger as a transistor (1,496 devices per slice,
4,232 with the stacked capacitor rings), and the whole macro simulated slower
than 33 s per us against 8.1 s per us on the schematic. Magic's own merge put
a node's whole junction area on one device and wrote it again as a multiple.
Fix: the layout script merges parallel fingers itself, sums their junction
areas and perimeters and divides them by m, so the slice extracts as 103
devices and the whole macro runs at 9.8 s per us (typ bench, tt).

5.6 Bottom-plate capacitance of the drawn slice
-----------------------------------------------

With the extracted slice the typ bench at tt gave 62.3 and 61.7 % in the two
halves of its window and 72.6 uW of control power, and the slice bench gave
321 ohm and 69.7 % against 301 ohm and 74.1 % on the schematic. Cause, in
part: Magic gives each bottom plate 53.6 to 53.8 pF of linear n-well
capacitance to VSS, where the schematic's well diode gives about 36 pF at zero
bias, and the 20 tap rings of each plate add about 24 % of well to the
360,000 um2 of gate. The extra control power was in the replica branch, from
the driver nets of 5.7. Open: the bottom-plate loss (82.4 against 47.3 uW a
slice at tt), for which one well per plate with shared tap stripes would be
the next layout.

5.7 Driver nets on long risers
------------------------------

The first extracted slice missed charge_reuse (0.721 at tt). Cause: each
driver-chain net reached the channel through its own riser per terminal, 55
to 140 fF a net against the sheet's 3 to 5 fF, so the delay from P1 falling
to nL1 falling grew from 6.3 to 27 ns and half A's low-side switches held the
plates low through the share phase. Fix: nets that stay inside the driver
chains run on metal 4 tracks under the device row. They carry 10 to 39 fF,
the delay is 12.8 ns and the row reads 0.507.

5.8 Driver first stages at slow_cold
------------------------------------

With the under-row tracks the slice bench still failed at slow_cold (0.920,
with negative losses). Cause: P1 falling to nL1 falling took 47.9 ns while nS
rose 19.7 ns after P2, so BB's charge went to ground through SH1 and S2A. The
first stages were sized for 5 fF with L = 0.5 lvt pull-ups at 0.85 V. Fix:
the gates and first two stages of the five VSTOR chains twice as wide. The
delay is 21.3 ns and the row reads 0.558.

5.9 Tap rings booked as a drain junction
----------------------------------------

Magic books the n-tap rings of the capacitor wells as an NMOS drain junction,
about 5,300 um2 and 61.5 mm of perimeter (about 8 pF at 0.2 V) on BA, BB and
B2B. Cause: the kit's extraction rules put n-tap and n-diffusion in one
resistance class, and ext2spice puts a node's whole diffusion on one device.
Not corrected, so the extraction stays conservative.

5.10 Contacts of the capacitor units
------------------------------------

The kit's generators contact every row in full, so the drawn slice held 3.0
million shapes (via3 cuts over the MIM plates, contacts in the capacitor
units) and its DRC took 1682 s in CI. A first cut contacted a quarter of the
capacitor units' source, drain and gate rows and a fifth of their rings, and
took the shapes to 0.8 million and DRC to 197 s, but Magic found 2205
violations of LU.3, because the rings' long sides no longer held a contacted
n-tap within 15 um of every p-diffusion. Fix: the long sides stay contacted
in full, and so do the source and drain rows, whose local interconnect would
otherwise add about 0.15 ohm to each flying capacitor (a hand estimate from
12 ohm per square of li), which a capacitance-only extraction does not show. Only the gate heads (a quarter),
the rings' short sides (a fifth) and the MIM plates (a 5 um strip) are cut
back, which gives 1.5 million shapes and DRC in 976 s.
The premise about the source and drain rows was later found wrong (5.11).

5.11 Contacts of the capacitor units, second cut
------------------------------------------------

The slice's own sign-off and the macro's extraction of the slice still sat on
CI's critical path (2843 s against 45 minutes in the CI run on commit
a474359), and the capacitor units held 73 % of the 1.5 million shapes. Cause:
the source and drain rows and the rings' long sides were contacted in full,
on the belief that the p+ rows carry the plate charge. The units work in
accumulation, so their charge comes through the n-well and the ring's bottom
row. Fix: a fifth of every row contacted, and the long sides contacted in
pieces centred on every gate (1 um at the top for LU.3, 5 um at the bottom,
strapped in metal 1), drawn by the layout script into the shared unit cell.
The slice has 0.61 million shapes and its sign-off passed in 4 to 6 minutes
(measurements, section 2). A one-unit trial with the top pieces left out
first showed no LU.3 violation, because the generator read back an earlier
trial's cell of the same parameters from the working folder; with the folder
emptied first, as the layout script does, Magic reports the violations.

5.12 Bottom strap of the capacitor units
----------------------------------------

Each capacitor unit's well current reached its net along a metal 1 strap of
731.5 by 0.23 um under the bottom row of n-tap pieces, with one via at the
right end. The strap gave about 133 ohm per unit, which the
capacitance-only extraction does not show, and with the whole well path
(8.76 ohm per flying capacitor) in series with each capacitor's well the
slice bench at tt read 353.1 ohm and 69.36 % against 309.0 ohm and 70.65 %
(extracted slice, resistors added by hand). Fix: the strap is 1.2 um wide,
grown into the gap below the unit, which gives 25 ohm per unit and 325.5 ohm
and 70.11 % in the same test. Metal 1 and metal 2 in parallel with a via
row at every tap gave 0.8 ohm per capacitor, but added 4.1 pF from each
bottom plate to the MIM plates above and cost 0.11 points of efficiency, so
it was not kept.

5.13 Flying-capacitor wiring at minimum width
---------------------------------------------

Only VCELL, VSTOR and VSS had wide lanes and tracks. The eight
flying-capacitor nets and the series nodes ran at 0.6 um on single vias,
and every switch's source and drain strap was 0.26 um of metal 2, because
the strap rule tested the finger width (10 um) against 100 um instead of the
device's total width. With the wiring resistance estimated by hand from the
GDS (metal 3 and 4 at 0.047 ohm per square, metal 2 at 0.125, 3.41 ohm a
cut) in series in the merged netlist, the slice bench at tt read 2480 ohm
and 39.1 % against 309 ohm with capacitance only. Fix: the strap rule on
w times nf, so every switch gets a 3 um strap, 10 um tracks for the
flying-capacitor nets and 3 um for the series nodes, 3 um lanes, and via
arrays at both ends of every riser. The same estimate then reads 464.5 ohm
and 66.2 %. A 3 um strap on the capacitor units as well lay under the VSS
MIM plates and added 4.3 pF to each bottom plate, so the units keep the
narrow strap (their p+ rows carry only the overlap charge). Capacitor lanes
of 10 um moved the stacks until the B2A riser of C2A overlapped the BB riser
of S5B_2 in the channel, so they stay at 3 um. The rest of the difference
stands in the open items.

6 Real-number model
===================

6.1 Output impedance from the slice bench
-----------------------------------------

The slice bench drives one slice from a stiff VLOC of 1.15 V with a 25 ns
share phase and 2.5 ns dead times, and reads 155.0 ohm for two slices at
500 ns, against about 231 ohm that the whole macro shows at full light (typ
bench, tt, extracted slice). With that figure and the controller's free-run
rate the model read 67.5 % against 61.3 % on the transistors. Fix: the
model bench drives both slices and the replica together, so VLOC is the
replica's (1.09 V), with the controller's share phase (40.7 ns) and dead
time (5.8 ns). The stage then reads 230.6 ohm at 500 ns.

6.2 Shortest period from the free-running controller
----------------------------------------------------

The controller alone, with its 95 % checks held true, runs at 399 ns,
while the whole macro runs at 515.5 ns at full light, because each check
waits for its capacitor. A model with 147 ns phases (the free run's P1 and
P3) switches much faster than the transistors wherever the cell sits above
the reference. Taking the period from the whole macro's run instead made
the comparison partly circular. Fix: the free run's P1 and P3 are stretched
to the time that C1A takes to reach 95 % of VCELL in the slice run (163.8 ns)
plus the comparator's delay from the cmp deck (32.0 ns), which gives
496.0 ns. The model then reads 61.44 % against 61.31 % (model bench, tt).

6.3 Slow-switching point at 1 us
--------------------------------

With the second slice run at 1 us the stage read 231.3 against 230.5 ohm at
500 ns, so the fit put nearly all of the impedance in rfsl_ohm (rssl_ohm_hz
2.2e7 ohm Hz). The full-light figure was unaffected, but after the step to
30 % light the model read 72.98 % against 66.51 % on the transistors (step
bench, tt, skew 0). The controller's fixed share phase and dead times take a
larger part of the shorter period, which hides the rise of the impedance
between the two points. Fix: the slow point at 2.5 us, near the rate at
30 % light. The stage reads 506.6 ohm there, rssl_ohm_hz becomes 1.84e8 ohm
Hz, and the model reads 65.64 % after the step.
