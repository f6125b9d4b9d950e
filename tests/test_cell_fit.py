# ------------------------------------------------------------------------
#  test_cell_fit.py
#  Cell fit against its targets and its ngspice subcircuits
# ------------------------------------------------------------------------

import json
import os
import subprocess
import sys

import pytest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "cell_fit.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import cell_fit  # noqa: E402


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cell")
    result = subprocess.run([sys.executable, SCRIPT, "--out", str(folder)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    with open(folder / "cell.json") as handle:
        record = json.load(handle)
    return folder, record


# ------------------------------------------------------------------------
#  Fit
# ------------------------------------------------------------------------

def test_full_light_targets(written):
    _, record = written
    full = cell_fit.figures(record["parameters"], 1.0)
    assert full["isc_a"] == pytest.approx(5.9e-3, rel=5e-3)
    assert full["voc_v"] == pytest.approx(0.652, rel=5e-3)
    assert full["pmax_w"] == pytest.approx(1775e-6, rel=5e-3)
    assert full["vmp_v"] == pytest.approx(0.403, rel=5e-3)


def test_parameters(written):
    _, record = written
    params = record["parameters"]
    assert params["n"] == pytest.approx(1.27, abs=0.01)
    assert params["rs_ohm"] == pytest.approx(40.5, abs=0.5)
    assert params["rsh_ohm"] == pytest.approx(363, abs=2)


def test_dim_light(written):
    _, record = written
    dim = cell_fit.figures(record["parameters"], 0.3)
    assert dim["isc_a"] == pytest.approx(1.77e-3, rel=5e-3)
    assert dim["voc_v"] == pytest.approx(0.571, abs=1e-3)
    assert dim["pmax_w"] == pytest.approx(315e-6, rel=1e-2)
    assert dim["vmp_v"] == pytest.approx(0.354, abs=3e-3)
    assert dim["vmp_v"] / dim["voc_v"] == pytest.approx(0.62, abs=1e-4)
    assert record["figures"]["0.3"]["pmax_w"] == pytest.approx(dim["pmax_w"], rel=1e-9)


def test_fit_is_mpp_at_full_light(written):
    _, record = written
    params = record["parameters"]
    for offset in (-5e-3, 5e-3):
        v = 0.403 + offset
        assert v * cell_fit.cell_current(v, params) < 1775e-6


# ------------------------------------------------------------------------
#  ngspice subcircuits
# ------------------------------------------------------------------------

@pytest.mark.parametrize("light", [1.0, 0.3])
def test_spice_main_cell(written, light):
    folder, record = written
    expected = cell_fit.figures(record["parameters"], light)
    swept = cell_fit.spice_sweep(str(folder / "cell.spice"), "acell", light)
    for key in ("isc_a", "voc_v", "pmax_w"):
        assert swept[key] == pytest.approx(expected[key], rel=5e-3)
    if light == 1.0:
        assert swept["isc_a"] == pytest.approx(5.9e-3, rel=5e-3)
        assert swept["voc_v"] == pytest.approx(0.652, rel=5e-3)
        assert swept["pmax_w"] == pytest.approx(1775e-6, rel=5e-3)


def test_spice_cell_ignores_corner_temperature(written):
    folder, _ = written
    hot = cell_fit.spice_sweep(str(folder / "cell.spice"), "acell", 1.0, temp=70)
    cold = cell_fit.spice_sweep(str(folder / "cell.spice"), "acell", 1.0, temp=0)
    for swept in (hot, cold):
        assert swept["voc_v"] == pytest.approx(0.652, rel=5e-3)
        assert swept["pmax_w"] == pytest.approx(1775e-6, rel=5e-3)


def test_spice_pilot_scaling(written):
    folder, _ = written
    main = cell_fit.spice_sweep(str(folder / "cell.spice"), "acell", 1.0)
    pilot = cell_fit.spice_sweep(str(folder / "cell.spice"), "apilot", 1.0)
    assert pilot["isc_a"] == pytest.approx(main["isc_a"] / 100, rel=5e-3)
    assert pilot["voc_v"] == pytest.approx(main["voc_v"], rel=5e-3)
    assert pilot["pmax_w"] == pytest.approx(main["pmax_w"] / 100, rel=5e-3)


def test_power_table_follows_fit(written):
    _, record = written
    params = record["parameters"]
    table = cell_fit.power_table(params)
    assert table[0] == (0.0, 0.0)
    assert table[-1][0] == pytest.approx(1.0)
    for light, ratio in table[1:]:
        assert light * ratio == pytest.approx(cell_fit.max_power(params, light), rel=1e-9)


def test_spice_power_table(written):
    folder, record = written
    params = record["parameters"]
    lights = [0.02, 0.1, 0.3, 0.4375, 0.6125, 0.99, 1.0]
    swept = cell_fit.spice_pmax(str(folder / "cell.spice"), lights)
    for light, value in zip(lights, swept):
        assert value == pytest.approx(cell_fit.max_power(params, light), rel=1e-3)
    assert swept[2] == pytest.approx(record["figures"]["0.3"]["pmax_w"], rel=1e-6)
    assert swept[-1] == pytest.approx(1775e-6, rel=1e-6)


def test_spice_file_is_generated(written):
    folder, _ = written
    text = (folder / "cell.spice").read_text()
    assert "generated by scripts/cell_fit.py" in text
    assert ".subckt acell P N L" in text and ".subckt apilot P N L" in text
    assert ".subckt acell_pmax M N L" in text


# ------------------------------------------------------------------------
#  Bad inputs
# ------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    ["--voc-mv", "390"],
    ["--isc-ma", "-5.9"],
    ["--pmax-uw", "abc"],
    ["--pmax-uw", "3000"],
    ["--vmp-mv", "nan"],
])
def test_bad_targets_fail(tmp_path, arguments):
    result = subprocess.run([sys.executable, SCRIPT, "--out", str(tmp_path)] + arguments,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
    assert not (tmp_path / "cell.json").exists()


def test_missing_record_fails(tmp_path):
    with pytest.raises(cell_fit.FitError, match="missing"):
        cell_fit.load(str(tmp_path / "cell.json"))


@pytest.mark.parametrize("content", ["{", '{"parameters": {"n": 1.27}}',
                                     '{"parameters": {"iph_a": 1, "i0_a": -1, "n": 1, "rs_ohm": 1, "rsh_ohm": 1}}'])
def test_garbled_record_fails(tmp_path, content):
    path = tmp_path / "cell.json"
    path.write_text(content)
    with pytest.raises(cell_fit.FitError):
        cell_fit.load(str(path))


def test_missing_subcircuit_file_fails(tmp_path):
    with pytest.raises(cell_fit.FitError, match="missing"):
        cell_fit.spice_sweep(str(tmp_path / "cell.spice"))
    with pytest.raises(cell_fit.FitError, match="missing"):
        cell_fit.spice_pmax(str(tmp_path / "cell.spice"), [1.0])
