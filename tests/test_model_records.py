# ------------------------------------------------------------------------
#  test_model_records.py
#  Known-answer cases for the model record driver
# ------------------------------------------------------------------------

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_records as records  # noqa: E402

MODEL_OUTPUT = """light = 1
vcell_v = 0.414996
period_ns = 515.5
p_cell_uw = 1770.8
p_mpp_uw = 1775
cell_pct = 99.7632
p_stor_uw = 1089.94
eff_model_pct = 61.4048
- model/roltrip_model.sv:320: Verilog $finish
"""


# ------------------------------------------------------------------------
#  Model output
# ------------------------------------------------------------------------

def test_figures_read_back():
    figures = records.parse_figures(MODEL_OUTPUT, records.OP_FIGURES)
    assert figures["eff_model_pct"] == pytest.approx(61.4048)
    assert figures["period_ns"] == pytest.approx(515.5)
    assert figures["light"] == 1.0
    assert len(figures) == 8


def test_negative_figure_keeps_its_sign():
    figures = records.parse_figures("p_stor_uw = -0.31\n")
    assert figures["p_stor_uw"] == pytest.approx(-0.31)


def test_missing_figure_fails():
    text = MODEL_OUTPUT.replace("eff_model_pct = 61.4048\n", "")
    with pytest.raises(records.RecordError, match="eff_model_pct"):
        records.parse_figures(text, records.OP_FIGURES)


@pytest.mark.parametrize("line", ["eff_model_pct = 61.4%", "eff_model_pct = nan",
                                  "eff_model_pct = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(records.RecordError):
        records.parse_figures(line + "\n")


def test_repeated_figure_fails():
    with pytest.raises(records.RecordError, match="twice"):
        records.parse_figures("vcell_v = 0.4\nvcell_v = 0.41\n")


def test_missing_model_fails(tmp_path):
    with pytest.raises(records.RecordError, match="cannot run"):
        records.run_model(str(tmp_path / "Vroltrip_model"), "model/tt.params", "op")


def test_difference_is_model_less_transistors():
    assert records.difference(61.4, 61.3) == pytest.approx(0.1)
    assert records.difference(56.0, 61.3) == pytest.approx(-5.3)


# ------------------------------------------------------------------------
#  Profiles
# ------------------------------------------------------------------------

def test_flicker_profile_known_points():
    rows = records.flicker_profile(points=400, stop=20e-3)
    lights = [light for _, light, _ in rows]
    assert min(lights) == pytest.approx(0.8)
    assert max(lights) == pytest.approx(1.0)
    time, light, pd = rows[50]
    assert time == pytest.approx(2.5e-3)
    assert light == pytest.approx(1.0 - 0.2 * math.sin(math.pi / 4))
    assert pd == 0
    # rectified 50 Hz repeats every 10 ms
    assert rows[100][1] == pytest.approx(rows[300][1])
    assert rows[50][1] == pytest.approx(rows[250][1])


def test_step_profile_edges():
    rows = records.step_profile()
    assert rows[0] == (0.0, 1.0, 0)
    assert rows[2][1] == 0.3 and rows[2][0] - rows[1][0] == pytest.approx(1e-6)
    assert rows[-1][0] >= 10e-3


def test_profile_file_round_trip(tmp_path):
    path = tmp_path / "ramp.txt"
    records.write_profile(str(path), records.ramp_profile(), "ramp")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert lines[0] == "0 0.3 0"
    assert lines[-1] == "0.011 1 0"


# ------------------------------------------------------------------------
#  Profile figures
# ------------------------------------------------------------------------

def samples(cell, stor=None, step_us=10.0):
    stor = stor or [60.0] * len(cell)
    return [{"time_us": 5.0 + step_us * i, "cell_pct": c, "stor_pct": s}
            for i, (c, s) in enumerate(zip(cell, stor))]


def test_value_at_takes_first_sample_after():
    rows = samples([99.0, 80.0, 95.0, 97.0])
    assert records.value_at(rows, 15.0, "cell_pct") == 80.0
    assert records.value_at(rows, 16.0, "cell_pct") == 95.0
    with pytest.raises(records.RecordError):
        records.value_at(rows, 100.0, "cell_pct")


def test_recovery_known_answer():
    # low at 25 us, back at or above 90 % from 35 us on
    rows = samples([99.0, 95.0, 85.0, 92.0, 99.0])
    assert records.recovery_us(rows, 10.0, 100.0) == pytest.approx(25.0)
    assert records.recovery_us(rows, 40.0, 100.0) == 0.0


def test_recovery_order_matters():
    # the same values in the other order never recover within the window
    rows = samples([99.0, 92.0, 95.0, 99.0, 85.0])
    with pytest.raises(records.RecordError, match="never returns"):
        records.recovery_us(rows, 0.0, 50.0)


def test_step_figures_known_answer():
    cell = [99.0] * 300 + [70.0, 88.0, 95.0] + [99.5] * 497 + [80.0] + [99.7] * 400
    stor = [61.0] * 300 + [40.0, 50.0, 60.0] + [64.0] * 497 + [55.0] + [61.0] * 400
    rows = samples(cell, stor)
    figures = records.step_figures(rows, step_us=3000.0, back_us=8000.0, delay_us=50.0)
    assert figures["cell_pct_after_step"] == 99.5
    assert figures["eff_dim_pct"] == pytest.approx(64.0)
    assert figures["recovery_down_us"] == pytest.approx(25.0)
    assert figures["recovery_up_us"] == pytest.approx(15.0)


def test_profile_csv_missing_column_fails(tmp_path):
    path = tmp_path / "profile.csv"
    path.write_text("time_us,light\n5,1\n")
    with pytest.raises(records.RecordError, match="lacks"):
        records.read_profile_csv(str(path))


def test_profile_csv_garbled_row_fails(tmp_path):
    path = tmp_path / "profile.csv"
    header = ",".join(records.PROFILE_COLUMNS)
    path.write_text(header + "\n" + ",".join(["5"] * 9 + ["x"]) + "\n")
    with pytest.raises(records.RecordError, match="unreadable"):
        records.read_profile_csv(str(path))


def test_profile_csv_missing_file_fails(tmp_path):
    with pytest.raises(records.RecordError, match="missing"):
        records.read_profile_csv(str(tmp_path / "none.csv"))


def test_profile_csv_nan_only_in_the_dark(tmp_path):
    header = ",".join(records.PROFILE_COLUMNS)
    dark = "5,0,0,0,515.5,0,0,nan,-0.31,nan"
    lit = "15,1,4,0.415,515.5,1770.8,1775,nan,1089.9,nan"
    path = tmp_path / "dark.csv"
    path.write_text(header + "\n" + dark + "\n")
    rows = records.read_profile_csv(str(path))
    assert rows[0]["p_stor_uw"] == pytest.approx(-0.31)
    path.write_text(header + "\n" + dark + "\n" + lit + "\n")
    with pytest.raises(records.RecordError, match="not finite"):
        records.read_profile_csv(str(path))


def test_cell_mismatch_known_answer():
    fit = {"pmax_w": 1775e-6, "vmp_v": 0.403, "voc_v": 0.652}
    figures = {"p_mpp_uw": 1775.0, "vmp_v": 0.403, "voc_v": 0.652}
    assert records.cell_mismatch(figures, fit) == pytest.approx(0.0)
    figures["vmp_v"] = 0.4070
    assert records.cell_mismatch(figures, fit) == pytest.approx(0.9926, rel=1e-3)
    figures["p_mpp_uw"] = 887.5
    assert records.cell_mismatch(figures, fit) == pytest.approx(50.0)


def test_fit_figures_missing_light_fails(tmp_path):
    path = tmp_path / "cell.json"
    path.write_text('{"figures": {"1.0": {}}}')
    with pytest.raises(records.RecordError, match="light 0.3"):
        records.fit_figures(0.3, str(path))
    path.write_text("{garbled")
    with pytest.raises(records.RecordError, match="cannot read"):
        records.fit_figures(1.0, str(path))
