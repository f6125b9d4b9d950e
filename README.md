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

The datasheet (doc/datasheet.rst, built by `make datasheet` from the sign-off
run below) gives the pins, conditions, states and characteristics.

The following table gives the figures of the specification's rows, from the
sign-off run `signoff run signoff/roltrip.toml` inside `.ci/run` on a clean
clone of commit abd15ad, which ended in SIGNOFF PASS. Every whole-macro bench simulates the drawn slice
from its finger-merged extraction, and every other block as transistors from
its sheet. Each figure is the worst over the three corners (tt, slow_cold,
fast_hot) and the conditions of its row, unless the row names one corner.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| efficiency_typ | at least 60 % | 61.3 % | tt | typ bench, extracted slice |
| efficiency | at least 50 % | 59.2 % | fast_hot | typ bench, extracted slice |
| efficiency_extracted (stretch) | at least 66 % | 61.3 %, unmet | tt | typ bench, extracted slice |
| cell_power_full | at least 90 % | 95.3 % | tt, skew +3, 0.85 V | step bench, extracted slice |
| cell_power_dim | at least 90 % | 99.1 % | fast_hot, skew +3, 0.85 V | step bench, extracted slice |
| cold_start | at most 100 us | 36.2 us | slow_cold | coldstart bench, extracted slice |
| cold_start_dim (stretch) | at most 100 us | 45.9 us | slow_cold | coldstart bench, extracted slice |
| bias_startup | at most 20 us | 3.67 us | slow_cold | coldstart bench, extracted slice |
| bias_stability | at most 0.8 | 0.495 | slow_cold | bias bench, schematic |
| wake | at most 50 us | 16.9 us | slow_cold, full light | wake bench, extracted slice |
| drain_dark | at most 5 uA | 3.30 uA | fast_hot | drain bench, extracted slice |
| drain_pd | at most 5 uA | 3.15 uA | fast_hot | drain bench, extracted slice |
| control_power | at most 70 uW | 66.2 uW | tt | typ bench, extracted slice |
| model_agreement | at most 3 points | 0.136 points (model 61.44 %, transistors 61.30 %) | tt | model bench, model against its own whole-macro run on the extracted slice |

The step rows run at a skew of three times CM's whole input-referred sigma
(1.582 mV, from the offset bench's 30 fixed-seed samples at tt in the same
run) applied at its input pair, together with three sigma of the sense and
pilot divider ratios.

The project holds its own rows beside these. The following table gives them
from the same run, and charge_reuse from the run of signoff/pwr_slice.toml.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| charge_reuse, bottom-plate loss shared over not shared | at most 0.6 | 0.559 | slow_cold | slice bench, extracted slice |
| drain_dim, light 0.1 to 0.25 after a rise from dark, storage 0.85 and 0.95 V | at most 5 uA | 4.27 uA | fast_hot, 0.2, 0.95 V | drain bench, extracted slice |
| eff_dim, efficiency after the step to 30 % light | at least 55 % | 56.6 % | fast_hot, skew -3, 0.95 V | step bench, extracted slice |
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

## Planted faults

Each planted fault is a patch in tests/faults/ that the sign-off run applies
to a copy of the project, and each must fail the check named in the
following table. The figures come from `signoff run signoff/roltrip.toml
--only faults` on commit 7b02d5d and from the slice's own sign-off run.

| Fault | Slip | Caught by | Figure with the fault |
|---|---|---|---|
| controller_p2_turn_on | the first buffer of P2 gets a short PMOS, so P2 no longer turns on late | dead_time | -0.61 ns at fast_hot (at least 2 ns) |
| share_wrong_phase | the gates of the share switch SH1 are wired to nL3, the third phase's low-side drive, in place of nS | charge_reuse | 0.601 to 0.635 at the three corners (at most 0.6) |
| slice_ring_strap | the n-well ring of C2A is strapped to BA in the layout script | LVS of signoff/pwr_slice.toml | mismatch |

The share-phase fault also moves the model. `make fault-model` runs the
model bench at tt on two copies of commit e2e1588, one with the patch
(doc/records/fault_model.txt). The model's efficiency falls from 61.44 to
31.60 %, because SH1 now shorts the two halves' bottom plates in P3: the
input drawn beyond three times the output charge rises from 61.9 to
538.6 pJ a cycle, the bottom-plate loss from 82.6 to 86.2 pJ and the
stage's fast-switching impedance from 211.4 to 380.5 ohm. The whole macro
with the fault reads 4.2 and 6.6 % in the two halves of its window, so the
model bench fails there (as it must) after printing the model's figure.

## Set-up

Two commands set up a fresh machine with the tools below and run the work.
The first runs the main job (netlists, every bench at every corner, sign-off);
the second runs the tests.

    .ci/run
    make test

The project needs ngspice, xschem, Magic, Netgen, KLayout, Verilator, the sky130A PDK
under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and
`signoff`, the sign-off command installed on this machine. `signoff run
signoff/roltrip.toml` runs every bench at the tt, slow_cold and fast_hot
corners and judges every row; its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which CI prints. `signoff run signoff/pwr_slice.toml` signs
off the drawn slice alone (DRC, LVS, its row and its planted fault). The
project's own open items (keys without a colon) stand in the same file and
are printed with it, although signoff does not judge them.

## Make targets

| Target | Does |
|---|---|
| `make cell` | fits the cell model and writes spice/cell.spice (with the maximum-power table that the settle monitors read) and spice/cell.json |
| `make netlist` | netlists every xschem sheet into build/netlist |
| `make typ`, `step`, `coldstart`, `wake`, `drain`, `slice` | one bench at CORNER (default tt) |
| `make layout` | draws the slice in Magic from the kit's generators into build/layout, with its finger-merged extraction |
| `make extract` | extracts the drawn slice and matches it to its schematic (signoff/pwr_slice.toml) |
| `make layout-png` | writes doc/pwr_slice_layout.png from the drawn slice |
| `make test` | pytest: cell fit, measurement scripts, DC path count, model record driver, sign-off table and model record readers, datasheet, efficiency plot |
| `make signoff` | the whole sign-off run |
| `make model` | builds the real-number model and prints its operating point at tt, full light, 0.95 V |
| `make model-sweep`, `model-pv`, `model-profiles` | the model's long records into doc/records |
| `make fault-model` | the model bench at tt on two copies of HEAD, one with the share-phase fault, into doc/records/fault_model.txt (about 30 minutes on two cores) |
| `make datasheet` | writes doc/datasheet.rst, doc/efficiency.png and doc/cell_pv.png from the sign-off run in build/signoff, the cell model and the model's records in doc/records (`COMMIT=` names the run's commit where it is not HEAD) |
| `make plot-efficiency` | writes doc/efficiency.png from the model's sweep record and, where the sign-off run's tables are in build/signoff, the transistor figures |
| `make plot-cell` | writes doc/cell_pv.png from the cell model |
| `make plots` | writes doc/cell_pv.png, runs the coldstart and step benches at tt into build/plots and writes doc/coldstart.png and doc/light_step.png |

## Real-number model

The model in model/ describes the macro in real-number SystemVerilog, one
module a file, and Verilator builds it into build/model/Vroltrip_model. Time
advances in explicit steps of 5 ns inside one loop. Each step solves the
single-diode cell for its current at the cell node's voltage (Newton inside a
bracket, at most 60 iterations, and a run that does not converge stops),
integrates the cell node on its decoupling, and draws from it the input
current of an averaged tripler. The pilot is the same cell at pilot_area, at
open circuit, so the reference is k_fraction times its Voc.

The tripler delivers (3 Vcell - VSTOR) / (Rout + rstor_ohm) into storage,
with Rout = sqrt((rssl_ohm_hz / f)^2 + rfsl_ohm^2). Rout therefore falls as
1/f in the slow-switching limit and settles at rfsl_ohm in the fast one. The
cell supplies three times the output current, the stage's own loss e_bp_j
once a cycle and, through the replica, the gate drive e_drive_j once a
cycle. Both energies are quoted at the cell's full-light maximum-power
voltage and scale with Vcell squared, because both are charge moved at the
cell voltage. The control power p_ctrl_w is drawn from storage while the
controller runs, and p_idle_w in the other states.

At the end of every cycle the rate loop compares the cycle's mean cell
voltage with the reference. Below it the period grows by rate_step, at or
above it the period shrinks by rate_step, always within t_min_s and t_max_s.
At full light and 0.95 V the period stays at t_min_s, the rate that the 95 %
checks allow the transistor controller there, and the cell sits above the
reference.

The start-up states follow the start-up block. The following table gives
them with the code that the profile records write.

| Code | State | Entered when | Main stage | Replica | From storage |
|---|---|---|---|---|---|
| 0 | dark | Voc of the pilot below v_light_v | open | stopped | p_idle_w |
| 1 | power-down | light, PD high | open | stopped | p_idle_w |
| 2 | dim | light, PD low, CE low, or t_enable_s not yet over | open | stopped | p_idle_w |
| 3 | starting | CE high for t_enable_s in dim | open | switching after t_bias_s | p_ctrl_w |
| 4 | running | t_bias_s + t_vloc_s after starting | switching | switching | p_ctrl_w |

CE is high while 3 k_fraction Vpilot / VSTOR is at or above ce_on_ratio, and
falls below ce_off_ratio. Losing CE returns the model to dim, and losing
light or asserting PD takes it to dark or power-down at once.

### Parameters

The parameter file holds one `name = value` line per key in SI units, with
`#` comments. Every key in the following table must appear exactly once.
An unknown, missing, repeated or unreadable key stops the run with exit
code 1, and the code holds no defaults. model/tt.params is the set for tt,
and its first lines give the bench and run behind every value.

| Key | Unit | Meaning | tt |
|---|---|---|---|
| temp_c | C | corner temperature, printed only, since the cell is held at 25 C by thermal_v and the block figures hold the corner | 25 |
| iph_a | A | cell photocurrent at full light | 6.559e-3 |
| i0_a | A | diode saturation current | 1.043e-11 |
| n | | ideality factor | 1.2727 |
| rs_ohm | ohm | series resistance | 40.53 |
| rsh_ohm | ohm | shunt resistance | 362.6 |
| thermal_v | V | thermal voltage of the cell | 0.025693 |
| pilot_area | | pilot area over the main cell's | 0.01 |
| k_fraction | | fraction of the pilot's Voc that the loop tracks | 0.62 |
| rstor_ohm | ohm | series resistance of the storage element | 20 |
| c_cell_f | F | capacitance on the cell node | 6.936e-9 |
| rssl_ohm_hz | ohm Hz | slow-switching impedance times the rate, whole stage | 1.842e8 |
| rfsl_ohm | ohm | fast-switching impedance, whole stage | 211.4 |
| e_bp_j | J | bottom-plate loss per cycle with the share phase, whole stage | 8.259e-11 |
| e_drive_j | J | replica input per cycle, including the high-side gates, plus the slices' input beyond three times the output charge and the bottom plates | 6.190e-11 |
| p_ctrl_w | W | comparators, controller, bias, sense and start-up, from storage | 26.7e-6 |
| p_idle_w | W | draw from storage in dark, power-down and dim | 0.075e-6 |
| t_min_s | s | shortest period | 496.0e-9 |
| t_max_s | s | longest period, set by the timeouts | 2.613e-6 |
| rate_step | | change of the period per cycle | 0.05 |
| v_light_v | V | light threshold on the pilot's Voc | 0.371 |
| ce_on_ratio | | CE rises at this 3 k Vpilot / VSTOR | 1.0853 |
| ce_off_ratio | | CE falls below this ratio | 1.0643 |
| t_enable_s | s | CE decision after entering dim | 2.97e-6 |
| t_bias_s | s | bias ready after CE | 2.37e-6 |
| t_vloc_s | s | VLOC ready after the bias | 2.14e-6 |

### Running

`make model` builds the model (Verilator with `--binary -j 2`) and prints the
operating point at tt, full light and 0.95 V from model/tt.params. The
binary takes its settings as plusargs:

    build/model/Vroltrip_model +params=FILE +mode=op +light=1.0 +vstor=0.95 [+pd=1]
    build/model/Vroltrip_model +params=FILE +mode=pv +light=0.3 +vstor=0.95 +out=FILE.csv
    build/model/Vroltrip_model +params=FILE +mode=profile +profile=FILE +vstor=0.95 +out=FILE.csv [+sample_us=10]

The op mode starts dark with the cell node at 0 V, settles for 400 us and
averages over the next 100 us. It exits with code 1 if the two halves of
that window differ by more than 2 mV of cell voltage or 0.5 % of the
maximum power in storage power. It prints `name = number` lines, among them
vcell_v, vref_v, period_ns, rate_mhz, rout_ohm, p_cell_uw, p_mpp_uw,
cell_pct, p_bp_uw, p_drive_uw, p_house_uw, p_stor_uw and eff_model_pct
(storage power over the cell's maximum at that light, both from the model's
own cell). The pv mode prints the same and writes the cell's current and
power from 0 V to Voc in 201 points, with rows for the maximum-power point
and the operating point. A profile file holds `time_s light [pd]` lines
whose times start at 0 and rise. Light is linear between points and PD holds
from its point on. The profile run settles at the first point and writes,
per sample, light, state, cell voltage, period, cell power, maximum power and
storage power, with the two powers also as percentages of the maximum.

### Records

The records too long for CI are make targets whose results are committed in
doc/records/, each with a text summary that names the command and the
parameter file. `make model-sweep` runs the op mode at light 0.3 to 1.0 in
steps of 0.1 and storage 0.85, 0.90 and 0.95 V, `make model-pv` sweeps the
cell at full and 30 % light and holds its maximum power, maximum-power
voltage and Voc to within 0.05 % of the fit's figures in spice/cell.json,
and `make model-profiles` runs four profiles at
0.95 V: a step from 100 to 30 % light and back, a ramp from 30 to 100 % over
5 ms, a 100 Hz flicker of 20 % depth on full light, and a wake profile with
power-down and darkness.

The model bench (`model` in signoff/roltrip.toml) takes the parameters at
the corner that signoff gives from transistor runs of its own, all on the
drawn slice's finger-merged extraction with every other block from its
sheet: both slices with the replica at 500 ns and 2.5 us, the share phase
with and without its pulse (rssl_ohm_hz, rfsl_ohm, e_bp_j, e_drive_j), the
controller's free run and timeouts, the comparator's delay and the 95 %
charge time of C1A (t_min_s, t_max_s), the drain deck in Dim (p_idle_w), the
capacitance at VCELL, and the control straps of its own whole-macro run
(p_ctrl_w). That whole-macro run at full light and 0.95 V also gives
eff_transistor_pct, the figure that the model is held to. model/tt.params is
the file that the bench wrote at tt on the code of commit bffa248, and the
records use it; the run on 08d0ee1 below gave the same values but p_idle_w,
because the drain deck now starts in the dark (design failures, 4.19). The
start-up
group of keys is copied from model/tt.params, because it times only the
start, which the bench's window excludes. The figures of this paragraph
come from `signoff sim signoff/roltrip.toml model --corner tt --at light=1.0
--at vdd=0.95` on the code of commit 08d0ee1 (transistors, extracted slice),
except the 67.5 %, which is a model run with the slice bench's figure
(model). The shortest period is the
controller's free run (399 ns, P1 and P3 of 147 ns) with P1 and P3 stretched
to the 163.8 ns that C1A takes to reach 95 % of VCELL plus 32.0 ns of
comparator delay, so 496.0 ns, against the 515.5 ns (1.94 MHz) of the whole
macro. The slice bench's own 155.0 ohm for two slices (stiff 1.15 V VLOC,
25 ns share, 2.5 ns dead time) would give 67.5 %, so the model bench drives
the slices with the replica's VLOC (1.09 V) and the controller's share
(40.7 ns) and dead time (5.8 ns), which gives 230.6 ohm.

The following table compares the model with the transistors where the
transistors have a figure. The model figures come from `make model`,
`make model-sweep` and `make model-profiles` with model/tt.params, as
recorded in doc/records. The efficiency at full light is the model bench's
own whole-macro run at tt in the `signoff sim` run on the code of 08d0ee1
named above. The step figures come from one run of the step
bench at tt, skew 0 and 0.95 V (`signoff sim signoff/roltrip.toml step
--corner tt --at skew=0 --at vdd=0.95` on commit 268f7d5), read from 50 to
60 us after the step, and the wake is the worst of the Results. Every
transistor figure simulates the drawn slice from its finger-merged
extraction.

| Figure | Model, tt | Transistors | Difference |
|---|---|---|---|
| efficiency, full light, 0.95 V | 61.44 % | 61.31 % (model bench, tt) | +0.13 points |
| cell power after the step to 30 %, 0.95 V | 100.0 % | 99.83 % (step bench, tt) | +0.17 points |
| efficiency after the step to 30 %, 0.95 V | 65.64 % | 66.51 % (step bench, tt) | -0.87 points |
| cell voltage after the step to 30 % | 353.8 mV | 354.1 mV (step bench, tt) | -0.3 mV |
| rate after the step to 30 % | 0.483 MHz | 0.394 MHz (step bench, tt) | +23 % |
| wake, cell power at 90 % after PD is released | 12.5 us | 16.9 us (worst, slow_cold) | -4.4 us |

A slow point at 1 us in place of 2.5 us put nearly all of the impedance in
rfsl_ohm (230.5 and 231.3 ohm at the two periods) and read 72.98 % after the
step to 30 %, 6.47 points above the transistors, although the full-light
figure moved by 0.01 point only. At 2.5 us the stage reads 506.6 ohm, and
rssl_ohm_hz (1.84e8 ohm Hz) is then within 6 % of the estimate from the
capacitance alone. The wake row compares the tt model with the worst
corner, because the project holds no wake figure at tt.

Only model/tt.params exists. The bench runs at tt alone, because the row
model_agreement holds at tt, so sets for slow_cold and fast_hot are not
made. The model holds no mismatch skew, no delay of VR on its divider and no
VS filter (it compares the cycle mean directly), and the fitted cell's own
maximum-power voltage departs from 0.62 Voc between the two fitted light
levels, so the model's cell power falls to about 96 % at 50 % light
(model-sweep record).

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | top level, cell model (generated by scripts/cell_fit.py), n-well junction model |
| benches/ | ngspice testbenches |
| model/ | real-number SystemVerilog model and its tt parameter file |
| scripts/ | cell fit, measurement, DC path count, layout picture, model record driver, datasheet and its plots |
| layout/ | slice layout script |
| signoff/ | configuration, locked limits, open items |
| tests/ | pytest cases; inputs written here are in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet (generated), measurements, design review, failures, the model's records (doc/records), the datasheet's plots and the slice layout's picture |

## Simulation time

Every row runs at every corner on every landing, so simulation time is a
design budget. Each run is one ngspice thread. The whole macro costs about 10
to 11 CPU seconds per simulated microsecond at tt while it switches at full
light with the drawn slice's finger-merged extraction (typ bench), against
7 to 8 s on the sheet.

On a clean clone of commit abd15ad with an empty HOME, `.ci/run` took 2269 s
of wall time on an 8-core machine, against the 45 minutes of its budget and
the 30 minutes that it aims at, and exited 0. The two sign-off runs go side
by side, and the tests run beside them (208 passed in 113 s). The slice's own
run took DRC 225 s, extraction 89 s, LVS 102 s, its row 143 s and its planted
fault 147 s, and ended in SIGNOFF PASS. The macro's spec check took 1990 s
and its two planted faults 183 s, and it ended in SIGNOFF PASS. The CI run
on commit 4a94452 on another machine had failed on one drain run that did
not finish in 20 minutes; the drain bench now starts in the dark (design
failures, 4.19). Earlier runs here on clean clones of 1245f75 and 659dede
took 2258 and 2080 s and ended the same way.

The following table gives each bench's time in the macro's run, the sum of
its runs' elapsed times (one ngspice thread a run, eight runs side by side),
read from the run folders' file times, against the CI run on commit 63aa695.
The model bench is one command that runs two ngspice at once, so its CPU time
is about 1.5 times its elapsed time (12 min 43 s of CPU for 7 min 39 s in a
`signoff sim` run at tt).

| Bench | Runs | Elapsed s, abd15ad | CPU s, 63aa695 | Longest run, s |
|---|---|---|---|---|
| step | 12 | 6856 | 12162 | 674 |
| coldstart | 6 | 2139 | 2819 | 506 |
| offset | 30 | 1234 | 1275 | 51 |
| typ | 3 | 1195 | 2219 | 438 |
| wake | 6 | 1162 | 1326 | 257 |
| drain | 27 | 1158 | 1431 | 82 |
| model | 1 | 487 | | 487 |
| controller | 3 | 305 | 345 | 103 |
| slice | 3 | 119 | 118 | 40 |
| cmp | 3 | 64 | 74 | 22 |
| bias | 3 | 35 | 44 | 13 |
| startup | 3 | 19 | 20 | 7 |
| all | 100 | 14773 | 21833 | |

The machine ran faster than in the run on 63aa695, so most benches took less
than there with unchanged decks. The drain bench starts in the dark and runs
on to 40 us where ENC has risen by 20 us (design failures, 4.18 and 4.19);
in this run only slow_cold at 25 % light and 0.85 V did so, and no run of the
bench fell back to the transient operating point. The step
bench's twelve runs of 95 us remain the longest part.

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
