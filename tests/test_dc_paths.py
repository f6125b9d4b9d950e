# ------------------------------------------------------------------------
#  test_dc_paths.py
#  Off-switch path rule on small cases and the switch blocks
# ------------------------------------------------------------------------

import json
import os
import subprocess
import sys

import pytest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "dc_paths.py")
CASES  = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import dc_paths  # noqa: E402


def run(*args):
    result = subprocess.run([sys.executable, SCRIPT] + list(args), capture_output=True,
                            text=True, cwd=ROOT)
    lines = {}
    for line in result.stdout.splitlines()[1:]:
        fields = line.split()
        if len(fields) > 4 and fields[1:3] == ["least", "off"]:
            lines[fields[0]] = (int(fields[4]), line)
    return result, lines


def case(name):
    return os.path.join(CASES, name)


# ------------------------------------------------------------------------
#  Rule and path search
# ------------------------------------------------------------------------

def test_off_rule_by_gate():
    nfet = {"type": "nfet", "gate": "g"}
    pfet = {"type": "pfet", "gate": "g"}
    assert dc_paths.switch_is_off(nfet, {"g": 0.1}, 0.95)
    assert not dc_paths.switch_is_off(nfet, {"g": 0.3}, 0.95)
    assert dc_paths.switch_is_off(pfet, {"g": 0.9}, 0.95)
    assert not dc_paths.switch_is_off(pfet, {"g": 0.7}, 0.95)


def test_parallel_switches_form_one_edge():
    switches = [
        {"name": "xs1_1", "type": "nfet", "drain": "a", "gate": "g1", "source": "vcell", "body": "0"},
        {"name": "xs1_2", "type": "nfet", "drain": "a", "gate": "g2", "source": "vcell", "body": "0"},
        {"name": "xs2", "type": "nfet", "drain": "a", "gate": "g1", "source": "vss", "body": "0"},
    ]
    table = {"ground": "vss", "sources": ["vcell"]}
    volts = {"vcell": 0.652, "g1": 0.0, "g2": 0.0}
    least, _ = dc_paths.check_state(switches, [], volts, table)
    assert least == 2
    volts["g2"] = 0.95
    least, worst = dc_paths.check_state(switches, [], volts, table)
    assert least == 1
    assert "xs1_2[on]" in worst[0][1][1]


def test_least_path_found_in_either_order():
    def switch(name, a, b, gate):
        return {"name": name, "type": "nfet", "drain": a, "gate": gate, "source": b, "body": "0"}

    switches = [switch("xs1", "vcell", "a", "off"), switch("xs2", "a", "vss", "off"),
                switch("xs3", "vstor", "b", "off"), switch("xs4", "b", "vss", "on")]
    volts = {"vcell": 0.652, "vstor": 0.95, "off": 0.0, "on": 0.95}
    for sources in (["vcell", "vstor"], ["vstor", "vcell"]):
        least, worst = dc_paths.check_state(switches, [], volts, {"ground": "vss", "sources": sources})
        assert least == 1
        assert worst[0][1][0] == "vstor"


# ------------------------------------------------------------------------
#  Small netlists through ngspice
# ------------------------------------------------------------------------

def test_series_pairs():
    result, lines = run(case("series.spice"), case("series_states.json"))
    assert result.returncode != 0
    assert lines["open"][0] == 2
    assert lines["vcell_weak"][0] == 1 and "VCELL -xs1[on]-" in lines["vcell_weak"][1]
    assert lines["vstor_weak"][0] == 1 and "VSTOR -xs3[on]-" in lines["vstor_weak"][1]
    assert "vcell_weak, vstor_weak" in result.stderr


def test_series_pairs_pass_when_open(tmp_path):
    table = json.load(open(case("series_states.json")))
    table["states"] = {"open": {}, "gates_low": {"GC": 0.8}}
    path = tmp_path / "states.json"
    path.write_text(json.dumps(table))
    result, lines = run(case("series.spice"), str(path))
    assert result.returncode == 0, result.stderr
    assert lines["open"][0] == 2 and lines["gates_low"][0] == 2


def test_resistor_is_a_closed_edge():
    result, lines = run(case("resistor.spice"), case("resistor_states.json"))
    assert result.returncode != 0
    assert lines["open"][0] == 2
    assert lines["weak"][0] == 1 and "xr1[closed]" in lines["weak"][1]


# ------------------------------------------------------------------------
#  Bad inputs
# ------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    result, _ = run(str(tmp_path / "none.spice"), case("series_states.json"))
    assert result.returncode != 0 and "missing" in result.stderr


def test_missing_state_table_fails(tmp_path):
    result, _ = run(case("series.spice"), str(tmp_path / "none.json"))
    assert result.returncode != 0 and "missing" in result.stderr


def test_unknown_port_fails(tmp_path):
    table = json.load(open(case("series_states.json")))
    table["states"]["typo"] = {"GX": 0.95}
    path = tmp_path / "states.json"
    path.write_text(json.dumps(table))
    result, _ = run(case("series.spice"), str(path))
    assert result.returncode != 0 and "GX" in result.stderr


def test_undriven_port_fails(tmp_path):
    table = json.load(open(case("series_states.json")))
    table["nets"].remove("GD")
    del table["defaults"]["GD"]
    path = tmp_path / "states.json"
    path.write_text(json.dumps(table))
    result, _ = run(case("series.spice"), str(path))
    assert result.returncode != 0 and "gd" in result.stderr


def test_netlist_without_switches_fails(tmp_path):
    netlist = tmp_path / "series.spice"
    netlist.write_text(open(case("series.spice")).read().replace("XS", "XM"))
    result, _ = run(str(netlist), case("series_states.json"))
    assert result.returncode != 0 and "no switch" in result.stderr


# ------------------------------------------------------------------------
#  Switch blocks
# ------------------------------------------------------------------------

@pytest.mark.parametrize("block, states", [("pwr_slice", "switch_states.json"),
                                           ("replica", "replica_states.json")])
def test_switch_block(block, states):
    netlist = os.path.join(ROOT, "build", "netlist", f"{block}.spice")
    assert os.path.isfile(netlist), f"{netlist} is missing; netlist the xschem sheets first"
    well_model = os.path.join(ROOT, "spice", "nwell.spice")
    result, lines = run(netlist, case(states), "--include", well_model)
    assert result.returncode == 0, result.stdout + result.stderr
    table = json.load(open(case(states)))["states"]
    assert set(lines) == set(table)
    assert all(count >= 2 for count, _ in lines.values())
