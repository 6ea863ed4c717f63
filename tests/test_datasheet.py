"""Tests of tools/datasheet.py's readers, on the made-up model CSVs of
tests/cases/datasheet/ and on small logs written here: values read right,
a garbled or missing input fails, and the datasheet's figure blocks are
replaced only between their markers. The plots themselves need matplotlib
(the project's optional group 'datasheet'): `make datasheet-test` runs the
plot code on the same made-up CSVs."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
ds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ds)
CASES = ROOT / "tests" / "cases" / "datasheet"


def test_made_up_model_csvs_read():
    tune = ds.read_csv(CASES / "model_tune.tt.csv", ds.TUNE_COLUMNS)
    assert len(tune) == 72
    assert tune[0] == {"band": 0, "vctrl_v": 0.4, "f_mhz": 330.0}
    assert isinstance(tune[-1]["band"], int) and tune[-1]["band"] == 7
    points = ds.read_csv(CASES / "model_points.ss_cold.csv", ds.POINT_COLUMNS)
    assert [p["vdd_v"] for p in points] == [1.98, 1.62, 1.89, 1.71]
    assert points[1] == {"band": 2, "vctrl_v": 1.1, "vdd_v": 1.62, "f_model_mhz": 339.58,
                         "f_transistor_mhz": 342.98}
    ripple = ds.read_csv(CASES / "model_ripple.csv", ds.RIPPLE_COLUMNS)
    assert ripple[2] == {"amp_mv": 100.0, "freq_mhz": 25.0, "pj_ps": 130.0}


@pytest.mark.parametrize("text, what", [
    ("vctrl_v,band,f_mhz\n0.7,0,400\n", "header"),
    ("band,vctrl_v\n0,0.7\n", "header"),
    ("band,vctrl_v,f_mhz\n0,0.7\n", "has 2 fields"),
    ("band,vctrl_v,f_mhz\n0,0.7,fast\n", "not numbers"),
    ("band,vctrl_v,f_mhz\n0,0.7,nan\n", "not finite"),
    ("band,vctrl_v,f_mhz\n8,0.7,400\n", "not 0..7"),
    ("band,vctrl_v,f_mhz\n1.5,0.7,400\n", "not 0..7"),
    ("band,vctrl_v,f_mhz\n", "no data line"),
    ("", "header"),
])
def test_garbled_csv_fails(tmp_path, text, what):
    path = tmp_path / "model_tune.tt.csv"
    path.write_text(text)
    with pytest.raises(ds.Missing, match=what):
        ds.read_csv(path, ds.TUNE_COLUMNS)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(ds.Missing, match="missing"):
        ds.read_csv(tmp_path / "model_ripple.csv", ds.RIPPLE_COLUMNS)


def write_run(runs, name, bench, corner, log, command, extracted=True):
    folder = runs / name / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    (runs / f"{name}.out").write_text(f"$ {command}\nsignoff's summary\n")
    if extracted:
        ring = runs / name / "cells" / "ring"
        ring.mkdir(parents=True)
        (ring / "flat.spice").write_text("* extracted\n")


SUPPLY_LOG = "".join(f"f_mhz_vdd{k} = {394.5 + 2.5 * k}\n" for k in range(5)) + (
    "Doing analysis at TEMP = 27\ntrim_ok = 1\nband = 2\nvctrl_v = 0.849\nsv_pct = 2.5\n")


def test_bench_run_figures_and_netlist(tmp_path):
    cmd = "signoff sim signoff/gatvo.toml supply --corner tt --out x"
    write_run(tmp_path, "supply.tt", "supply", "tt", SUPPLY_LOG, cmd)
    run = ds.bench_run(tmp_path, "supply.tt", "supply", "tt")
    assert [run.value(f"f_mhz_vdd{k}") for k in range(5)] == [394.5, 397.0, 399.5, 402.0, 404.5]
    assert run.value("band") == 2 and run.value("sv_pct") == 2.5
    assert run.netlist == "extracted ring, the other blocks schematic"
    assert run.command == cmd and run.cite().startswith(f"`{cmd}` (tt, 20")
    with pytest.raises(ds.Missing, match="no 'fdiv_mhz = number'"):
        run.value("fdiv_mhz")


def test_schematic_run_and_unclear_netlist(tmp_path):
    write_run(tmp_path, "bias.tt", "wake", "tt", "t_settle_ns = 80.9\n",
              "signoff sim signoff/gatvo.toml wake loop --schematic --corner tt", extracted=False)
    assert ds.bench_run(tmp_path, "bias.tt", "wake", "tt").netlist == "schematic"
    write_run(tmp_path, "supply.ff_hot", "supply", "ff_hot", SUPPLY_LOG,
              "signoff sim signoff/gatvo.toml supply --corner ff_hot", extracted=False)
    with pytest.raises(ds.Missing, match="no extracted ring"):
        ds.bench_run(tmp_path, "supply.ff_hot", "supply", "ff_hot")


@pytest.mark.parametrize("log, what", [
    ("sv_pct = 2.5\nsv_pct = 2.7\n", "printed with 2 values"),
    ("sv_pct = nan\n", "sv_pct = nan"),
    ("no figure here\n", "no 'name = number' line"),
])
def test_figure_that_cannot_be_read_fails(tmp_path, log, what):
    write_run(tmp_path, "supply.tt", "supply", "tt", log, "signoff sim x")
    with pytest.raises(ds.Missing, match=what):
        ds.bench_run(tmp_path, "supply.tt", "supply", "tt").value("sv_pct")


def test_same_value_printed_twice_reads(tmp_path):
    write_run(tmp_path, "supply.tt", "supply", "tt", "band = 2\nband = 2\n", "signoff sim x")
    assert ds.bench_run(tmp_path, "supply.tt", "supply", "tt").value("band") == 2


def test_command_line_must_lead_the_output(tmp_path):
    (tmp_path / "pn.tt.out").write_text("pn tt: in_pa_rthz=23\n")
    with pytest.raises(ds.Missing, match="first line"):
        ds.command_line(tmp_path / "pn.tt.out")
    with pytest.raises(ds.Missing, match="missing"):
        ds.command_line(tmp_path / "supply.tt.out")


def test_wake_figures(tmp_path):
    points = "settle_ns_point0 = 80.9\nsettle_ns_point1 = 69.8\nsettle_ns_point2 = 66.8\n"
    write_run(tmp_path, "a", "wake", "tt", points + "t_settle_ns = 80.9\n", "signoff sim x")
    assert ds.wake_figures(ds.bench_run(tmp_path, "a", "wake", "tt")) == (80.9, [80.9, 69.8, 66.8])
    write_run(tmp_path, "b", "wake", "tt", points + "settle_ok = 0\n", "signoff sim x")
    assert ds.wake_figures(ds.bench_run(tmp_path, "b", "wake", "tt"))[0] is None
    write_run(tmp_path, "c", "wake", "tt", points, "signoff sim x")
    with pytest.raises(ds.Missing, match="neither t_settle_ns nor settle_ok"):
        ds.wake_figures(ds.bench_run(tmp_path, "c", "wake", "tt"))


def test_copy_run_needs_one_log(tmp_path):
    review = tmp_path / "review"
    review.mkdir()
    (review / "dr10_cbn_1pf.cmd").write_text("$ signoff sim signoff/gatvo.toml wake loop --schematic --corner tt\n")
    with pytest.raises(ds.Missing, match="0 logs of loop at tt"):
        ds.copy_run(tmp_path, "dr10_cbn_1pf", "loop")
    log = review / "dr10_cbn_1pf" / "build" / "signoff" / "gatvo.sim" / "spec" / "loop" / "tt"
    log.mkdir(parents=True)
    (log / "run.log").write_text("pm_deg = 70.1\nugf_mhz = 30.2\n")
    run = ds.copy_run(tmp_path, "dr10_cbn_1pf", "loop")
    assert run.value("ugf_mhz") == 30.2
    assert "review copy" in run.netlist


README_T3 = """## Results

From the CI run of 2026-12-26: `.ci/run` (that is, `make test`) on a fresh clone of
commit a1e3f61, signoff 1.6c.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| T2: supply | at most 3 | 2.6511 | % | ss_cold | 2.4439 | 2.6511 | met |
| T3: period-jitter sigma, 100 mV peak of 25 MHz | at most 25 | 155.93 | ps | ss_cold | 117.05 | 155.93 | missed |
"""


def test_readme_jitter(tmp_path):
    (tmp_path / "README.md").write_text(README_T3)
    t3 = ds.readme_jitter(tmp_path / "README.md")
    assert t3 == {"worst": 155.93, "where": "ss_cold", "least": 117.05, "unit": "ps",
                  "date": "2026-12-26", "commit": "a1e3f61"}
    (tmp_path / "README.md").write_text(README_T3.replace("| 155.93 | ps", "| unmet | ps"))
    with pytest.raises(ds.Missing, match="garbled"):
        ds.readme_jitter(tmp_path / "README.md")
    (tmp_path / "README.md").write_text(README_T3.replace("From the CI run of", "From"))
    with pytest.raises(ds.Missing, match="CI run"):
        ds.readme_jitter(tmp_path / "README.md")


def test_the_project_readme_gives_the_jitter_point():
    t3 = ds.readme_jitter(ROOT / "README.md")
    assert t3["unit"] == "ps" and t3["least"] <= t3["worst"]


def test_design_stamp(tmp_path):
    (tmp_path / "design.txt").write_text("2026-12-26\n7049640 2026-12-26\n")
    assert ds.design_stamp(tmp_path) == "ip/ of commit 7049640 2026-12-26"
    (tmp_path / "design.txt").write_text("2026-12-26\n7049640 2026-12-26\n M ip/v2i.sp\n")
    assert ds.design_stamp(tmp_path).endswith("not committed (ip/v2i.sp)")
    (tmp_path / "design.txt").write_text("yesterday\n")
    with pytest.raises(ds.Missing):
        ds.design_stamp(tmp_path)


def test_blocks_replaced_between_markers_only(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text("head\n<!-- generated figure: supply -->\nold\n<!-- end generated figure: supply -->\ntail\n")
    ds.write_blocks(doc, {"supply": "![supply](supply.png)\n\nnew caption"})
    assert doc.read_text() == ("head\n<!-- generated figure: supply -->\n![supply](supply.png)\n\n"
                               "new caption\n<!-- end generated figure: supply -->\ntail\n")
    with pytest.raises(ds.Missing, match="no single block"):
        ds.write_blocks(doc, {"wake": "x"})


def test_corner_vdd_from_the_limits():
    assert ds.corner_vdd() == {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
