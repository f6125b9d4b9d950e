#!/usr/bin/env python3
# ------------------------------------------------------------------------
#  model_records.py
#  Long records of the real-number model
# ------------------------------------------------------------------------

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys

# ------------------------------------------------------------------------
#  Settings
# ------------------------------------------------------------------------

ROOT           = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL          = os.path.join("build", "model", "Vroltrip_model")
RECORDS        = os.path.join("doc", "records")
PROFILE_DIR    = os.path.join("build", "model", "profiles")
CORNERS        = ("tt", "slow_cold", "fast_hot")
SWEEP_LIGHTS   = tuple(round(0.3 + 0.1 * i, 1) for i in range(8))
SWEEP_STORAGE  = (0.85, 0.90, 0.95)
PV_LIGHTS      = (1.0, 0.3)
PV_STORAGE     = 0.95
PROFILE_STOR   = 0.95
STEP_DELAY_US  = 50.0
POWER_TARGET   = 90.0
CELL_JSON      = os.path.join("spice", "cell.json")
CELL_AGREE_PCT = 0.05

# Transistor figures, extracted slice. The typ bench at tt and the worst
# wake (slow_cold) are from README, Results. The step figures are from the
# step bench at tt, skew 0, 0.95 V (signoff sim on commit 268f7d5), read
# from 50 to 60 us after the step.
TYP_EFFICIENCY = 61.3
EFF_DIM        = 66.513
CELL_POWER_DIM = 99.831
RATE_DIM_MHZ   = 0.394
WAKE_US        = 16.9

OP_FIGURES = ("vcell_v", "period_ns", "p_cell_uw", "p_mpp_uw", "cell_pct",
              "p_stor_uw", "eff_model_pct")
PROFILE_COLUMNS = ("time_us", "light", "state", "vcell_v", "period_ns", "p_cell_uw",
                   "p_mpp_uw", "cell_pct", "p_stor_uw", "stor_pct")

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------
#  Model output
# ------------------------------------------------------------------------

def parse_figures(text, required=()):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise RecordError(f"figure {name} is not a number: {token!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"figure {name} is not finite: {token!r}")
        if name in figures:
            raise RecordError(f"figure {name} printed twice")
        figures[name] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise RecordError(f"model output lacks {', '.join(missing)}")
    return figures


def run_model(model, params, mode, required=(), **plusargs):
    command = [model, f"+params={params}", f"+mode={mode}", "+verilator+quiet"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"cannot run {model}: {error}") from None
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        reason = next((line for line in lines if "%Fatal" in line), lines[-1] if lines else "")
        raise RecordError(f"exit {result.returncode}: {reason.strip()}")
    return parse_figures(result.stdout, required)


def command_line(model, params, mode, **plusargs):
    words = [model, f"+params={params}", f"+mode={mode}"]
    return " ".join(words + [f"+{key}={value}" for key, value in plusargs.items()])


def parameter_files():
    found = []
    for corner in CORNERS:
        path = os.path.join("model", f"{corner}.params")
        found.append((corner, path if os.path.isfile(path) else None))
    return found


# ------------------------------------------------------------------------
#  Profile files
# ------------------------------------------------------------------------

def step_profile():
    return [(0.0, 1.0, 0), (2e-3, 1.0, 0), (2.001e-3, 0.3, 0),
            (7e-3, 0.3, 0), (7.001e-3, 1.0, 0), (12e-3, 1.0, 0)]


def ramp_profile():
    return [(0.0, 0.3, 0), (1e-3, 0.3, 0), (6e-3, 1.0, 0), (11e-3, 1.0, 0)]


def flicker_profile(points=400, stop=20e-3, depth=0.2, mains=50.0):
    """Full light less a rectified 50 Hz sine of the given depth, so 100 Hz."""
    rows = []
    for index in range(points + 1):
        time = stop * index / points
        rows.append((time, 1.0 - depth * abs(math.sin(2 * math.pi * mains * time)), 0))
    return rows


def wake_profile():
    """Full light with power-down from 2 to 3 ms and darkness from 6 to 7 ms."""
    return [(0.0, 1.0, 0), (2e-3, 1.0, 1), (3e-3, 1.0, 0), (6e-3, 1.0, 0),
            (6.001e-3, 0.0, 0), (7e-3, 0.0, 0), (7.001e-3, 1.0, 0), (10e-3, 1.0, 0)]


PROFILES = {
    "step":    (step_profile, 10.0, "100 % light, 30 % from 2 to 7 ms, 1 us edges"),
    "ramp":    (ramp_profile, 10.0, "30 % light, ramp to 100 % from 1 to 6 ms"),
    "flicker": (flicker_profile, 20.0, "100 % light less 20 % of a rectified 50 Hz sine (100 Hz)"),
    "wake":    (wake_profile, 5.0, "100 % light, power-down from 2 to 3 ms, dark from 6 to 7 ms"),
}


def write_profile(path, rows, title):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"# {title}, written by scripts/model_records.py\n")
        handle.write("# time_s light pd\n")
        for time, light, pd in rows:
            handle.write(f"{time:.9g} {light:.9g} {pd}\n")


def read_profile_csv(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        if reader.fieldnames is None or any(c not in reader.fieldnames for c in PROFILE_COLUMNS):
            raise RecordError(f"{path}: header {reader.fieldnames} lacks {PROFILE_COLUMNS}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                values = {name: float(row[name]) for name in PROFILE_COLUMNS}
            except (TypeError, ValueError):
                raise RecordError(f"{path}:{number}: unreadable row {row}") from None
            # ratios to the maximum are nan only in the dark
            finite = [name for name in PROFILE_COLUMNS
                      if values["p_mpp_uw"] > 0 or name not in ("cell_pct", "stor_pct")]
            if not all(math.isfinite(values[name]) for name in finite):
                raise RecordError(f"{path}:{number}: value not finite in row {row}")
            rows.append(values)
    if not rows:
        raise RecordError(f"{path} holds no rows")
    return rows


# ------------------------------------------------------------------------
#  Profile figures
# ------------------------------------------------------------------------

def value_at(rows, time_us, column):
    """Value of the first sample whose centre is at or after time_us."""
    for row in rows:
        if row["time_us"] >= time_us:
            return row[column]
    raise RecordError(f"no sample at or after {time_us} us")


def mean_between(rows, start_us, stop_us, column):
    values = [row[column] for row in rows if start_us <= row["time_us"] < stop_us]
    if not values:
        raise RecordError(f"no sample between {start_us} and {stop_us} us")
    return sum(values) / len(values)


def recovery_us(rows, start_us, stop_us, column="cell_pct", target=POWER_TARGET):
    """Time after start_us from which column stays at or above target until stop_us."""
    window = [row for row in rows if start_us <= row["time_us"] < stop_us]
    if not window:
        raise RecordError(f"no sample between {start_us} and {stop_us} us")
    last_low = None
    for row in window:
        if row[column] < target:
            last_low = row["time_us"]
    if last_low is None:
        return 0.0
    later = [row["time_us"] for row in window if row["time_us"] > last_low]
    if not later:
        raise RecordError(f"{column} never returns to {target} before {stop_us} us")
    return later[0] - start_us


def step_figures(rows, step_us=2000.0, back_us=7000.0, delay_us=STEP_DELAY_US):
    return {
        "cell_pct_after_step": value_at(rows, step_us + delay_us, "cell_pct"),
        "stor_pct_after_step": value_at(rows, step_us + delay_us, "stor_pct"),
        "cell_pct_dim":        mean_between(rows, back_us - 1000.0, back_us, "cell_pct"),
        "eff_dim_pct":         mean_between(rows, back_us - 1000.0, back_us, "stor_pct"),
        "recovery_down_us":    recovery_us(rows, step_us, back_us),
        "recovery_up_us":      recovery_us(rows, back_us, rows[-1]["time_us"] + 1.0),
    }


def difference(model, transistors):
    """Model less transistors, in points."""
    return model - transistors


# ------------------------------------------------------------------------
#  Records
# ------------------------------------------------------------------------

def write_summary(path, lines):
    record = os.path.splitext(os.path.basename(path))[0].replace("model_", "")
    with open(path, "w") as handle:
        handle.write(f"Written by scripts/model_records.py {record} (make model-{record}).\n\n")
        handle.write("\n".join(lines) + "\n")


def record_sweep(model):
    header = ["corner", "vstor_v", "light", "status"] + list(OP_FIGURES)
    rows, failures, commands, missing = [], [], [], []
    typ = None
    for corner, params in parameter_files():
        if params is None:
            missing.append(corner)
            continue
        commands.append(command_line(model, params, "op", light="L", vstor="V"))
        for vstor in SWEEP_STORAGE:
            for light in SWEEP_LIGHTS:
                try:
                    figures = run_model(model, params, "op", OP_FIGURES, light=light, vstor=vstor)
                    status = "ok"
                except RecordError as error:
                    figures, status = {}, "failed"
                    failures.append(f"{corner}, {vstor:.2f} V, light {light:.1f}: {error}")
                rows.append([corner, f"{vstor:.2f}", f"{light:.1f}", status]
                            + [f"{figures[name]:.6g}" if name in figures else "" for name in OP_FIGURES])
                if corner == "tt" and vstor == 0.95 and light == 1.0 and figures:
                    typ = figures["eff_model_pct"]

    with open(os.path.join(RECORDS, "model_sweep.csv"), "w", newline="") as handle:
        handle.write("# written by scripts/model_records.py sweep\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)

    lines = ["Model sweep: efficiency and cell power over light and storage voltage",
             "", "Command, for every light L and storage voltage V:"]
    lines += [f"  {command}" for command in commands]
    lines += ["", f"Points: {len(rows)}, failed: {len(failures)}."]
    lines += [f"  failed: {failure}" for failure in failures]
    if missing:
        lines += [f"Parameter files missing: {', '.join(f'model/{c}.params' for c in missing)}. "
                  "These corners were not swept."]
    done = [row for row in rows if row[3] == "ok"]
    if done:
        cell = header.index("cell_pct")
        eff = header.index("eff_model_pct")
        low = min(done, key=lambda row: float(row[cell]))
        lines += [f"Lowest cell power {float(low[cell]):.2f} % of maximum ({low[0]}, {low[1]} V, "
                  f"light {low[2]}); efficiency {min(float(r[eff]) for r in done):.2f} to "
                  f"{max(float(r[eff]) for r in done):.2f} %."]
    if typ is not None:
        lines += ["", f"tt, full light, 0.95 V: model {typ:.2f} %, transistors {TYP_EFFICIENCY} % "
                      f"(typ bench, extracted slice), difference {difference(typ, TYP_EFFICIENCY):+.2f} points."]
    else:
        lines += ["", "tt, full light, 0.95 V: no model figure, so no comparison."]
    write_summary(os.path.join(RECORDS, "model_sweep.txt"), lines)
    return not failures and typ is not None


def fit_figures(light, path=CELL_JSON):
    try:
        with open(path) as handle:
            table = json.load(handle)["figures"]
    except (OSError, ValueError, KeyError) as error:
        raise RecordError(f"cannot read the fit's figures from {path}: {error}") from None
    key = f"{light:.1f}"
    if key not in table:
        raise RecordError(f"{path} holds no figures at light {key}")
    return table[key]


def cell_mismatch(figures, fit):
    """Largest difference in percent between the model's cell and the fit."""
    pairs = ((figures["p_mpp_uw"] * 1e-6, fit["pmax_w"]), (figures["vmp_v"], fit["vmp_v"]),
             (figures["voc_v"], fit["voc_v"]))
    return max(abs(model - reference) / reference * 100 for model, reference in pairs)


def record_pv(model):
    lines = ["Model P-V sweeps with the operating point", ""]
    ok = True
    for light in PV_LIGHTS:
        params = os.path.join("model", "tt.params")
        out = os.path.join(RECORDS, f"model_pv_{round(light * 100)}.csv")
        lines.append("Command: " + command_line(model, params, "pv", light=light,
                                                vstor=PV_STORAGE, out=out))
        try:
            figures = run_model(model, params, "pv", OP_FIGURES + ("vmp_v", "voc_v"),
                                light=light, vstor=PV_STORAGE, out=out)
        except RecordError as error:
            lines += [f"  failed: {error}", ""]
            ok = False
            continue
        lines += [f"  light {light:.1f}: operating point {figures['vcell_v'] * 1e3:.1f} mV, "
                  f"{figures['p_cell_uw']:.1f} uW, maximum {figures['p_mpp_uw']:.1f} uW "
                  f"at {figures['vmp_v'] * 1e3:.1f} mV ({figures['cell_pct']:.2f} %), "
                  f"Voc {figures['voc_v'] * 1e3:.1f} mV"]
        try:
            fit = fit_figures(light)
            worst = cell_mismatch(figures, fit)
        except RecordError as error:
            lines += [f"  failed: {error}", ""]
            ok = False
            continue
        lines += [f"  fit (spice/cell.json): maximum {fit['pmax_w'] * 1e6:.1f} uW at "
                  f"{fit['vmp_v'] * 1e3:.1f} mV, Voc {fit['voc_v'] * 1e3:.1f} mV; largest "
                  f"difference {worst:.4f} %", ""]
        if worst > CELL_AGREE_PCT:
            lines[-2] += f", above {CELL_AGREE_PCT} %"
            ok = False
    write_summary(os.path.join(RECORDS, "model_pv.txt"), lines)
    return ok


def record_profiles(model):
    params = os.path.join("model", "tt.params")
    lines = ["Model illumination profiles", ""]
    ok = True
    for name, (builder, sample_us, title) in PROFILES.items():
        profile = os.path.join(PROFILE_DIR, f"{name}.txt")
        out = os.path.join(RECORDS, f"model_profile_{name}.csv")
        write_profile(profile, builder(), title)
        lines.append(f"{name}: {title}")
        lines.append("  command: " + command_line(model, params, "profile", profile=profile,
                                                  vstor=PROFILE_STOR, sample_us=sample_us, out=out))
        try:
            figures = run_model(model, params, "profile", ("cell_energy_pct", "eff_profile_pct"),
                                profile=profile, vstor=PROFILE_STOR, sample_us=sample_us, out=out)
            rows = read_profile_csv(out)
        except RecordError as error:
            lines += [f"  failed: {error}", ""]
            ok = False
            continue
        lit = [row for row in rows if row["p_mpp_uw"] > 0]
        lines.append(f"  cell energy {figures['cell_energy_pct']:.2f} % of maximum, "
                     f"storage energy {figures['eff_profile_pct']:.2f} % of maximum, "
                     f"lowest sample {min(r['cell_pct'] for r in lit):.2f} % cell power")
        if name == "step":
            step = step_figures(rows)
            lines.append(f"  {STEP_DELAY_US:.0f} us after the step to 30 %: cell power "
                         f"{step['cell_pct_after_step']:.2f} %, storage {step['stor_pct_after_step']:.2f} % "
                         f"of maximum; settled at 30 %: cell {step['cell_pct_dim']:.2f} %, "
                         f"efficiency {step['eff_dim_pct']:.2f} %")
            lines.append(f"  cell power at or above {POWER_TARGET:.0f} % from {step['recovery_down_us']:.0f} us "
                         f"after the step down and {step['recovery_up_us']:.0f} us after the step up")
            rate = 1e3 / value_at(rows, 2000.0 + STEP_DELAY_US, "period_ns")
            lines.append(f"  transistors (step bench, tt, skew 0): cell power {CELL_POWER_DIM} %, model "
                         f"{difference(step['cell_pct_after_step'], CELL_POWER_DIM):+.2f} points; "
                         f"efficiency {EFF_DIM} %, model {difference(step['stor_pct_after_step'], EFF_DIM):+.2f} "
                         f"points; rate {RATE_DIM_MHZ} MHz, model {rate:.3f} MHz")
        if name == "wake":
            release = recovery_us(rows, 3000.0, 6000.0)
            relit = recovery_us(rows, 7000.0, rows[-1]["time_us"] + 1.0)
            lines.append(f"  cell power at or above {POWER_TARGET:.0f} % from {release:.1f} us after "
                         f"power-down is released and {relit:.1f} us after the light returns "
                         f"(5 us samples)")
            lines.append(f"  transistors (worst, slow_cold): wake {WAKE_US} us, "
                         f"model {difference(release, WAKE_US):+.1f} us")
        lines.append("")
    write_summary(os.path.join(RECORDS, "model_profiles.txt"), lines)
    return ok


# ------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("sweep", "pv", "profiles"))
    parser.add_argument("--model", default=MODEL)
    args = parser.parse_args(argv)

    os.chdir(ROOT)
    if not os.path.isfile(args.model):
        print(f"model_records: {args.model} is missing; run make model first", file=sys.stderr)
        return 1
    os.makedirs(RECORDS, exist_ok=True)
    record = {"sweep": record_sweep, "pv": record_pv, "profiles": record_profiles}[args.record]
    ok = record(args.model)
    print(f"model_records: {args.record} written to {RECORDS}" + ("" if ok else ", with failures"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
