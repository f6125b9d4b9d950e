#!/usr/bin/env python3
# ------------------------------------------------------------------------
#  model_bench.py
#  Model parameters from transistor runs, model against transistors
# ------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import math
import os
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cell_fit  # noqa: E402
import model_records  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------
#  Settings
# ------------------------------------------------------------------------

FAST_PERIOD   = 500e-9
SLOW_PERIOD   = 2.5e-6
SLICE_STOP    = 15e-6
SLICE_FROM    = 5e-6
LIFT_CYCLES   = 4
SETTLE_TOL    = 0.01
IDLE_LIGHT    = 0.15
TYP_FROM_US   = 15
RSTOR_OHM     = 20.0
AC_FREQUENCY  = 100e3
WORKERS       = 2

MODEL_BINARY  = os.path.join(ROOT, "build", "model", "Vroltrip_model")
MODEL_TT      = os.path.join(ROOT, "model", "tt.params")
CELL_RECORD   = os.path.join(ROOT, "spice", "cell.json")
TYP_DECK      = os.path.join(ROOT, "benches", "typ.sp")
DRAIN_DECK    = os.path.join(ROOT, "benches", "drain.sp")
CMP_DECK      = os.path.join(ROOT, "benches", "cmp.sp")
MEASURE       = os.path.join(ROOT, "scripts", "measure.py")
PROJECT_SPICE = ("spice/nwell.spice", "spice/cell.spice")

CELLS = ("pwr_slice", "replica", "cmp", "cmp_track", "cmp_bias", "sense", "controller", "startup")

CELL_KEYS = ("temp_c", "iph_a", "i0_a", "n", "rs_ohm", "rsh_ohm",
             "thermal_v", "pilot_area", "k_fraction")

# The start-up keys only time the model's way from dark to running, which
# the op window excludes, so they come from the committed tt set.
STARTUP_KEYS = ("rate_step", "v_light_v", "ce_on_ratio", "ce_off_ratio",
                "t_enable_s", "t_bias_s", "t_vloc_s")

# Parameter file keys, each with the name, scale and digits of its printout
PRINTED = (
    ("temp_c",      "temp_c",       1,     2),
    ("iph_a",       "iph_ma",       1e3,   5),
    ("i0_a",        "i0_pa",        1e12,  5),
    ("n",           "n",            1,     5),
    ("rs_ohm",      "rs_ohm",       1,     4),
    ("rsh_ohm",     "rsh_ohm",      1,     3),
    ("thermal_v",   "thermal_mv",   1e3,   5),
    ("pilot_area",  "pilot_area",   1,     4),
    ("k_fraction",  "k_fraction",   1,     4),
    ("rstor_ohm",   "rstor_ohm",    1,     2),
    ("c_cell_f",    "c_cell_nf",    1e9,   4),
    ("rssl_ohm_hz", "rssl_ohm_mhz", 1e-6,  3),
    ("rfsl_ohm",    "rfsl_ohm",     1,     3),
    ("e_bp_j",      "e_bp_pj",      1e12,  3),
    ("e_drive_j",   "e_drive_pj",   1e12,  3),
    ("p_ctrl_w",    "p_ctrl_uw",    1e6,   3),
    ("p_idle_w",    "p_idle_uw",    1e6,   3),
    ("t_min_s",     "t_min_ns",     1e9,   2),
    ("t_max_s",     "t_max_us",     1e6,   4),
    ("t_check_s",   "t_check_us",   1e6,   4),
    ("t_share_s",   "t_share_ns",   1e9,   2),
    ("t_dead_s",    "t_dead_ns",    1e9,   3),
    ("t_charge_s",  "t_charge_ns",  1e9,   2),
    ("t_cmp_s",     "t_cmp_ns",     1e9,   2),
)

# Keys that are printed but that the model does not read
PRINT_ONLY = ("t_check_s", "t_share_s", "t_dead_s", "t_charge_s", "t_cmp_s")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------
#  Arithmetic
# ------------------------------------------------------------------------

def finite(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{name} is not a finite number: {value!r}")
    return float(value)


def split_impedance(r_fast, r_slow, f_fast, f_slow):
    """Slow-switching product and fast-switching part of R(f)^2 = (rssl/f)^2 + rfsl^2."""
    r_fast, r_slow = finite("r_fast", r_fast), finite("r_slow", r_slow)
    f_fast, f_slow = finite("f_fast", f_fast), finite("f_slow", f_slow)
    if f_fast <= 0 or f_slow <= 0:
        raise BenchError("switching rates must be positive")
    if f_fast <= f_slow:
        raise BenchError(f"the fast rate {f_fast:g} Hz must lie above the slow one {f_slow:g} Hz")
    square = (r_slow ** 2 - r_fast ** 2) / (1 / f_slow ** 2 - 1 / f_fast ** 2)
    if square <= 0:
        raise BenchError(f"output impedance falls with the period ({r_fast:g} ohm at {f_fast:g} Hz, "
                         f"{r_slow:g} ohm at {f_slow:g} Hz)")
    fast_square = r_fast ** 2 - square / f_fast ** 2
    if fast_square < 0:
        raise BenchError(f"fast-switching impedance is imaginary ({fast_square:g} ohm^2)")
    return math.sqrt(square), math.sqrt(fast_square)


def shortest_period(control, t_charge, t_cmp):
    """Free-run cycle with each charging state stretched to its 95 % check."""
    for name in ("s1_s", "s3_s", "cycle_s"):
        if finite(name, control[name]) <= 0:
            raise BenchError(f"{name} is not positive")
    for name, value in (("t_charge", t_charge), ("t_cmp", t_cmp)):
        if finite(name, value) <= 0:
            raise BenchError(f"{name} is not positive")
    check = t_charge + t_cmp
    return (control["cycle_s"] - control["s1_s"] - control["s3_s"]
            + max(control["s1_s"], check) + max(control["s3_s"], check))


def energy_per_cycle(power, period):
    power, period = finite("power", power), finite("period", period)
    if period <= 0:
        raise BenchError(f"period must be positive, got {period:g} s")
    return power * period


def output_impedance(v_in, v_out, i_out, ratio=3):
    v_in, v_out, i_out = finite("v_in", v_in), finite("v_out", v_out), finite("i_out", i_out)
    if i_out <= 0:
        raise BenchError(f"output current {i_out:g} A is not positive")
    return (ratio * v_in - v_out) / i_out


def bottom_plate_loss(loss_share, loss_noshare, lift_share, lift_noshare):
    """Bottom-plate loss with the share phase, as the slice bench splits it.

    The share phase shortens the plates' lift by lift_share / lift_noshare and
    saves loss_noshare - loss_share, so the loss without it is the saving over
    one less that ratio.
    """
    for name, value in (("loss_share", loss_share), ("loss_noshare", loss_noshare),
                        ("lift_share", lift_share), ("lift_noshare", lift_noshare)):
        finite(name, value)
    if lift_noshare <= 0 or lift_share <= 0:
        raise BenchError("plate lifts must be positive")
    ratio = lift_share / lift_noshare
    if ratio >= 1:
        raise BenchError(f"the share phase does not shorten the lift (ratio {ratio:.3f})")
    saved = loss_noshare - loss_share
    if saved <= 0:
        raise BenchError(f"the share phase saves no loss ({saved * 1e6:.2f} uW)")
    noshare = saved / (1 - ratio)
    return ratio * noshare, noshare, ratio


def halves_agree(first, second, tolerance=SETTLE_TOL):
    first, second = finite("first half", first), finite("second half", second)
    scale = max(abs(first), abs(second))
    if scale == 0:
        raise BenchError("both halves of the window are zero")
    return abs(second - first) / scale <= tolerance


def state_timing(control):
    """Free-run state durations and the mean dead time between phases."""
    for name in ("s1_s", "s2_s", "s3_s", "s4_s", "cycle_s"):
        if finite(name, control[name]) <= 0:
            raise BenchError(f"{name} is not positive")
    states = control["s1_s"] + control["s2_s"] + control["s3_s"] + control["s4_s"]
    dead = (control["cycle_s"] - states) / 4
    if dead <= 0:
        raise BenchError(f"the free-run states fill more than the cycle (dead time {dead * 1e9:.2f} ns)")
    return {
        "t_min_s":   (control["s1_s"] + control["s3_s"]) / 2,
        "t_share_s": (control["s2_s"] + control["s4_s"]) / 2,
        "t_dead_s":  dead,
    }


# ------------------------------------------------------------------------
#  Text
# ------------------------------------------------------------------------

def parse_figures(text, names, where="output"):
    """Values of `name = number` lines; every name once, numeric and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        if not re.fullmatch(NUMBER, field):
            raise BenchError(f"{where}: {name} is not a number: {field!r}")
        value = float(field)
        if not math.isfinite(value):
            raise BenchError(f"{where}: {name} is not finite")
        if name in found and found[name] != value:
            raise BenchError(f"{where}: {name} is printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: no value for {', '.join(missing)}")
    return found


def format_params(params, notes=()):
    width = max(len(key) for key in params)
    lines = [f"# {note}" for note in notes]
    lines += [f"{key:<{width}} = {params[key]:.9g}" for key in params]
    return "\n".join(lines) + "\n"


def read_params(text):
    params = {}
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        match = FIGURE_LINE.match(body)
        if not match or not re.fullmatch(NUMBER, match.group(2)):
            raise BenchError(f"parameter line {number} is not `name = number`: {line!r}")
        if match.group(1) in params:
            raise BenchError(f"parameter {match.group(1)} is given twice")
        params[match.group(1)] = finite(match.group(1), float(match.group(2)))
    return params


def printout(params):
    lines = []
    for key, name, scale, digits in PRINTED:
        if key not in params:
            raise BenchError(f"parameter {key} has no value")
        lines.append((name, f"{params[key] * scale:.{digits}f}"))
    return lines


# ------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------

class Setting:
    def __init__(self):
        self.folder = required_env("SIGNOFF_DIR")
        self.header = required_env("SIGNOFF_HEADER")
        self.netlist = required_env("SIGNOFF_NETLIST")
        self.light = float_env("SIGNOFF_LIGHT")
        self.vdd = float_env("SIGNOFF_VDD")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise BenchError(f"{path} is missing")
        with open(self.header) as handle:
            header = handle.read()
        with open(self.netlist) as handle:
            defined = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE))
        missing = [cell for cell in CELLS if cell not in defined]
        if missing:
            raise BenchError(f"{self.netlist} has no subcircuit {', '.join(missing)}")

        # signoff repeats its .param lines at the end of every deck, so a
        # deck's own defaults never override the corner
        self.params = [line for line in header.splitlines() if line.lower().startswith(".param")]
        self.includes = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        for name in PROJECT_SPICE:
            if name not in header:
                self.includes.append(f'.include "{os.path.join(ROOT, name)}"')


def required_env(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def float_env(name):
    text = required_env(name)
    try:
        return finite(name, float(text))
    except ValueError:
        raise BenchError(f"{name} = {text!r} is not a number") from None


def bench_deck(setting, path, overrides):
    """A project bench with the corner's header, its cells and parameter overrides."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    title, body = lines[0], lines[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    body = [line.replace(".include spice/", f".include {ROOT}/spice/") for line in body]
    extra = [f".param {name}={value}" for name, value in overrides.items()]
    return "\n".join([title] + setting.includes + body + setting.params + extra + [".end"]) + "\n"


SLICE_BODY = """
* ---------------------------------------------------------------- supplies
Vcell  cellsrc 0 dc {vcell}
Rcell  cellsrc vcell 1
Vstor  storsrc 0 dc {vdd}
Rstor  storsrc vstor 20
Vrun   runsrc 0 dc {vdd}
Rrun   runsrc run 100

* ---------------------------------------------------------------- phases
* The replica keeps its share pulse in every run, so VLOC does not move
* when the slices lose theirs.
Vp1  p1src  0 pulse(0 {vdd} {tdead} {tedge} {tedge} {tphase-tedge} {period})
Vp3  p3src  0 pulse(0 {vdd} {tdead+tphase+tdead+tshare+tdead} {tedge} {tedge} {tphase-tedge} {period})
Vp2  p2src  0 pulse(0 {vdd*share} {tdead+tphase+tdead} {tedge} {tedge} {tshare-tedge} {period/2})
Vp2r p2rsrc 0 pulse(0 {vdd} {tdead+tphase+tdead} {tedge} {tedge} {tshare-tedge} {period/2})
Rp1  p1src  p1  100
Rp2  p2src  p2  100
Rp2r p2rsrc p2r 100
Rp3  p3src  p3  100

* ---------------------------------------------------------------- ammeters
Vmcell vcell cellsl  0
Vmstor vstor storsl  0
Vmloc  vloc  vlocsl  0
Vmrc   vcell cellrep 0
Vmrs   vstor storrep 0

* ---------------------------------------------------------------- power stage and local supply
Xs1  cellsl storsl vlocsl 0 p1 p2 p3 run ta ba tb bb pwr_slice
Xs2  cellsl storsl vlocsl 0 p1 p2 p3 run ta2 ba2 tb2 bb2 pwr_slice
Xrep cellrep vloc storrep 0 p1 p2r p3 replica

* wire loads of the top level
Cw_p1   p1   0 400f
Cw_p2   p2   0 400f
Cw_p3   p3   0 400f
Cw_run  run  0 300f
Cw_vloc vloc 0 500f

.ic v(vloc)={vlocinit}

.control
set num_threads=1
option klu
save v(cellsl) v(storsl) v(vloc) v(ta) v(ba) v(bb) v(xs1.b2a) v(xs1.b2b)
+ i(vmcell) i(vmstor) i(vmloc) i(vmrc) i(vmrs)
tran 0.5n $&tstop 0 0.5n

* ---------------------------------------------------------------- slices
let pin  = v(cellsl)*i(vmcell)
let iout = -i(vmstor)
let pout = v(storsl)*iout
let prep = v(cellsl)*i(vmrc) + v(storsl)*i(vmrs)
meas tran m_vin   avg v(cellsl) from=$&tfrom to=$&tstop
meas tran m_vout  avg v(storsl) from=$&tfrom to=$&tstop
meas tran m_iin   avg i(vmcell) from=$&tfrom to=$&tstop
meas tran m_iout  avg iout      from=$&tfrom to=$&tstop
meas tran m_iout1 avg iout      from=$&tfrom to=$&tmid
meas tran m_iout2 avg iout      from=$&tmid  to=$&tstop
meas tran m_pin   avg pin       from=$&tfrom to=$&tstop
meas tran m_pout  avg pout      from=$&tfrom to=$&tstop
meas tran m_prep  avg prep      from=$&tfrom to=$&tstop
meas tran m_vloc  avg v(vloc)   from=$&tfrom to=$&tstop
meas tran m_iloc  avg i(vmloc)  from=$&tfrom to=$&tstop
echo "vin_v = $&m_vin"
echo "vout_v = $&m_vout"
echo "iin_a = $&m_iin"
echo "iout_a = $&m_iout"
echo "iout_first_a = $&m_iout1"
echo "iout_second_a = $&m_iout2"
echo "pin_w = $&m_pin"
echo "pout_w = $&m_pout"
echo "prep_w = $&m_prep"
echo "vloc_v = $&m_vloc"
echo "iloc_a = $&m_iloc"

* ---------------------------------------------------------------- 95 % charge time
* C1A from the start of P1 to 95 % of VCELL across it, the level that CA checks
let d95 = v(ta) - v(ba) - 0.95*v(cellsl)
let tp1 = {charge_start} + liftb
meas tran t95 when d95=0 rise=1 td=$&tp1
let t95s = t95 - tp1
echo "t_charge_s = $&t95s"

* ---------------------------------------------------------------- plate lifts
* Slice 1 only, weighted as the slice bench weights them
let lift = 0
foreach start {starts}
  let t0 = $start
  let tl = t0 + liftb
  let tt = t0 + topb
  meas tran vb0 find v(bb) at=$&tl
  meas tran vb1 find v(bb) at=$&tt
  meas tran v2b0 find v(xs1.b2b) at=$&tl
  meas tran v2b1 find v(xs1.b2b) at=$&tt
  let tl = t0 + lifta
  let tt = t0 + topa
  meas tran va0 find v(ba) at=$&tl
  meas tran va1 find v(ba) at=$&tt
  meas tran v2a0 find v(xs1.b2a) at=$&tl
  meas tran v2a1 find v(xs1.b2a) at=$&tt
  let lift = lift + (va1 - va0) + (vb1 - vb0) + 2*(v2a1 - v2a0) + 2*(v2b1 - v2b0)
end
echo "lift_v = $&lift"
.endc
"""


def slice_deck(setting, period, share, vcell, tshare, tdead):
    tphase = period / 2 - tshare - 3 * tdead
    if tphase < 10 * 1e-9:
        raise BenchError(f"a {period * 1e9:g} ns period leaves {tphase * 1e9:.1f} ns for S1 and S3")
    cycles = int(round(SLICE_STOP / period))
    starts = " ".join(f"{(cycles - LIFT_CYCLES + k) * period:.6g}" for k in range(LIFT_CYCLES))
    head = [
        "model slice -- both pwr_slice instances and the replica at a fixed rate",
        *setting.includes,
        f".param share    = {share}",
        f".param period   = {period:.6g}",
        f".param vcell    = {vcell:.6g}",
        ".param vlocinit = 1.1",
        f".param tshare   = {tshare:.6g}",
        f".param tdead    = {tdead:.6g}",
        ".param tedge    = 1n",
        ".param tphase   = {period/2 - tshare - 3*tdead}",
        f".csparam tstop = {SLICE_STOP:.6g}",
        f".csparam tfrom = {SLICE_FROM:.6g}",
        f".csparam tmid  = {(SLICE_FROM + SLICE_STOP) / 2:.6g}",
        ".csparam liftb = {tdead}",
        ".csparam topb  = {tdead + tphase - 2*tedge}",
        ".csparam lifta = {3*tdead + tphase + tshare}",
        ".csparam topa  = {3*tdead + 2*tphase + tshare - 2*tedge}",
    ]
    body = SLICE_BODY.replace("{starts}", starts).replace(
        "{charge_start}", f"{(cycles - LIFT_CYCLES) * period:.6g}")
    return "\n".join(head) + "\n" + body + "\n".join(setting.params) + "\n.end\n"


CONTROLLER_BODY = """
* ---------------------------------------------------------------- supplies
Vstor  stor  0 {vdd}
Rstor  stor  vstor 20
Vbias  sbias 0 {vdd}
Rbias  sbias vbias 20

* ---------------------------------------------------------------- controller and its bias
Xdut rstn run cm ca cb id1 id2 id3 id4 vstor 0 p1 p2 p3 dim controller
Xbias ben ok vbias 0 ib1 ib2 ib3 ib4 ib5 id1 id2 id3 id4 ben cmp_bias
Vben   ben_s 0 pwl(0 0 20n 0 22n {vdd})
Rben   ben_s ben 1k
Cben   ben 0 10f

* ---------------------------------------------------------------- stimulus
* Reset to 10.5 us as in the controller bench, free run, CA low from
* 14 to 18 us for the 95 % timeout, CM low from 18 us for the wait
* limit, read on the first S3 that starts with CM already low
Vrstn  rstn_s 0 pwl(0 0 10.5u 0 10.503u {vdd})
Vrun   run_s  0 dc {vdd}
Vcm    cm_s   0 pwl(0 {vdd} 18u {vdd} 18.003u 0)
Vca    ca_s   0 pwl(0 {vdd} 14u {vdd} 14.003u 0 18u 0 18.003u {vdd})
Vcb    cb_s   0 dc {vdd}
Vdim   dim_s  0 dc 0
Rrstn  rstn_s rstn 1k
Rrun   run_s  run  1k
Rcm    cm_s   cm   1k
Rca    ca_s   ca   1k
Rcb    cb_s   cb   1k
Rdim   dim_s  dim  1k
Crstn  rstn 0 10f
Crun   run  0 10f
Ccm    cm   0 10f
Cca    ca   0 10f
Ccb    cb   0 10f
Cdim   dim  0 20f

* ---------------------------------------------------------------- loads
.subckt phase_input P RUN VSTOR VSS
XP1 y P   VSTOR VSTOR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
XP2 y RUN VSTOR VSTOR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
XN1 y P   x VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
XN2 x RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
Cy y VSS 5f
.ends

Xl1a p1 vbias vbias 0 phase_input
Xl1b p1 vbias vbias 0 phase_input
Xl1r p1 vbias vbias 0 phase_input
Xl2a p2 vbias vbias 0 phase_input
Xl2b p2 vbias vbias 0 phase_input
Xl2r p2 vbias vbias 0 phase_input
Xl3a p3 vbias vbias 0 phase_input
Xl3b p3 vbias vbias 0 phase_input
Xl3r p3 vbias vbias 0 phase_input
Cw1 p1 0 250f
Cw2 p2 0 250f
Cw3 p3 0 250f

.control
set num_threads=1
save v(p1) v(p2) v(p3) v(stor)
tran 1n 23.5u
let vh = 0.1*v(stor)[0]

* ---------------------------------------------------------------- free run
meas tran t1r when v(p1)=$&vh rise=3
meas tran t1f when v(p1)=$&vh fall=3
meas tran t2r when v(p2)=$&vh rise=5
meas tran t2f when v(p2)=$&vh fall=5
meas tran t3r when v(p3)=$&vh rise=3
meas tran t3f when v(p3)=$&vh fall=3
meas tran t4r when v(p2)=$&vh rise=6
meas tran t4f when v(p2)=$&vh fall=6
meas tran t1n when v(p1)=$&vh rise=4
let s1 = t1f - t1r
let s2 = t2f - t2r
let s3 = t3f - t3r
let s4 = t4f - t4r
let cycle = t1n - t1r
echo "s1_s = $&s1"
echo "s2_s = $&s2"
echo "s3_s = $&s3"
echo "s4_s = $&s4"
echo "cycle_s = $&cycle"

* ---------------------------------------------------------------- timeouts
meas tran ta_r when v(p1)=$&vh rise=1 td=15u
meas tran ta_f when v(p1)=$&vh fall=1 td=$&ta_r
meas tran tm_r when v(p3)=$&vh rise=1 td=18.5u
meas tran tm_f when v(p3)=$&vh fall=1 td=$&tm_r
let check = ta_f - ta_r
let wait = tm_f - tm_r
echo "check_s = $&check"
echo "wait_s = $&wait"
.endc
"""


def controller_deck(setting):
    head = ["model controller -- state durations and timeouts", *setting.includes]
    return "\n".join(head) + "\n" + CONTROLLER_BODY + "\n".join(setting.params) + "\n.end\n"


CAPACITANCE_BODY = """
* Every phase and RUN low, so each switch is open and VCELL sees its
* decoupling and the switches' junctions
Vcell  cellsl 0 dc {vcell} ac 1
Vstor  storsrc 0 dc {vdd}
Rstor  storsrc vstor 20
Vloc   locsrc 0 dc {vdd}
Rloc   locsrc vloc 50
Vrun   runsrc 0 dc 0
Rrun   runsrc run 100
Vp1    p1s 0 dc 0
Rp1    p1s p1 100
Vp2    p2s 0 dc 0
Rp2    p2s p2 100
Vp3    p3s 0 dc 0
Rp3    p3s p3 100

Xs1  cellsl vstor vloc 0 p1 p2 p3 run ta ba tb bb pwr_slice
Xs2  cellsl vstor vloc 0 p1 p2 p3 run ta2 ba2 tb2 bb2 pwr_slice
Xrep cellsl vloc vstor 0 p1 p2 p3 replica

.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let c_in = imag(-i(vcell))/(2*pi*{frequency})
echo "c_in_f = $&c_in"
.endc
"""


def capacitance_deck(setting, vcell):
    head = ["model capacitance -- small-signal capacitance at VCELL", *setting.includes,
            f".param vcell = {vcell:.6g}"]
    body = CAPACITANCE_BODY.replace("{frequency}", f"{AC_FREQUENCY:.6g}")
    return "\n".join(head) + "\n" + body + "\n".join(setting.params) + "\n.end\n"


# ------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------

LOG_ERROR = re.compile(r"error|failed|no convergence|timestep too small|singular", re.IGNORECASE)


def run_ngspice(folder, name, deck, names):
    """Runs one deck in its own folder and returns its figures."""
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    deck_path = os.path.join(path, "run.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)

    start = time.monotonic()
    with open(os.path.join(path, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=path, stdout=log,
                                stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    with open(os.path.join(path, "run.log")) as handle:
        text = handle.read()

    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {path}/run.log")
    bad = [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]
    if bad:
        raise BenchError(f"{name}: {bad[0]} (see {path}/run.log)")
    figures = parse_figures(text, names, where=f"{name} run.log")
    return figures, elapsed


SLICE_NAMES = ("vin_v", "vout_v", "iin_a", "iout_a", "iout_first_a", "iout_second_a",
               "pin_w", "pout_w", "prep_w", "vloc_v", "iloc_a", "lift_v", "t_charge_s")
CONTROLLER_NAMES = ("s1_s", "s2_s", "s3_s", "s4_s", "cycle_s", "check_s", "wait_s")
TYP_POWER = ("p_sense_uw", "p_controller_uw", "p_cmp_uw", "p_bias_uw", "p_startup_uw", "p_rep_uw")
TYP_NAMES = ("efficiency_pct", "f_sw_mhz", "vcell_mean_mv", "vloc_v")


def typ_figures(folder, setting):
    deck = bench_deck(setting, TYP_DECK, {})
    spice, elapsed = run_ngspice(folder, "typ", deck, TYP_POWER)
    wave = os.path.join(folder, "typ", "wave.txt")
    result = subprocess.run([sys.executable, MEASURE, "typ", "--from-us", str(TYP_FROM_US),
                             "--wave", wave, "--light", repr(setting.light)],
                            cwd=ROOT, capture_output=True, text=True)
    # A failed measurement leaves the straps' powers, which set p_ctrl_w, so
    # the model still runs; the bench then prints no comparison and fails.
    figures = dict(spice)
    if result.returncode != 0:
        figures["measure_error"] = result.stderr.strip() or result.stdout.strip()
    else:
        figures.update(parse_figures(result.stdout, TYP_NAMES, where="typ measurement"))
    return figures, elapsed


def checked_slice(figures, name):
    if not halves_agree(figures["iout_first_a"], figures["iout_second_a"]):
        raise BenchError(f"{name}: output current is {figures['iout_first_a'] * 1e3:.4f} mA in the "
                         f"first half of the window and {figures['iout_second_a'] * 1e3:.4f} mA "
                         "in the second, so the run has not settled")
    return figures


def simulate(setting, folder):
    record = cell_fit.load(CELL_RECORD)
    vcell = cell_fit.figures(record, setting.light)["vmp_v"]

    def block(name, deck, names):
        return lambda: run_ngspice(folder, name, deck(), names)

    # The typ run is most of the time, so it starts first and the block
    # runs share the other worker. The slices wait for the controller,
    # because they switch with its share phase and dead time.
    results, times, errors = {}, {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(lambda: typ_figures(folder, setting)): "typ"}
        try:
            results["controller"], times["controller"] = block(
                "controller", lambda: controller_deck(setting), CONTROLLER_NAMES)()
            timing = state_timing(results["controller"])
        except BenchError as error:
            errors.append(str(error))
            timing = None

        if timing:
            share, dead = timing["t_share_s"], timing["t_dead_s"]
            jobs = {
                "slice_fast":    block("slice_fast", lambda: slice_deck(
                    setting, FAST_PERIOD, 1, vcell, share, dead), SLICE_NAMES),
                "slice_noshare": block("slice_noshare", lambda: slice_deck(
                    setting, FAST_PERIOD, 0, vcell, share, dead), SLICE_NAMES),
                "slice_slow":    block("slice_slow", lambda: slice_deck(
                    setting, SLOW_PERIOD, 1, vcell, share, dead), SLICE_NAMES),
                "idle":          block("idle", lambda: bench_deck(
                    setting, DRAIN_DECK, {"light": IDLE_LIGHT, "pd": 0}), ("i_stor_ua", "p1_max_v")),
                "capacitance":   block("capacitance", lambda: capacitance_deck(setting, vcell),
                                       ("c_in_f",)),
                "cmp":           block("cmp", lambda: bench_deck(setting, CMP_DECK, {}),
                                       ("delay_max_ns",)),
            }
            futures.update({pool.submit(job): name for name, job in jobs.items()})

        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                results[name], times[name] = future.result()
            except BenchError as error:
                errors.append(str(error))
    if errors:
        raise BenchError("; ".join(errors))
    return results, times, vcell, timing


# ------------------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------------------

def cell_parameters():
    with open(CELL_RECORD) as handle:
        record = json.load(handle)
    values = dict(record.get("parameters", {}))
    values.update({key: record[key] for key in ("temp_c", "thermal_v", "pilot_area", "k_fraction")
                   if key in record})
    missing = [key for key in CELL_KEYS if key not in values]
    if missing:
        raise BenchError(f"{CELL_RECORD} has no {', '.join(missing)}")
    return {key: finite(key, values[key]) for key in CELL_KEYS}


def model_parameters(results, setting, timing):
    fast = checked_slice(results["slice_fast"], "slice_fast")
    slow = checked_slice(results["slice_slow"], "slice_slow")
    noshare = checked_slice(results["slice_noshare"], "slice_noshare")
    control = results["controller"]
    typ = results["typ"]

    r_fast = output_impedance(fast["vin_v"], fast["vout_v"], fast["iout_a"])
    r_slow = output_impedance(slow["vin_v"], slow["vout_v"], slow["iout_a"])
    rssl, rfsl = split_impedance(r_fast, r_slow, 1 / FAST_PERIOD, 1 / SLOW_PERIOD)

    loss_share = fast["pin_w"] - fast["pout_w"]
    loss_noshare = noshare["pin_w"] - noshare["pout_w"]
    bp_share, _, bp_ratio = bottom_plate_loss(loss_share, loss_noshare, fast["lift_v"], noshare["lift_v"])

    # Control power from the straps of the whole-macro run; the replica is
    # left out here because e_drive_j carries it
    p_ctrl = sum(typ[name] for name in TYP_POWER if name != "p_rep_uw") * 1e-6
    if p_ctrl <= 0:
        raise BenchError(f"control power {p_ctrl * 1e6:.2f} uW is not positive")
    p_idle = results["idle"]["i_stor_ua"] * 1e-6 * setting.vdd
    if p_idle <= 0:
        raise BenchError(f"idle storage current {results['idle']['i_stor_ua']:.3f} uA is not a draw")

    # The slices' drivers on VSTOR draw from the same pin that the output
    # current leaves by, so their cost is what remains of the slices' input
    # power beyond three times the output current and the bottom plates.
    # It is counted with the replica's input as gate drive.
    rest = fast["pin_w"] - 3 * fast["vin_v"] * fast["iout_a"] - bp_share
    e_rest = energy_per_cycle(rest, FAST_PERIOD)
    e_replica = energy_per_cycle(fast["prep_w"], FAST_PERIOD)
    if e_replica + e_rest <= 0:
        raise BenchError(f"gate drive of {(e_replica + e_rest) * 1e12:.2f} pJ a cycle is not positive")

    t_charge = fast["t_charge_s"]
    t_cmp = results["cmp"]["delay_max_ns"] * 1e-9

    params = cell_parameters()
    params.update({
        "rstor_ohm":   RSTOR_OHM,
        "c_cell_f":    results["capacitance"]["c_in_f"],
        "rssl_ohm_hz": rssl,
        "rfsl_ohm":    rfsl,
        "e_bp_j":      energy_per_cycle(bp_share, FAST_PERIOD),
        "e_drive_j":   e_replica + e_rest,
        "p_ctrl_w":    p_ctrl,
        "p_idle_w":    p_idle,
        "t_min_s":     shortest_period(control, t_charge, t_cmp),
        "t_max_s":     control["wait_s"],
        "t_check_s":   control["check_s"],
        "t_share_s":   timing["t_share_s"],
        "t_dead_s":    timing["t_dead_s"],
        "t_charge_s":  t_charge,
        "t_cmp_s":     t_cmp,
    })
    for key, value in params.items():
        finite(key, value)
    if params["c_cell_f"] <= 0:
        raise BenchError(f"VCELL capacitance {params['c_cell_f']:g} F is not positive")

    extra = [
        ("r_fast_ohm",     f"{r_fast:.3f}"),
        ("r_slow_ohm",     f"{r_slow:.3f}"),
        ("bp_ratio",       f"{bp_ratio:.4f}"),
        ("e_replica_pj",   f"{e_replica * 1e12:.3f}"),
        ("e_rest_pj",      f"{e_rest * 1e12:.3f}"),
        ("vloc_slice_v",   f"{fast['vloc_v']:.4f}"),
        ("q_vloc_pc",      f"{fast['iloc_a'] * FAST_PERIOD * 1e12:.3f}"),
        ("slice_eff_pct",  f"{fast['pout_w'] / fast['pin_w'] * 100:.3f}"),
    ]
    return params, extra


def parameter_notes(setting, vcell):
    return [
        f"roltrip model parameters at corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
        f"light {setting.light:g}, storage {setting.vdd:g} V",
        "cell: spice/cell.json; everything else: transistor runs of scripts/model_bench.py",
        f"rssl_ohm_hz, rfsl_ohm: both slices in parallel at {FAST_PERIOD * 1e9:g} and "
        f"{SLOW_PERIOD * 1e9:g} ns with VCELL at {vcell * 1e3:.1f} mV, the controller's share",
        "phase and dead time, and VLOC from the replica",
        "e_bp_j: bottom-plate loss per cycle of both slices with the share phase",
        "e_drive_j: gate drive per cycle, the replica's input from VCELL and VSTOR with both slices",
        "on VLOC, plus the slices' input beyond 3 x output current and bottom plates (VSTOR drivers)",
        "p_ctrl_w: sense, controller, comparators, bias and start-up while running (whole-macro run)",
        f"p_idle_w: storage draw in Dim at light {IDLE_LIGHT:g}",
        "t_min_s: the controller's free-run cycle with P1 and P3 stretched to the time C1A takes to",
        "reach 95 % of VCELL in the slice run at the fast period plus the comparator's delay",
        "t_max_s: the controller's CM wait",
        f"{', '.join(STARTUP_KEYS)}: copied from model/tt.params, they time only the start",
    ]


# ------------------------------------------------------------------------
#  Model
# ------------------------------------------------------------------------

def startup_parameters(path=MODEL_TT):
    with open(path) as handle:
        committed = read_params(handle.read())
    missing = [key for key in STARTUP_KEYS if key not in committed]
    if missing:
        raise BenchError(f"{path} has no {', '.join(missing)}")
    return {key: committed[key] for key in STARTUP_KEYS}


def run_model(params_path, light, vstor, binary=MODEL_BINARY):
    if not os.path.isfile(binary) or not os.access(binary, os.X_OK):
        raise BenchError(f"{binary} is missing; build the model first")
    try:
        figures = model_records.run_model(binary, params_path, "op", ("eff_model_pct",),
                                          light=f"{light:g}", vstor=f"{vstor:g}")
    except model_records.RecordError as error:
        raise BenchError(f"the model: {error}") from None
    return figures["eff_model_pct"]


# ------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Model parameters and model-transistor agreement.")
    parser.add_argument("--model", default=MODEL_BINARY, help="model binary")
    args = parser.parse_args(argv)

    try:
        setting = Setting()
        results, times, vcell, timing = simulate(setting, setting.folder)
        params, extra = model_parameters(results, setting, timing)

        model_params = {key: value for key, value in params.items() if key not in PRINT_ONLY}
        model_params.update(startup_parameters())
        params_path = os.path.join(setting.folder, "model.params")
        with open(params_path, "w") as handle:
            handle.write(format_params(model_params, parameter_notes(setting, vcell)))
        with open(params_path) as handle:
            if read_params(handle.read()) != {k: float(f"{v:.9g}") for k, v in model_params.items()}:
                raise BenchError(f"{params_path} does not read back")

        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        for name, seconds in sorted(times.items()):
            print(f"model_bench: {name} took {seconds:.1f} s", file=sys.stderr)
        print(f"model_bench: CPU of every run {cpu.ru_utime + cpu.ru_stime:.1f} s", file=sys.stderr)
        print(f"model_bench: parameters in {params_path}", file=sys.stderr)

        typ = results["typ"]
        measure_error = typ.get("measure_error")
        lines = printout(params) + extra
        if not measure_error:
            lines.append(("eff_transistor_pct", f"{typ['efficiency_pct']:.3f}"))
            lines.append(("f_typ_mhz", f"{typ['f_sw_mhz']:.4f}"))
            lines.append(("vcell_typ_mv", f"{typ['vcell_mean_mv']:.2f}"))
        width = max(len(name) for name, _ in lines)
        for name, text in lines:
            print(f"{name:<{width}} = {text}")
        sys.stdout.flush()

        eff_model = run_model(params_path, setting.light, setting.vdd, args.model)
        print(f"{'eff_model_pct':<{width}} = {eff_model:.3f}")
        if measure_error:
            raise BenchError(f"typ measurement failed: {measure_error}")
        error = abs(eff_model - typ["efficiency_pct"])
        print(f"{'eff_error_pts':<{width}} = {error:.3f}")
    except (BenchError, cell_fit.FitError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
