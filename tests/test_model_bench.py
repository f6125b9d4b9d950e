# ------------------------------------------------------------------------
#  test_model_bench.py
#  Known-answer cases for the model bench arithmetic
# ------------------------------------------------------------------------

import os
import stat
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench as bench  # noqa: E402


# ------------------------------------------------------------------------
#  Output impedance
# ------------------------------------------------------------------------

def test_split_impedance_known_answer():
    # R(f)^2 = (6e7 / f)^2 + 40^2: 50 ohm at 2 MHz, 72.11 ohm at 1 MHz
    rssl, rfsl = bench.split_impedance(50.0, 72.11102550927978, 2e6, 1e6)
    assert rssl == pytest.approx(6e7, rel=1e-9)
    assert rfsl == pytest.approx(40.0, rel=1e-9)


def test_split_impedance_rates_swapped():
    with pytest.raises(bench.BenchError):
        bench.split_impedance(90.0, 65.0, 1e6, 2e6)


def test_split_impedance_falling_with_period():
    with pytest.raises(bench.BenchError):
        bench.split_impedance(90.0, 65.0, 2e6, 1e6)


def test_split_impedance_negative_fast_part():
    # 15 ohm at 2 MHz and 40 ohm at 1 MHz need more slow-switching part at
    # 2 MHz than the 15 ohm holds
    with pytest.raises(bench.BenchError):
        bench.split_impedance(15.0, 40.0, 2e6, 1e6)


def test_output_impedance_known_answer():
    assert bench.output_impedance(0.4, 0.95, 1.25e-3) == pytest.approx(200.0, rel=1e-9)


def test_output_impedance_reverse_current():
    with pytest.raises(bench.BenchError):
        bench.output_impedance(0.4, 0.95, -1.25e-3)


# ------------------------------------------------------------------------
#  Energy and bottom plates
# ------------------------------------------------------------------------

def test_energy_per_cycle_known_answer():
    assert bench.energy_per_cycle(40e-6, 500e-9) == pytest.approx(20e-12, rel=1e-12)


def test_energy_per_cycle_zero_period():
    with pytest.raises(bench.BenchError):
        bench.energy_per_cycle(40e-6, 0.0)


def test_bottom_plate_loss_known_answer():
    # 220 uW of other loss, 160 uW of bottom plates halved by the share phase
    share, noshare, ratio = bench.bottom_plate_loss(300e-6, 380e-6, 3.0, 6.0)
    assert ratio == pytest.approx(0.5, rel=1e-12)
    assert noshare == pytest.approx(160e-6, rel=1e-9)
    assert share == pytest.approx(80e-6, rel=1e-9)


def test_bottom_plate_loss_runs_swapped():
    with pytest.raises(bench.BenchError):
        bench.bottom_plate_loss(380e-6, 300e-6, 6.0, 3.0)


def test_halves_agree():
    assert bench.halves_agree(1.000e-3, 1.005e-3)
    assert not bench.halves_agree(1.000e-3, 1.050e-3)
    assert not bench.halves_agree(1.050e-3, 1.000e-3)


def test_state_timing_known_answer():
    # 150 + 40 + 150 + 40 ns of states in a 400 ns cycle leave 5 ns a gap
    control = {"s1_s": 150e-9, "s2_s": 40e-9, "s3_s": 150e-9, "s4_s": 40e-9, "cycle_s": 400e-9}
    timing = bench.state_timing(control)
    assert timing["t_min_s"] == pytest.approx(150e-9, rel=1e-9)
    assert timing["t_share_s"] == pytest.approx(40e-9, rel=1e-9)
    assert timing["t_dead_s"] == pytest.approx(5e-9, rel=1e-6)


def test_shortest_period_known_answer():
    # 400 ns free run with 150 ns P1 and P3; 170 + 30 ns checks stretch both
    control = {"s1_s": 150e-9, "s3_s": 150e-9, "cycle_s": 400e-9}
    period = bench.shortest_period(control, 170e-9, 30e-9)
    assert period == pytest.approx(500e-9, rel=1e-9)
    assert bench.shortest_period(control, 100e-9, 30e-9) == pytest.approx(400e-9, rel=1e-9)


def test_shortest_period_unequal_states():
    # the longer free-run state stays, the shorter one is stretched
    control = {"s1_s": 150e-9, "s3_s": 120e-9, "cycle_s": 370e-9}
    assert bench.shortest_period(control, 110e-9, 30e-9) == pytest.approx(390e-9, rel=1e-9)
    control = {"s1_s": 120e-9, "s3_s": 150e-9, "cycle_s": 370e-9}
    assert bench.shortest_period(control, 110e-9, 30e-9) == pytest.approx(390e-9, rel=1e-9)


def test_shortest_period_missing_check():
    control = {"s1_s": 150e-9, "s3_s": 150e-9, "cycle_s": 400e-9}
    with pytest.raises(bench.BenchError):
        bench.shortest_period(control, float("nan"), 30e-9)
    with pytest.raises(bench.BenchError):
        bench.shortest_period(control, -1e-9, 30e-9)


def test_state_timing_overlap():
    control = {"s1_s": 150e-9, "s2_s": 40e-9, "s3_s": 150e-9, "s4_s": 40e-9, "cycle_s": 370e-9}
    with pytest.raises(bench.BenchError):
        bench.state_timing(control)


# ------------------------------------------------------------------------
#  Printed figures
# ------------------------------------------------------------------------

LOG = """
icell               =  -2.664400e-03 from=  4.000000e-06 to=  1.200000e-05
vin_v = 3.98856E-01
iout_a = 1.1368E-03
lift_v = 6.74015
"""


def test_parse_figures_known_answer():
    figures = bench.parse_figures(LOG, ("vin_v", "iout_a", "lift_v"))
    assert figures == {"vin_v": 0.398856, "iout_a": 1.1368e-3, "lift_v": 6.74015}


def test_parse_figures_missing_line():
    with pytest.raises(bench.BenchError, match="pout_w"):
        bench.parse_figures(LOG, ("vin_v", "pout_w"))


@pytest.mark.parametrize("line", ["iout_a = 1.2.3", "iout_a = nan", "iout_a = ",
                                  "iout_a = 1e-3 from= 4e-06", "iout_a = failed"])
def test_parse_figures_garbled_line(line):
    with pytest.raises(bench.BenchError):
        bench.parse_figures(line + "\n", ("iout_a",))


def test_parse_figures_two_values():
    with pytest.raises(bench.BenchError):
        bench.parse_figures("iout_a = 1e-3\niout_a = 2e-3\n", ("iout_a",))


def test_parameter_file_round_trip():
    params = {"rfsl_ohm": 38.5, "e_bp_j": 8.1e-11, "t_min_s": 1.47e-7}
    text = bench.format_params(params, ["at tt"])
    assert text.startswith("# at tt\n")
    assert bench.read_params(text) == params


@pytest.mark.parametrize("text", ["rfsl_ohm = 38.5\ne_bp_j 8e-11\n",
                                  "rfsl_ohm = 38.5\nrfsl_ohm = 39\n",
                                  "rfsl_ohm = ohm\n"])
def test_parameter_file_garbled(text):
    with pytest.raises(bench.BenchError):
        bench.read_params(text)


def test_printout_scales():
    params = {key: 1.0 for key, _, _, _ in bench.PRINTED}
    params.update({"e_bp_j": 80e-12, "p_ctrl_w": 27e-6, "rssl_ohm_hz": 2.1e8})
    lines = dict(bench.printout(params))
    assert float(lines["e_bp_pj"]) == pytest.approx(80.0)
    assert float(lines["p_ctrl_uw"]) == pytest.approx(27.0)
    assert float(lines["rssl_ohm_mhz"]) == pytest.approx(210.0)


def test_printout_missing_parameter():
    params = {key: 1.0 for key, _, _, _ in bench.PRINTED[1:]}
    with pytest.raises(bench.BenchError):
        bench.printout(params)


# ------------------------------------------------------------------------
#  Model binary
# ------------------------------------------------------------------------

def fake_model(folder, output, code=0):
    path = os.path.join(folder, "roltrip_model")
    with open(path, "w") as handle:
        handle.write(f"#!/bin/sh\nprintf '{output}'\nexit {code}\n")
    os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
    return path


def test_model_missing(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.run_model("p", 1.0, 0.95, binary=str(tmp_path / "roltrip_model"))


def test_model_known_answer(tmp_path):
    binary = fake_model(tmp_path, "cycles = 12\\neff_model_pct = 62.5\\n")
    assert bench.run_model("p", 1.0, 0.95, binary=binary) == pytest.approx(62.5)


@pytest.mark.parametrize("output,code", [("eff_model_pct = about 62\\n", 0),
                                         ("done\\n", 0),
                                         ("eff_model_pct = 62.5\\n", 1)])
def test_model_bad_output(tmp_path, output, code):
    binary = fake_model(tmp_path, output, code)
    with pytest.raises(bench.BenchError):
        bench.run_model("p", 1.0, 0.95, binary=binary)


def test_main_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
