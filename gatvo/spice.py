"""Running ngspice from the project's command benches.

A command bench (the model bench) writes its own decks in the run's folder,
includes signoff's $SIGNOFF_HEADER (models, corner, temperature, vdd) and
$SIGNOFF_NETLIST (the cells, the drawn ones extracted), and runs them here,
one ngspice process at a time, on one thread, with the start-up options
that signoff gives its own runs. Any ngspice error, a missing output file
or a non-zero exit raises SpiceError, so the bench exits non-zero.
"""
import os
import re
import subprocess
from pathlib import Path

# The start-up file of signoff's own runs (num_threads=1, hsa behaviour of
# the kit's models); written into the run's folder.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

_ERROR = re.compile(r"^\s*(error|Error|ERROR)\b|fatal|singular matrix|Timestep too small|doAnalyses", re.M)


class SpiceError(RuntimeError):
    """An ngspice run that failed or wrote no result."""


def top_of(gatvo_sp):
    """The instance lines of the macro's top (ip/gatvo.sp), at the deck's top
    level: internal nets become top-level nets (vbp, vbn, o1p, ...)."""
    body, inside = [], False
    for line in Path(gatvo_sp).read_text().splitlines():
        s = line.strip()
        if s.lower().startswith(".subckt gatvo "):
            inside = True
            continue
        if s.lower().startswith(".ends"):
            inside = False
            continue
        if inside and s and not s.startswith("*"):
            body.append(" ".join("0" if t == "VSS" else t for t in s.split()))
    if not body:
        raise SpiceError(f"{gatvo_sp}: no .subckt gatvo body")
    return "\n".join(body)


class Runner:
    """Runs decks in one folder with signoff's header and netlist."""

    def __init__(self, folder, header, netlist):
        self.dir = Path(folder)
        self.dir.mkdir(parents=True, exist_ok=True)
        (self.dir / ".spiceinit").write_text(SPICEINIT)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for f in (self.header, self.netlist):
            if not f.is_file():
                raise SpiceError(f"{f}: no such file")
        self.count = 0  # analyses run (tran or dc), the bench's budget

    def run(self, name, title, body, control, outputs, analyses):
        deck = self.dir / f"{name}.sp"
        deck.write_text(
            f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}\n"
            f".control\nset wr_singlescale\n{control}\n.endc\n.end\n")
        for o in outputs:
            (self.dir / o).unlink(missing_ok=True)
        env = dict(os.environ, SPICE_USERINIT_DIR=str(self.dir))
        log = self.dir / f"{name}.log"
        with open(log, "w") as fh:
            r = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir, env=env,
                               stdout=fh, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if r.returncode != 0:
            raise SpiceError(f"{deck}: ngspice exited {r.returncode} (see {log})")
        m = _ERROR.search(text)
        if m:
            raise SpiceError(f"{deck}: ngspice reported {m.group(0)!r} (see {log})")
        for o in outputs:
            if not (self.dir / o).is_file():
                raise SpiceError(f"{deck}: wrote no {o} (see {log})")
        self.count += analyses
        return text
