# ------------------------------------------------------------------------
#  test_plot_efficiency.py
#  Efficiency plot and the source notes of plots
# ------------------------------------------------------------------------

import os
import subprocess
import sys

import matplotlib
import pytest

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT  = os.path.join(ROOT, "scripts", "plot_efficiency.py")
RECORDS = os.path.join(ROOT, "tests", "cases", "records")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import png_note  # noqa: E402
from test_datasheet import write_signoff  # noqa: E402


def draw(tmp_path, records, signoff=None, *extra):
    spec = (signoff or tmp_path / "absent") / "roltrip" / "spec"
    out = tmp_path / "efficiency.png"
    done = subprocess.run([sys.executable, SCRIPT, "--records", str(records), "--table", str(spec / "table.md"),
                           "--values", str(spec / "values.csv"), "--commit", "0000000", "--out", str(out),
                           *extra], capture_output=True, text=True, cwd=ROOT)
    return done, out


def test_model_lines_without_signoff_run(tmp_path):
    done, out = draw(tmp_path, RECORDS)
    assert done.returncode == 0, done.stderr
    assert "so the plot holds no transistor points" in done.stderr
    assert "light 60 % ended failed, drawn as a cross" in done.stderr
    note = png_note.png_source(str(out))
    assert "model_sweep.csv (make model-sweep" in note
    assert "no transistor points" in note
    assert note.endswith("written by scripts/plot_efficiency.py (make plot-efficiency)")


def test_transistor_points_from_signoff_run(tmp_path):
    write_signoff(tmp_path / "signoff" / "roltrip", "signoff/roltrip.toml", {})
    done, out = draw(tmp_path, RECORDS, tmp_path / "signoff")
    assert done.returncode == 0, done.stderr
    assert "missing" not in done.stderr
    assert "transistor points from the sign-off run of commit 0000000" in png_note.png_source(str(out))


@pytest.mark.parametrize("case, message", [("garbled", "is not a number"), ("missing", "match no kind")])
def test_bad_record_fails(tmp_path, case, message):
    done, out = draw(tmp_path, os.path.join(RECORDS, case))
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()


def test_nothing_to_plot_fails(tmp_path):
    done, out = draw(tmp_path, tmp_path / "absent")
    assert done.returncode != 0
    assert "nothing to plot" in done.stderr
    assert not out.exists()


def test_half_a_signoff_run_fails(tmp_path):
    write_signoff(tmp_path / "signoff" / "roltrip", "signoff/roltrip.toml", {})
    os.remove(tmp_path / "signoff" / "roltrip" / "spec" / "values.csv")
    done, out = draw(tmp_path, RECORDS, tmp_path / "signoff")
    assert done.returncode != 0
    assert not out.exists()


def test_source_note_added_after_saving(tmp_path):
    out = tmp_path / "picture.png"
    figure = plt.figure(figsize=(1, 1))
    figure.savefig(out, metadata={"Software": None})
    plt.close(figure)
    assert png_note.png_source(str(out)) is None
    png_note.add_source(str(out), "drawn slice, written by scripts/layout_png.py")
    assert png_note.png_source(str(out)) == "drawn slice, written by scripts/layout_png.py"
    assert plt.imread(out).shape[:2] == (100, 100)
    with pytest.raises(png_note.NoteError, match="already"):
        png_note.add_source(str(out), "again")
