"""What a reused measure name gives in ngspice, the rule the benches rely on.

The benches reuse one measure name for each quantity of a search (trim.ctl,
freq.ctl, wake, startup, ...): each run is its own plot, destroyed once read,
and the name is preset to 0 in the new plot, or preset again in the same plot
before each measure, so that a measure that finds nothing reads 0, never the
value of an earlier run. tests/cases/meas_reuse.sp runs each case in ngspice;
this test holds its output. ngspice must be installed: without it the test
fails.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent / "cases" / "meas_reuse.sp"


def run_deck():
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    version = subprocess.run([exe, "-v"], capture_output=True, text=True, check=False).stdout
    assert "ngspice-45" in version, version
    p = subprocess.run([exe, "-b", str(DECK)], capture_output=True, text=True, check=False, timeout=60)
    out = p.stdout + p.stderr
    return dict(re.findall(r"^(\w+) = (\S*)$", out, re.M)), out


def test_reused_measure_names():
    got, out = run_deck()
    first, second = 6.28062e-10, 1.10816e-08  # first and second rise of v(b) through 0.1 V
    assert float(got["first_ok"]) == pytest.approx(first, rel=1e-4), out
    # new plot, preset, success: the new value
    assert float(got["new_plot_ok"]) == pytest.approx(second, rel=1e-4)
    # new plot, preset, failure: the preset, not the old value
    assert float(got["new_plot_failed"]) == 0.0
    # same plot, preset before each measure: a failure reads the preset
    assert float(got["same_plot_ok"]) == pytest.approx(first, rel=1e-4)
    assert float(got["same_plot_preset_failed"]) == 0.0
    # the hazard the rule avoids: no preset in the same plot keeps the old value
    assert float(got["same_plot_kept"]) == pytest.approx(first, rel=1e-4)
    # no preset in a new plot: nothing to read, and ngspice says so
    assert got["new_plot_no_preset"] == ""
    assert "&tx: no such variable" in out
    assert out.count("failed!") == 4
