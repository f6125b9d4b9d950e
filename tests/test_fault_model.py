# ------------------------------------------------------------------------
#  test_fault_model.py
#  Result-line reader of the share-phase fault record
# ------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import fault_model  # noqa: E402

LOG = """model_bench: typ took 360.9 s
rfsl_ohm           = 230.24
e_bp_pj            = 82.594
e_drive_pj         = 61.845
rssl_ohm_mhz       = 184.15
t_min_ns           = 495.98
t_min_ns_floor     = 147.26
eff_transistor_pct = 61.312
eff_model_pct      = 61.427
eff_error_pts      = 0.115
"""


def test_figures_known_log():
    found = fault_model.figures(LOG)
    assert found["eff_model_pct"] == pytest.approx(61.427)
    assert found["rssl_ohm_mhz"] == pytest.approx(184.15)
    assert found["e_bp_pj"] == pytest.approx(82.594)
    assert found["t_min_ns"] == pytest.approx(495.98)


def test_figures_missing_figure():
    with pytest.raises(fault_model.FaultError):
        fault_model.figures(LOG.replace("eff_model_pct      = 61.427\n", ""))
    with pytest.raises(fault_model.FaultError):
        fault_model.figures("model_bench: the model exited with 1\n")


def test_figures_garbled_or_repeated():
    with pytest.raises(fault_model.FaultError):
        fault_model.figures(LOG.replace("= 61.427", "= nan"))
    with pytest.raises(fault_model.FaultError):
        fault_model.figures(LOG.replace("= 61.427", "= 61.4.27"))
    with pytest.raises(fault_model.FaultError):
        fault_model.figures(LOG + "eff_model_pct = 50.1\n")


def test_transistor_figure_or_reason():
    assert fault_model.transistor(LOG) == (pytest.approx(61.312), None)
    failed = ("model_bench: typ took 370.1 s\nmodel_bench: parameters in /x/model.params\n"
              "eff_model_pct = 40.2\nmodel_bench: typ measurement failed: not settled\n")
    assert fault_model.transistor(failed) == (None, "typ measurement failed: not settled")
    with pytest.raises(fault_model.FaultError):
        fault_model.transistor("eff_model_pct = 40.2\n")
