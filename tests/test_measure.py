# ------------------------------------------------------------------------
#  test_measure.py
#  Known-answer cases for the bench measurement script
# ------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT  = os.path.join(ROOT, "scripts", "measure.py")

PERIOD  = 500e-9
DUTY    = 0.3
RISE    = 10e-9
STEP    = 5e-9
VDD     = 0.95
PMAX_UW = 1775.0
IMAX    = PMAX_UW * 1e-6 / 0.4


# ------------------------------------------------------------------------
#  Wave builder
# ------------------------------------------------------------------------

def grid(stop):
    return np.arange(0.0, stop + STEP / 2, STEP)


def phase_one(time, period=PERIOD, delay=0.0):
    """Trapezoid p1; the rising edge crosses half swing at delay + k period + RISE / 2."""
    phase = np.mod(time - delay, period)
    high = DUTY * period
    value = np.clip(phase / RISE, 0, 1)
    value = np.where(phase > high, np.clip(1 - (phase - high) / RISE, 0, 1), value)
    return np.where(time < delay, 0.0, value * VDD)


def edge_times(stop, period=PERIOD, delay=0.0):
    return np.arange(delay, stop, period) + RISE / 2


def write_wave(folder, columns, names=None, name="wave.txt"):
    names = names or list(columns)
    path = os.path.join(folder, name)
    data = np.column_stack([columns[key] for key in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{n:<15}" for n in names) + "\n")
        for row in data:
            handle.write(" ".join(f"{v: .8e}" for v in row) + "\n")
    return path


def steady_wave(stop=20e-6, icell=IMAX, istor=1.1e-3):
    time = grid(stop)
    phase = np.mod(time - RISE / 2, PERIOD) / PERIOD
    return {
        "time":  time,
        "vcell": 0.39 + 0.02 * phase,
        "icell": np.full_like(time, icell),
        "vsrc":  np.full_like(time, VDD),
        "istor": np.full_like(time, istor),
        "p1":    phase_one(time),
        "vloc":  1.1 + 0.1 * (time > stop / 2) + 0.4 * (np.abs(time - 3e-6) < STEP),
    }


def run(args, env=None):
    clean = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    clean.update(env or {})
    result = subprocess.run([sys.executable, SCRIPT] + args, capture_output=True,
                            text=True, cwd=ROOT, env=clean)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"stray stdout line {line!r}"
        figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


def passes(args, env=None):
    code, figures, error = run(args, env)
    assert code == 0, error
    return figures


def fails(args, env=None, message=""):
    code, figures, error = run(args, env)
    assert code != 0
    assert figures == {}
    assert message in error
    return error


# ------------------------------------------------------------------------
#  Mode typ
# ------------------------------------------------------------------------

def test_typ_known_answer(tmp_path):
    path = write_wave(tmp_path, steady_wave())
    got = passes(["--wave", path, "typ", "--from-us", "4", "--pmax-uw", str(PMAX_UW)])
    assert got["efficiency_pct"] == pytest.approx(VDD * 1.1e-3 / 1775e-6 * 100, rel=1e-3)
    assert got["p_cell_pct"] == pytest.approx(100.0, abs=0.1)
    assert got["vcell_mean_mv"] == pytest.approx(400.0, abs=0.2)
    assert got["vcell_ripple_mv"] == pytest.approx(20.0, abs=0.3)
    assert got["f_sw_mhz"] == pytest.approx(2.0, rel=1e-4)
    assert got["vloc_max_v"] == pytest.approx(1.5, abs=1e-6)
    assert got["n_cycles"] == 31


def test_typ_pmax_from_cell_record(tmp_path):
    path = write_wave(tmp_path, steady_wave())
    got = passes(["--wave", path, "typ", "--from-us", "4"], {"SIGNOFF_LIGHT": "1"})
    assert got["p_cell_pct"] == pytest.approx(100.0, abs=0.1)
    dim = passes(["--wave", path, "typ", "--from-us", "4", "--light", "0.3"])
    assert dim["p_cell_pct"] == pytest.approx(1775 / 315.24 * 100, rel=1e-3)


def test_typ_reads_signoff_dir(tmp_path):
    write_wave(tmp_path, steady_wave())
    got = passes(["typ", "--from-us", "4", "--pmax-uw", "1775"], {"SIGNOFF_DIR": str(tmp_path)})
    assert got["n_cycles"] == 31


def test_typ_averages_whole_cycles_only(tmp_path):
    wave = steady_wave()
    time = wave["time"]
    # Power ramps with time, so a window shifted by the p1 high time reads differently
    wave["icell"] = IMAX * time / 10e-6
    path = write_wave(tmp_path, wave)
    got = passes(["--wave", path, "typ", "--from-us", "4.1", "--pmax-uw", str(PMAX_UW)])
    first, last = 4.5e-6 + RISE / 2, 19.5e-6 + RISE / 2
    assert got["n_cycles"] == 30
    assert got["p_cell_pct"] == pytest.approx((first + last) / 2 / 10e-6 * 100, rel=2e-3)


def test_typ_flipped_cell_current_fails(tmp_path):
    path = write_wave(tmp_path, steady_wave(icell=-IMAX))
    fails(["--wave", path, "typ", "--from-us", "4", "--pmax-uw", "1775"], message="icell")


def test_typ_storage_discharge_is_reported(tmp_path):
    path = write_wave(tmp_path, steady_wave(istor=-1.1e-3))
    got = passes(["--wave", path, "typ", "--from-us", "4", "--pmax-uw", "1775"])
    assert got["efficiency_pct"] == pytest.approx(-58.873, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_typ_drifting_window_fails(tmp_path, sign):
    wave = steady_wave()
    # Storage current moves 3 % over the run: about 0.7 point between the halves
    wave["istor"] = 1.1e-3 * (1 + sign * 0.03 * wave["time"] / 20e-6)
    path = write_wave(tmp_path, wave)
    fails(["--wave", path, "typ", "--from-us", "4", "--pmax-uw", "1775"], message="apart")


@pytest.mark.parametrize("sign", [1, -1])
def test_typ_small_drift_passes(tmp_path, sign):
    wave = steady_wave()
    wave["istor"] = 1.1e-3 * (1 + sign * 0.008 * wave["time"] / 20e-6)
    path = write_wave(tmp_path, wave)
    got = passes(["--wave", path, "typ", "--from-us", "4", "--pmax-uw", "1775"])
    expected = 0.008 * 7.75e-6 / 20e-6 * VDD * 1.1e-3 / 1775e-6 * 100
    assert got["eff_drift_pts"] == pytest.approx(sign * expected, rel=0.05)


def test_typ_voltage_names_accepted(tmp_path):
    wave = steady_wave()
    names = ["time", "v(vcell)", "icell", "vsrc", "istor", "v(p1)", "V(VLOC)"]
    path = write_wave(tmp_path, wave, names)
    got = passes(["--wave", path, "typ", "--from-us", "4", "--pmax-uw", "1775"])
    assert got["f_sw_mhz"] == pytest.approx(2.0, rel=1e-4)


# ------------------------------------------------------------------------
#  Mode step
# ------------------------------------------------------------------------

def step_wave(dip_at, dip_level=0.5):
    time = grid(100e-6)
    full = time < 30e-6
    period = np.where(full, PERIOD, 4 * PERIOD)
    p1 = np.where(full, phase_one(time), phase_one(time, 4 * PERIOD, 30e-6))
    pmax_dim = 315.24e-6
    icell = np.where(full, 0.95 * 1775e-6 / 0.4, 0.92 * pmax_dim / 0.35)
    dip = (time >= dip_at) & (time < dip_at + 4e-6)
    icell = np.where(dip, dip_level * pmax_dim / 0.35, icell)
    return {
        "time":  time,
        "vcell": np.where(full, 0.4, 0.35),
        "icell": icell,
        "vsrc":  np.full_like(time, VDD),
        "istor": np.where(full, 1.1e-3, 0.2e-3),
        "p1":    p1,
        "vloc":  np.full_like(time, 1.1),
    }, period


@pytest.mark.parametrize("dip_at, dip_level", [(84e-6, 0.5), (90e-6, 0.7), (95e-6, 0.6)])
def test_step_known_answer(tmp_path, dip_at, dip_level):
    wave, _ = step_wave(dip_at, dip_level)
    path = write_wave(tmp_path, wave)
    args = ["--wave", path, "step", "--step-us", "30", "--from-us", "5",
            "--pmax-full-uw", "1775", "--pmax-dim-uw", "315.24"]
    got = passes(args)
    assert got["p_full_pct"] == pytest.approx(95.0, abs=0.05)
    assert got["vcell_full_mv"] == pytest.approx(400.0, abs=0.01)
    assert got["vcell_dim_mv"] == pytest.approx(350.0, abs=0.01)
    assert got["f_full_mhz"] == pytest.approx(2.0, rel=1e-4)
    assert got["f_dim_mhz"] == pytest.approx(0.5, rel=1e-4)
    assert got["p_dim_min_pct"] == pytest.approx(dip_level * 100, abs=0.2)
    assert got["eff_full_pct"] == pytest.approx(VDD * 1.1e-3 / 1775e-6 * 100, rel=1e-3)
    assert got["eff_dim_pct"] == pytest.approx(VDD * 0.2e-3 / 315.24e-6 * 100, rel=1e-3)

    # The dim window runs from the first edge at or after 80 us to the last one
    begin, end = 80e-6 + RISE / 2, 98e-6 + RISE / 2
    inside = (min(dip_at + 4e-6, end) - max(dip_at, begin))
    expected = (92 * (end - begin - inside) + dip_level * 100 * inside) / (end - begin)
    assert got["p_dim_pct"] == pytest.approx(expected, abs=0.1)


def test_step_found_from_light(tmp_path):
    wave, _ = step_wave(95e-6)
    wave["light"] = np.where(wave["time"] < 30e-6, 1.0, 0.3)
    path = write_wave(tmp_path, wave)
    given = passes(["--wave", path, "step", "--step-us", "30", "--from-us", "5",
                    "--pmax-full-uw", "1775", "--pmax-dim-uw", "315.24"])
    found = passes(["--wave", path, "step", "--from-us", "5",
                    "--pmax-full-uw", "1775", "--pmax-dim-uw", "315.24"])
    assert found == pytest.approx(given)


def test_step_without_light_or_time_fails(tmp_path):
    wave, _ = step_wave(95e-6)
    path = write_wave(tmp_path, wave)
    fails(["--wave", path, "step", "--from-us", "5"], message="no light column")


def test_step_uses_cell_record(tmp_path):
    wave, _ = step_wave(95e-6)
    path = write_wave(tmp_path, wave)
    got = passes(["--wave", path, "step", "--step-us", "30", "--from-us", "5"])
    assert got["p_full_pct"] == pytest.approx(95.0, abs=0.05)


def test_step_without_dim_cycles_fails(tmp_path):
    wave, _ = step_wave(95e-6)
    path = write_wave(tmp_path, wave)
    fails(["--wave", path, "step", "--step-us", "30", "--from-us", "5", "--settle-us", "68",
           "--pmax-full-uw", "1775", "--pmax-dim-uw", "315.24"], message="no whole cycle")


# ------------------------------------------------------------------------
#  Mode settle
# ------------------------------------------------------------------------

def settle_wave(levels, stop=60e-6):
    """levels: (time, fraction of Pmax) steps, each set just before a rising edge."""
    time = grid(stop)
    fraction = np.zeros_like(time)
    for start, level in levels:
        fraction = np.where(time >= start - STEP, level, fraction)
    return {
        "time":  time,
        "vcell": np.full_like(time, 0.4),
        "icell": fraction * 1775e-6 / 0.4,
        "vsrc":  np.full_like(time, VDD),
        "istor": np.full_like(time, 1e-3),
        "p1":    phase_one(time, delay=3e-6),
        "vloc":  np.where(time > 30e-6, 1.62, 1.3),
    }


def edge(k):
    return 3e-6 + k * PERIOD + RISE / 2


def test_settle_reports_the_final_crossing(tmp_path):
    levels = [(edge(10), 0.95), (edge(30), 0.6), (edge(34), 0.97)]
    path = write_wave(tmp_path, settle_wave(levels))
    got = passes(["--wave", path, "settle", "--start-us", "2", "--pmax-uw", "1775"])
    assert got["t90_us"] == pytest.approx((edge(34) - 2e-6) * 1e6, abs=1e-3)
    assert got["vloc_max_v"] == pytest.approx(1.62)
    assert "bias_start_us" not in got


def test_settle_single_crossing(tmp_path):
    levels = [(edge(5), 0.5), (edge(12), 0.93)]
    path = write_wave(tmp_path, settle_wave(levels))
    got = passes(["--wave", path, "settle", "--start-us", "1", "--light", "1"])
    assert got["t90_us"] == pytest.approx((edge(12) - 1e-6) * 1e6, abs=1e-3)


def test_settle_ignores_cycles_before_start(tmp_path):
    levels = [(edge(0), 0.95), (edge(20), 0.2), (edge(40), 0.95)]
    path = write_wave(tmp_path, settle_wave(levels))
    start = (edge(24) + 100e-9) * 1e6
    got = passes(["--wave", path, "settle", "--start-us", f"{start}", "--pmax-uw", "1775"])
    assert got["t90_us"] == pytest.approx((edge(40) * 1e6 - start), abs=1e-3)


def test_settle_drop_at_end_fails(tmp_path):
    levels = [(edge(5), 0.95), (edge(100), 0.5)]
    path = write_wave(tmp_path, settle_wave(levels))
    fails(["--wave", path, "settle", "--start-us", "1", "--pmax-uw", "1775"], message="last cycle")


def test_settle_too_few_held_cycles_fails(tmp_path):
    levels = [(edge(5), 0.5), (edge(106), 0.95)]
    path = write_wave(tmp_path, settle_wave(levels))
    fails(["--wave", path, "settle", "--start-us", "1", "--pmax-uw", "1775"], message="only 7 cycles")
    got = passes(["--wave", path, "settle", "--start-us", "1", "--pmax-uw", "1775", "--hold-cycles", "7"])
    assert got["held_cycles"] == 7


def test_settle_never_reached_fails(tmp_path):
    path = write_wave(tmp_path, settle_wave([(edge(1), 0.89)]))
    fails(["--wave", path, "settle", "--start-us", "1", "--pmax-uw", "1775"])


def test_settle_bias_start(tmp_path):
    wave = settle_wave([(edge(5), 0.95)])
    time = wave["time"]
    for sign in (1, -1):
        # Linear ramp to 1 uA over 10 us from the start, so 90 % is reached at 9 us
        wave["ibias"] = sign * 1e-6 * np.clip((time - 2e-6) / 10e-6, 0, 1)
        path = write_wave(tmp_path, wave)
        got = passes(["--wave", path, "settle", "--start-us", "2", "--pmax-uw", "1775"])
        assert got["bias_start_us"] == pytest.approx(9.0, abs=0.01)


def test_settle_bias_overshoot_counts(tmp_path):
    wave = settle_wave([(edge(5), 0.95)])
    time = wave["time"]
    wave["ibias"] = 1e-6 * np.clip((time - 2e-6) / 2e-6, 0, 1) + 0.5e-6 * ((time > 10e-6) & (time < 20e-6))
    path = write_wave(tmp_path, wave)
    got = passes(["--wave", path, "settle", "--start-us", "2", "--pmax-uw", "1775"])
    assert got["bias_start_us"] == pytest.approx(18.0, abs=0.01)


def test_settle_bias_never_settles_fails(tmp_path):
    wave = settle_wave([(edge(5), 0.95)])
    # The bias only starts in the last 3 us, inside the final-value window
    wave["ibias"] = 1e-6 * np.clip((wave["time"] - 57e-6) / 3e-6, 0, 1)
    path = write_wave(tmp_path, wave)
    fails(["--wave", path, "settle", "--start-us", "2", "--pmax-uw", "1775"], message="bias")
    wave["ibias"] = np.zeros_like(wave["time"])
    path = write_wave(tmp_path, wave)
    fails(["--wave", path, "settle", "--start-us", "2", "--pmax-uw", "1775"], message="bias")


# ------------------------------------------------------------------------
#  Bad inputs
# ------------------------------------------------------------------------

TYP = ["typ", "--from-us", "4", "--pmax-uw", "1775"]


def test_missing_file_fails(tmp_path):
    fails(["--wave", str(tmp_path / "none.txt")] + TYP, message="missing")


def test_no_wave_location_fails():
    fails(TYP, message="SIGNOFF_DIR")


def test_missing_column_fails(tmp_path):
    wave = steady_wave()
    del wave["istor"]
    fails(["--wave", write_wave(tmp_path, wave)] + TYP, message="istor")


def test_header_without_time_fails(tmp_path):
    wave = steady_wave()
    names = ["t"] + [n for n in wave if n != "time"]
    fails(["--wave", write_wave(tmp_path, wave, names)] + TYP, message="time")


def test_garbled_line_fails(tmp_path):
    path = write_wave(tmp_path, steady_wave())
    lines = open(path).read().splitlines()
    for bad in (lines[100].replace("e-0", "x-0", 1), lines[100].rsplit(" ", 1)[0],
                lines[100].replace(lines[100].split()[2], "nan", 1)):
        broken = lines[:100] + [bad] + lines[101:]
        with open(path, "w") as handle:
            handle.write("\n".join(broken) + "\n")
        fails(["--wave", path] + TYP, message="line 101")


def test_empty_window_fails(tmp_path):
    path = write_wave(tmp_path, steady_wave())
    fails(["--wave", path, "typ", "--from-us", "19.8", "--pmax-uw", "1775"], message="no whole cycle")


def test_header_only_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time vcell icell vsrc istor p1 vloc\n")
    fails(["--wave", str(path)] + TYP, message="fewer than two")


def test_flat_p1_fails(tmp_path):
    wave = steady_wave()
    wave["p1"] = np.zeros_like(wave["time"])
    fails(["--wave", write_wave(tmp_path, wave)] + TYP, message="p1")


def test_light_conflict_fails(tmp_path):
    path = write_wave(tmp_path, steady_wave())
    fails(["--wave", path, "typ", "--from-us", "4", "--light", "1"], {"SIGNOFF_LIGHT": "0.3"}, "light")
    fails(["--wave", path, "typ", "--from-us", "4"], {"SIGNOFF_LIGHT": "bright"}, "not a number")
    fails(["--wave", path, "typ", "--from-us", "4"], message="light")


def test_missing_cell_record_fails(tmp_path):
    path = write_wave(tmp_path, steady_wave())
    fails(["--wave", path, "--cell", str(tmp_path / "cell.json"), "typ", "--from-us", "4", "--light", "1"],
          message="cell.json")


def test_non_numeric_argument_fails(tmp_path):
    path = write_wave(tmp_path, steady_wave())
    fails(["--wave", path, "typ", "--from-us", "four", "--pmax-uw", "1775"])


# ------------------------------------------------------------------------
#  ngspice output format
# ------------------------------------------------------------------------

def test_reads_ngspice_wrdata(tmp_path):
    deck = tmp_path / "pulse.sp"
    deck.write_text("\n".join([
        "wrdata format check",
        "Vp    p1    0  pulse(0 0.95 100n 2n 2n 148n 500n)",
        "Vc    vcell 0  0.4",
        "Rc    vcell 0  100",
        "Vs    vsrc  0  0.95",
        "Rs    vsrc  0  950",
        "Vl    vloc  0  1.2",
        ".control",
        "tran 1n 5u",
        "let icell = -i(vc)",
        "let istor = -i(vs)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt vcell icell vsrc istor p1 vloc",
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-1000:]
    got = passes(["typ", "--from-us", "0", "--pmax-uw", "1600"], {"SIGNOFF_DIR": str(tmp_path)})
    assert got["p_cell_pct"] == pytest.approx(100.0, rel=1e-4)
    assert got["efficiency_pct"] == pytest.approx(1e-3 * 0.95 / 1.6e-3 * 100, rel=1e-4)
    assert got["f_sw_mhz"] == pytest.approx(2.0, rel=1e-4)
    assert got["n_cycles"] == 9
