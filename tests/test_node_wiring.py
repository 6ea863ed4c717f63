"""Known-answer and refusal tests of tools/node_wiring.py.

Each netlist is built here, in the form of Magic's flat extraction (wiring
capacitors Cw<n> between two nets), and written into pytest's tmp_path.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NODES = [f"o{k}{s}" for k in range(1, 5) for s in "pn"]


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "node_wiring.py"), str(path)],
                          capture_output=True, text=True)


def test_sums_each_node_both_ways(tmp_path):
    lines = ["* ring, extracted by Magic", ".subckt ring VDD VSS " + " ".join(NODES)]
    for i, n in enumerate(NODES):  # 1 fF to VDD, 2 fF to its bank's s2, on either side of the element
        lines += [f"Cw{2 * i} {n} VDD 1e-15", f"Cw{2 * i + 1} xb{n[1]}{n[2]}_s2 {n} 2e-15"]
    lines += ["Cw99 o1p o1n 0.5e-15", "X0 o1p o4p x1_tail x1_tail sky130_fd_pr__nfet_01v8 w=6 l=0.15", ".ends"]
    path = tmp_path / "ring.spice"
    path.write_text("\n".join(lines) + "\n")
    out = run(path)
    assert out.returncode == 0, out.stderr
    rows = {w[0]: [float(x) for x in w[1:4]] for w in (line.split() for line in out.stdout.splitlines()[1:])}
    assert rows["o1p"] == [3.5, 2.0, 0.5]
    assert rows["o1n"] == [3.5, 2.0, 0.5]
    assert rows["o4n"] == [3.0, 2.0, 0.0]


def test_refuses_a_netlist_without_wiring(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(".subckt ring VDD VSS\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    out = run(path)
    assert out.returncode != 0
    assert "no wiring capacitor" in out.stderr


def test_refuses_a_node_without_wiring(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text("Cw0 o1p VDD 1e-15\n")
    out = run(path)
    assert out.returncode != 0
    assert "no wiring capacitor on o1n" in out.stderr
