# roltrip

Roltrip is a SKY130 hard macro that harvests a 1 cm2 amorphous-silicon cell
into a 0.85 to 0.95 V thin-film storage element. A switched-capacitor tripler,
split into two interleaved halves, lifts the cell voltage to storage. Its
flying capacitors are pfet_01v8 devices used in accumulation, and before the
bottom plates are grounded a share phase connects the bottom plates of the two
halves, so half of their charge is reused. The controller holds the cycle-mean
cell voltage at 0.62 times the open-circuit voltage of a 1/100 pilot cell by
raising or throttling its switching rate.

## Block diagram

```
             VCELL                                         VSTOR
               |                                             |
   +-----------+-------------+-------------------+           |
   |                         |                   |           |
 pwr_slice x2 ---------------+------------------------------>+
 (halves A, B, share,        |                   |           |
  decoupling, drivers)       |                replica ---> VLOC (high-side gates)
   ^  TA BA TB BB            |                   ^
   |    |                    |                   |
   |  sense --- VS VR VTA VBA VTB VBB VE VL      |
   |    ^          |                             |
   |  VPILOT       v                             |
   |     cmp_track (CM, DIM), cmp x3 (CA CB CL) <-- cmp_bias (IB1..5, ID1..4, OK)
   |               |                                 ^
   |               v                                 |
   +---- P1 P2 P3 controller <-- RSTN RUN --- startup (CE) <-- PD, VPILOT, VR, VE
```

| Block | Cell | Duty |
|---|---|---|
| power stage | pwr_slice, two instances | both tripler halves, share switches, 3.5 nF input decoupling, drivers and level shifters |
| local supply | replica | 3 % tripler with bootstrapped high-side gates, makes VLOC |
| tracking comparator | cmp_track | CM with its own larger pair and mirror, and the headroom flag DIM |
| comparator | cmp, three instances | PMOS-input two-stage comparator for CA, CB and CL |
| bias | cmp_bias | self-biased res_high_po reference for the running state, a trickle core for Dim, ready flag |
| sensing | sense | res_high_po dividers and the VS low-pass filter |
| controller | controller | four-latch asynchronous phase controller with current-starved delay cells |
| start-up | startup | light detect, the enable comparator CE, reset, backup switch, power-down |
| top | spice/roltrip.spice | wiring only |

The macro holds no synthesised logic. The controller is a transistor-level
asynchronous circuit, because it runs from storage at 0.85 to 0.95 V and the
kit's standard cells are characterised down to 1.28 V only. The Icarus reset
test, the OpenROAD flow and the planted logic fault that the specification
asks of logic therefore have nothing to judge here, and signoff reports its
logic check as not applicable.

## Results

The following table gives the figures of the specification's rows, from the
sign-off run `signoff run signoff/roltrip.toml` inside `.ci/run` on a clean
clone of commit 63aa695. Every whole-macro bench simulates the drawn slice
from its finger-merged extraction, and every other block as transistors from
its sheet. Each figure is the worst over the three corners (tt, slow_cold,
fast_hot) and the conditions of its row, unless the row names one corner.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| efficiency_typ | at least 60 % | 61.3 % | tt | typ bench, extracted slice |
| efficiency | at least 50 % | 59.3 % | fast_hot | typ bench, extracted slice |
| efficiency_extracted (stretch) | at least 66 % | 61.3 %, unmet | tt | typ bench, extracted slice |
| cell_power_full | at least 90 % | 95.3 % | tt, skew +3, 0.85 V | step bench, extracted slice |
| cell_power_dim | at least 90 % | 99.1 % | fast_hot, skew +3, 0.85 V | step bench, extracted slice |
| cold_start | at most 100 us | 36.2 us | slow_cold | coldstart bench, extracted slice |
| cold_start_dim (stretch) | at most 100 us | 45.9 us | slow_cold | coldstart bench, extracted slice |
| bias_startup | at most 20 us | 3.67 us | slow_cold | coldstart bench, extracted slice |
| bias_stability | at most 0.8 | 0.495 | slow_cold | bias bench, schematic |
| wake | at most 50 us | 16.9 us | slow_cold, full light | wake bench, extracted slice |
| drain_dark | at most 5 uA | 3.30 uA | fast_hot | drain bench, extracted slice |
| drain_pd | at most 5 uA | 3.60 uA | fast_hot | drain bench, extracted slice |
| control_power | at most 70 uW | 66.1 uW | tt | typ bench, extracted slice |
| model_agreement | at most 3 points | not measured, the model is not written yet | | |

The step rows run at a skew of three times CM's whole input-referred sigma
(1.582 mV, from the offset bench's 30 fixed-seed samples at tt in the same
run) applied at its input pair, together with three sigma of the sense and
pilot divider ratios.

The project holds its own rows beside these. The following table gives them
from the same run, and charge_reuse from the run of signoff/pwr_slice.toml.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| charge_reuse, bottom-plate loss shared over not shared | at most 0.6 | 0.559 | slow_cold | slice bench, extracted slice |
| drain_dim, light 0.1 to 0.25, storage 0.85 and 0.95 V | at most 5 uA | 4.59 uA (-53.2 uA where 25 % light enables at 0.85 V) | fast_hot, 0.25, 0.95 V | drain bench, extracted slice |
| eff_dim, efficiency after the step to 30 % light | at least 55 % | 56.5 % | fast_hot, skew -3, 0.95 V | step bench, extracted slice |
| cmp_offset, CM at 3 sigma | at most 6 mV | 5.06 mV | tt | offset bench, schematic |
| vloc_limit_typ | at most 1.8 V | 1.753 V | slow_cold | typ bench, extracted slice |
| vloc_limit_cold | at most 1.8 V | 1.736 V | slow_cold | coldstart bench, extracted slice |
| vloc_limit_wake | at most 1.8 V | 1.738 V | slow_cold, full light | wake bench, extracted slice |
| check_delay, 95 % check through its dividers | at most 60 ns | 54.4 ns | slow_cold | cmp bench, schematic |
| dead_time | at least 2 ns | 2.98 ns | fast_hot | controller bench, schematic |
| backup_well, forward bias | at most 0.3 V | 0.199 V | slow_cold | startup bench, schematic |

The drawn slice passes its own sign-off (SIGNOFF PASS: DRC with zero errors
in KLayout and Magic, LVS match, charge_reuse, and the planted layout fault
caught by LVS). At tt and full light the typ bench shows a mean cell voltage
of 415 mV (the maximum-power point is at 403 mV), 51 mV of ripple, a
switching rate of 1.94 MHz and VLOC at 1.11 V. At fast_hot it runs at
2.28 MHz with 49.9 mV of ripple. The control power at tt splits into 39.4 uW
for the replica (its whole input, including the high-side gates it drives),
13.4 uW for the comparators, 8.4 uW for the controller, 2.6 uW for the bias,
2.0 uW for the sense dividers and 0.3 uW for the start-up block. The drawn
slice costs about 4 points of efficiency against its sheet with well diodes
(65.4 % at tt), mostly in the bottom plates' wells. The extraction is
capacitance only; with the wiring resistance estimated by hand in series the
slice bench at tt reads 464.5 against 310.1 ohm, so every whole-macro figure
here is optimistic by that much (open item slice-wiring). The bias start is read on
the enable comparator's trickle line. Further block figures are in
doc/measurements.rst.

## Set-up

Two commands set up a fresh machine with the tools below and run the work.
The first runs the main job (netlists, every bench at every corner, sign-off);
the second runs the tests.

    .ci/run
    make test

The project needs ngspice, xschem, Magic, Netgen, KLayout, the sky130A PDK
under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and
`signoff`, the sign-off command installed on this machine. `signoff run
signoff/roltrip.toml` runs every bench at the tt, slow_cold and fast_hot
corners and judges every row; its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which CI prints. `signoff run signoff/pwr_slice.toml` signs
off the drawn slice alone (DRC, LVS, its row and its planted fault). The
macro is at SIGNOFF OPEN: the real-number model and the datasheet are not
built, and the rows listed there are unmet.

## Make targets

| Target | Does |
|---|---|
| `make cell` | fits the cell model and writes spice/cell.spice (with the maximum-power table that the settle monitors read) and spice/cell.json |
| `make netlist` | netlists every xschem sheet into build/netlist |
| `make typ`, `step`, `coldstart`, `wake`, `drain`, `slice` | one bench at CORNER (default tt) |
| `make layout` | draws the slice in Magic from the kit's generators into build/layout, with its finger-merged extraction |
| `make extract` | extracts the drawn slice and matches it to its schematic (signoff/pwr_slice.toml) |
| `make layout-png` | writes doc/pwr_slice_layout.png from the drawn slice |
| `make test` | pytest: cell fit, measurement scripts, DC path count, sign-off table and model record readers, datasheet |
| `make signoff` | the whole sign-off run |
| `make datasheet` | writes doc/datasheet.rst, doc/efficiency.png and doc/cell_pv.png from the sign-off run in build/signoff, the cell model and the model's records in doc/records (`COMMIT=` names the run's commit where it is not HEAD) |
| `make plots` | runs the coldstart and step benches at tt into build/plots and writes doc/coldstart.png and doc/light_step.png |

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | top level, cell model (generated by scripts/cell_fit.py), n-well junction model |
| benches/ | ngspice testbenches |
| scripts/ | cell fit, measurement, DC path count, layout picture, datasheet and its plots |
| layout/ | slice layout script |
| signoff/ | configuration, locked limits, open items |
| tests/ | pytest cases; inputs written here are in tests/cases/, planted faults in tests/faults/ |
| doc/ | measurements, design review, failures, the datasheet's plots and the slice layout's picture |

## Simulation time

Every row runs at every corner on every landing, so simulation time is a
design budget. Each run is one ngspice thread. The whole macro costs about 10
to 11 CPU seconds per simulated microsecond at tt while it switches at full
light with the drawn slice's finger-merged extraction (typ bench), against
7 to 8 s on the sheet.

On a clean clone of commit 63aa695 with an empty HOME, `.ci/run` took 3049 s
of wall time on an 8-core machine, against the 45 minutes of its budget, and
exited 0. The two sign-off runs go side by side, and the tests run beside
them. The slice's own run took DRC 198 s, extraction 76 s, LVS 83 s, its row
137 s and its planted fault 165 s, and ended in SIGNOFF PASS. The macro's run
extracted the slice in 70 s, its spec check took 2873 s and its planted fault
117 s, and it ended in SIGNOFF OPEN. The machine was slower that evening than
in the CI run on commit a474359 (2843 s): the same typ deck of that run at
tt, alone on the idle machine, took 280 s in the afternoon and 591 s after
this CI run, and the unchanged drain bench took 1431 CPU s against 697.

The following table gives each bench's CPU time in the macro's run, the sum
of its runs' elapsed times (one ngspice thread a run, eight runs side by
side), against the CI run on commit a474359.

| Bench | Runs | CPU s, 63aa695 | CPU s, a474359 | Longest run, s |
|---|---|---|---|---|
| step | 12 | 12162 | 7114 | 1240 |
| coldstart | 6 | 2819 | 3491 | 649 |
| typ | 3 | 2219 | 1157 | 887 |
| drain | 27 | 1431 | 697 | 118 |
| wake | 6 | 1326 | 2205 | 320 |
| offset | 30 | 1275 | 1538 | 52 |
| controller | 3 | 345 | 297 | 117 |
| slice | 3 | 118 | 96 | 41 |
| cmp | 3 | 74 | 61 | 25 |
| bias | 3 | 44 | 30 | 16 |
| startup | 3 | 20 | 17 | 7 |
| all | 99 | 21833 | 16703 | |

The cold-start and wake benches now stop once their figures are decided
(4145 against 5696 CPU s for their twelve runs on the slower machine; the
cold start at tt took 183 s against 1030 s for the old deck in `signoff sim`
runs side by side), the offset bench paces CE's sweep by the pilot's
headroom, and the drawn slice's Magic checks (DRC, extraction, LVS and the
planted fault) fell from 2528 to 522 s, so the macro's benches start about
7 minutes earlier. The step bench's twelve runs of 95 us
remain the longest part.

## History

The first landing built every block as transistors on sky130A. The design
follows the plan as fixed by its review (doc/design_review.rst), with these
departures, each recorded with its cause in doc/failures.rst:

- S6 and S7 are pfet_01v8_lvt at L = 0.35, because pfet_01v8 switches gave
  2144 ohm per slice.
- Every driver and logic PMOS on VSTOR or VLOC is pfet_01v8_lvt at L = 0.5.
  pfet_01v8 at L = 0.15 barely conducts at 0.85 V at slow_cold, and lvt at
  L = 0.35 leaked 17.5 uA from storage at fast_hot.
- VR carries 30 pF against the comparators' input pairs. They still lift it
  by 15 to 20 mV when ENC enables them (offset bench), which stands in the
  open items.

The second landing answers the review of the first circuit (R3-1 to R3-12).
The controller's delay cells are current-starved from ID1 to ID4, every
power switch is drawn in fingers of 10 um or less, the typ measurement
refuses a window whose halves disagree, and the step rows run at the
comparator's measured offset.

The third landing simulates the drawn slice in every whole-macro bench, from
its finger-merged extraction, and signs the slice off on its own (DRC, LVS,
its bottom-plate row and a planted layout fault in signoff/pwr_slice.toml).
CM became a cell of its own with a larger pair and mirror and a headroom flag
that slows the rate at dim light, Dim runs only the light detect and an
enable comparator from a trickle bias, and the replica shares its bottom
plates between its halves. A reworked comparator and bias, a VLOC limit on a
pilot tap, a two-step gate drive and centred 95 % checks were built and not
kept (doc/failures.rst).

The fourth landing closes the dim-light rate and CI's time budget. The 95 %
checks time out after about 1.4 us instead of 0.5 us, so at 30 % light each
state waits for its check and the rate falls to about 0.46 MHz with storage
at 0.85 V. The capacitor units of the drawn slice keep a fifth of their
contacts and tap their rings in pieces, which took the slice from 1.5 to 0.61
million shapes and its Magic checks from about 45 to 5 minutes. The
cold-start and wake benches stop once their figures are decided, and the
offset bench paces CE's sweep by the pilot's headroom. A hand estimate of
the slice's wiring resistance, which the capacitance-only extraction does
not see, found the capacitor units' bottom straps and the flying-capacitor
tracks, risers and switch straps at minimum width, which took the slice
bench at tt from about 309 to 2480 ohm. They are widened, and the estimate
now gives 464.5 ohm. What is open stands in signoff/pending, which CI
prints.
