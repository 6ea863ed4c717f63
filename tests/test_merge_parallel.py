"""tools/merge_parallel.py: parallel fingers become one instance, sums kept."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import merge_parallel  # noqa: E402

CASE = ROOT / "tests/cases/merge/fingers.spice"


def devices(lines):
    return [l.split() for l in lines if l[:1] in "xX"]


def test_three_fingers_one_instance():
    out = merge_parallel.merge(CASE.read_text().splitlines())
    mos = [t for t in devices(out) if "fet_01v8" in " ".join(t)]
    assert len(mos) == 2
    tail = next(t for t in mos if t[2] == "vbn")
    par = dict(p.split("=") for p in tail[6:])
    assert par["m"] == "3" and par["mult"] == "3"
    # drain and source in one order for all three; each sum kept
    d, s = tail[1], tail[3]
    assert {d, s} == {"tail", "VSS"}
    ad, as_ = 3 * float(par["ad"]), 3 * float(par["as"])
    pd, ps = 3 * float(par["pd"]), 3 * float(par["ps"])
    on_tail = (ad, pd) if d == "tail" else (as_, ps)
    on_vss = (as_, ps) if d == "tail" else (ad, pd)
    assert abs(on_tail[0] - 1.5) < 1e-6 and abs(on_tail[1] - 8.5) < 1e-6
    assert abs(on_vss[0] - 1.0) < 1e-6 and abs(on_vss[1] - 6.0) < 1e-6


def test_other_lines_unchanged():
    src = CASE.read_text().splitlines()
    out = merge_parallel.merge(src)
    for line in src:
        if line.startswith(("X4", "Cw0", ".subckt", ".ends", "*")):
            assert line in out
    lone = next(t for t in devices(out) if t[0] == "X3")
    assert not any(p.startswith("m=") for p in lone)


def test_unknown_parameter_refused(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt c a b\nX0 a b a b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 nf=2\n.ends c\n")
    run = subprocess.run([sys.executable, str(ROOT / "tools/merge_parallel.py"), str(bad),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0 and "nf" in run.stderr
