"""Tests of tools/crossings_table.py on small logs written here: figures
and verdict lines read right, a failed trim and a stopped converter are
written as such, and a missing run or marker fails."""
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "crossings_table", Path(__file__).parents[1] / "tools" / "crossings_table.py"
)
ct = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ct)


def write_run(runs, bench, corner, log, out):
    folder = runs / f"{bench}.{corner}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    (runs / f"{bench}.{corner}.out").write_text(out)


def test_failed_trim_gives_band_ends_and_no_setting(tmp_path):
    # band 7: 12 periods in 15 ns at 0.7 V (800 MHz), in 10 ns at 1.2 V (1200 MHz)
    log = "tg7 = 3e-09\nth7 = 3.0e-08\nti7 = 4.5e-08\ntj7 = 1.0e-07\ntk7 = 1.1e-07\ntrim_ok = 0\n"
    out = (
        "osc ss_hot: tg7=3e-09, trim_ok=0\n"
        "row function, not measured: 1 of 1 runs gave no value: at ss_hot, no line "
        "'fdiv_mhz = number' was printed (only: tg7); see x\n"
    )
    write_run(tmp_path, "osc", "ss_hot", log, out)
    run = ct.Run(tmp_path, "osc", "ss_hot")
    text, verdict = ct.osc_block(run, 1.62)
    assert "band 7 800 / 1200" in text
    assert verdict == "fails: no 400 MHz setting"
    assert run.rows_text() == "function not measured: no fdiv_mhz printed"


def test_met_row_and_loop_points(tmp_path):
    points = "".join(
        f"lp{k} vctrl {0.4 + 0.2 * k} dc_gain_db {21 + k} phase_dc_deg -0.05 crossings 1 "
        f"pm {80 + k} reg_err_mv {k - 1}\n"
        for k in range(5)
    )
    out = "loop ff_low: pm_deg=80\nrow loop_phase_margin, met on the schematic: 80 deg (at least 60) at ff_low\n"
    write_run(tmp_path, "loop", "ff_low", points + "pm_deg = 80\n", out)
    run = ct.Run(tmp_path, "loop", "ff_low")
    text, verdict = ct.loop_block(run, 1.62)
    assert verdict == "works"
    assert "dc loop gain 21 to 25 dB" in text and "regulation error -1 to 3 mV" in text
    assert run.rows_text() == "loop_phase_margin met on the schematic: 80 deg (at least 60)"


def test_converter_that_stops_at_one_frequency(tmp_path):
    log = (
        "f_clk_mhz = 400\nf_div_mhz = 200\nduty_pct = 49\n"
        "f_clk_mhz_1200 = 1200\nf_div_mhz_1200 = 600\nduty_pct_1200 = 48\n"
        "f_clk_mhz_2000 = 0\nf_div_mhz_2000 = 0\nduty_pct_2000 = 0\n"
    )
    write_run(tmp_path, "cml_block", "ss_hot", log, "cml_block ss_hot: f_clk_mhz=400\n")
    text, verdict = ct.cml_block(ct.Run(tmp_path, "cml_block", "ss_hot"), 1.62)
    assert "2000 MHz in: clk does not run" in text
    assert verdict == "fails at 2000 MHz; follows 400 MHz and 1200 MHz"


def test_v2i_current_that_falls_is_no_pass(tmp_path):
    currents = [40, 45, 50, 49, 60, 70, 80, 90, 100]
    log = "".join(
        f"v2i_margin_mv_at{k} = 100\nload_ua_1v62_at{k} = {i}\nload_ua_1v98_at{k} = {i * 1.05}\n"
        f"load_rise_pct_at{k} = 5\n"
        for k, i in enumerate(currents)
    )
    write_run(tmp_path, "headroom", "ss_hot", log, "headroom ss_hot: v2i_margin_mv_at0=100\n")
    text, verdict = ct.v2i_block(ct.Run(tmp_path, "headroom", "ss_hot"), 1.62)
    assert "not rising from 0.6 to 0.7 V" in text
    assert verdict.startswith("fails")


def test_missing_run_fails(tmp_path):
    with pytest.raises(ct.Missing):
        ct.Run(tmp_path, "pd", "ss_hot")


def test_markers_are_needed(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("# no markers\n")
    with pytest.raises(ct.Missing):
        ct.replace(doc, "crossings", ["x"])
    doc.write_text("a\n<!-- generated: crossings -->\nold\n<!-- end generated: crossings -->\nb\n")
    ct.replace(doc, "crossings", ["new"])
    assert doc.read_text() == "a\n<!-- generated: crossings -->\nnew\n<!-- end generated: crossings -->\nb\n"


def test_trim_step_where_the_ring_did_not_start(tmp_path):
    # step 0: 12 periods in 30 ns (400 MHz); step 1: its 0.2 V measure failed
    log = "sg0 = 2e-09\nsa0 = 7.5e-08\nsb0 = 1.05e-07\nsa1 = 7.5e-08\nsb1 = 8e-08\ntrim_ok = 0\n"
    write_run(tmp_path, "tails", "ss_cold", log, "tails ss_cold: sg1=none, trim_ok=0\n")
    text = ct.trim_failed(ct.Run(tmp_path, "tails", "ss_cold"))
    assert text.endswith("V_CTRL steps in the chosen band: 400 MHz, then the ring did not start")
