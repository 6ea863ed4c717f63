"""Writes the generated tables of doc/crossings.md from the runs' logs.

Usage:
    python3 tools/crossings_table.py crossings RUNS DOC   (make crossings)
    python3 tools/crossings_table.py bias RUNS DOC        (make review-bias)

RUNS holds one folder a run, BENCH.CORNER, made by
`signoff sim CONFIG BENCH --corner CORNER --out RUNS/BENCH.CORNER`, that
command's output in RUNS/BENCH.CORNER.out, and RUNS/design.txt: the date of
the runs, the last commit of ip/ and any uncommitted change to ip/ (the
Makefile writes it before the runs). From each run it reads the figures
that the deck printed ("name = number" lines of its ngspice log) and the
verdict lines that signoff printed for the rows ("row NAME, ..."); it
judges no row itself. The text between the markers
    <!-- generated: KIND -->  and  <!-- end generated: KIND -->
in DOC is replaced; the rest of DOC is left as it is.

A missing run, log, stamp or marker fails (exit 1): the table is then not
written. A run that ngspice voided, or a block that does not work, is
written into the table as such.
"""
import math
import re
import sys
import tomllib
from pathlib import Path

# each block's bench at the crossings, in the order of the table
CROSS_BENCHES = [
    ("v2i", "headroom"),
    ("replica_bias", "loop"),
    ("ring", "osc"),
    ("cml2cmos", "cml_block"),
    ("enable", "pd"),
]
CROSS_CONFIG = "benches/crossings.toml"
BIAS_BENCHES = ["tails", "ripple", "headroom"]
BIAS_CORNERS = ["tt", "ss_cold", "ff_hot"]
BIAS_CONFIG = "signoff/gatvo.toml"
SCHEMATIC = {"headroom", "tails", "ripple"}  # benches run with --schematic
VCTRL = [round(0.4 + 0.1 * k, 1) for k in range(9)]  # the headroom bench's points

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
LOOP_POINT = re.compile(
    r"^lp\d+ vctrl (\S+) dc_gain_db (\S+) phase_dc_deg (\S+) crossings (\S+) pm (\S+) reg_err_mv (\S+)\s*$"
)
ROW = re.compile(r"^row (\w+), (.*)$")


class Missing(Exception):
    pass


def g(x, digits=4):
    """A figure to `digits` significant digits."""
    if x is None or math.isnan(x):
        return "nan"
    return f"{x:.{digits}g}"


class Run:
    """One bench at one corner: its figures, loop points, row verdicts."""

    def __init__(self, runs, bench, corner):
        self.bench, self.corner = bench, corner
        out = runs / f"{bench}.{corner}.out"
        log = runs / f"{bench}.{corner}" / "spec" / bench / corner / "run.log"
        for path in (out, log):
            if not path.is_file():
                raise Missing(f"{path}: missing (run `make` first)")
        self.summary = out.read_text().splitlines()
        self.figures, self.loop = {}, []
        for line in log.read_text(errors="replace").splitlines():
            m = FIGURE.match(line)
            if m:
                self.figures[m.group(1)] = float(m.group(2))
            m = LOOP_POINT.match(line)
            if m:
                self.loop.append([float(v) for v in m.groups()])
        self.rows = [m.groups() for m in map(ROW.match, self.summary) if m]
        # signoff's first line names a voided run: an ngspice error, or no figure
        first = self.summary[0] if self.summary else ""
        self.voided = None
        if "ngspice: Error" in first or "no line 'name = number'" in first:
            self.voided = first.split(": ", 1)[-1]
        if not self.summary:
            raise Missing(f"{out}: empty, so signoff's verdict is unknown")

    def f(self, name):
        return self.figures.get(name)

    def rows_text(self):
        """signoff's verdict of each row, shortened: its status, and the
        figure against its limit, or the figure that was not printed."""
        parts = []
        for name, text in self.rows:
            status, _, detail = text.partition(": ")
            missing = re.search(r"no line '(\w+) = number' was printed", detail)
            if missing:
                detail = f"no {missing.group(1)} printed"
            else:
                detail = re.sub(rf" at {re.escape(self.corner)}$", "", detail)
            parts.append(f"{name} {status}: {detail}" if detail else f"{name} {status}")
        return "; ".join(parts) or "no row"


def band_ends(run):
    """The trim's band ends (MHz at V_CTRL 0.7 and 1.2 V) from its own
    measures, for the bands that it ran (benches/lib/trim.ctl, step 1)."""
    ends = []
    for b in range(8):
        f = [run.f(f"t{c}{b}") for c in "ghijk"]
        if None in f:
            continue
        tg, th, ti, tj, tk = f
        fa = 12 / (ti - th) / 1e6 if tg > 0 and th < ti < 90e-9 else 0
        fb = 12 / (tk - tj) / 1e6 if tk > tj else 0
        ends.append(f"band {b} {g(fa)} / {g(fb)}")
    return ", ".join(ends) or "no band ran"


def trim_steps(run):
    """The trim's V_CTRL steps inside its chosen band (step 3), as it
    measured them: a frequency, or a ring that never grew out of its
    operating point (its 0.2 V measure failed)."""
    steps = []
    for s in range(8):
        sg, sa, sb = (run.f(f"{c}{s}") for c in ("sg", "sa", "sb"))
        if sa is None and sb is None and sg is None:
            break
        if not sg:
            steps.append("the ring did not start")
        elif sa is not None and sb is not None and sb > sa:
            steps.append(f"{g(12 / (sb - sa) / 1e6)} MHz")
        else:
            steps.append("no 12-period window")
    return steps


def trim_failed(run):
    text = (
        "the trim found no 400 MHz setting (trim_ok = 0), so the bench printed "
        "no other figure; band ends at V_CTRL 0.7 / 1.2 V in MHz: " + band_ends(run)
    )
    steps = trim_steps(run)
    if steps:
        text += "; V_CTRL steps in the chosen band: " + ", then ".join(steps)
    return text


def trim_text(run):
    return f"band {g(run.f('band'))}, V_CTRL {g(run.f('vctrl_v'))} V ({g(run.f('f400_mhz'))} MHz)"


# ---- each block at a crossing: what its bench gave, and whether it works ----


def headroom_load(run, vdd):
    key = "1v62" if abs(vdd - 1.62) < 1e-6 else "1v98" if abs(vdd - 1.98) < 1e-6 else None
    return [run.f(f"load_ua_{key}_at{k}") for k in range(9)] if key else None


def series(run, name):
    return [run.f(f"{name}_at{k}") for k in range(9)]


def v2i_block(run, vdd):
    margin = series(run, "v2i_margin_mv")
    rise = series(run, "load_rise_pct")
    load = headroom_load(run, vdd)
    if None in margin or None in rise or load is None or None in load:
        return "the bench's figures are incomplete", "fails: figures missing"
    k = min(range(9), key=lambda i: margin[i])
    falls = [f"{VCTRL[i]} to {VCTRL[i + 1]} V" for i in range(8) if load[i + 1] <= load[i]]
    text = (
        f"V_CTRL device Vds - Vdsat at least {g(margin[k])} mV (at {VCTRL[k]} V); "
        f"load current {g(load[0])} to {g(load[8])} uA over V_CTRL 0.4 to 1.2 V at {vdd} V, "
        + ("rising at every step" if not falls else "not rising from " + ", ".join(falls))
        + f"; from 1.62 to 1.98 V it changes by {g(min(rise), 3)} to {g(max(rise), 3)}%"
    )
    bad = [f"V_CTRL device out of saturation at {VCTRL[i]} V" for i in range(9) if margin[i] <= 0]
    if falls:
        bad.append("load current not rising with V_CTRL")
    return text, "works" if not bad else "fails: " + "; ".join(bad)


def loop_block(run, vdd):
    pts = run.loop
    if len(pts) != 5:
        return f"{len(pts)} of the 5 loop points in the log", "fails: loop points missing"
    gains = [p[1] for p in pts]
    regs = [p[5] for p in pts]
    text = (
        f"dc loop gain {g(min(gains), 3)} to {g(max(gains), 3)} dB, "
        f"regulation error {g(min(regs), 3)} to {g(max(regs), 3)} mV over V_CTRL 0.4 to 1.2 V"
    )
    pm = run.f("pm_deg")
    if pm is None:
        bad = [
            f"at {g(p[0], 2)} V: dc phase {g(p[2], 3)} deg, {g(p[1], 3)} dB, {g(p[3], 1)} crossovers"
            for p in pts
            if abs(p[2]) > 10 or p[1] < 20 or p[3] != 1
        ]
        return text + "; no pm_deg (loop_ok = 0)", "fails: " + "; ".join(bad)
    return f"least phase margin {g(pm)} deg; " + text, "works"


def osc_block(run, vdd):
    if run.f("trim_ok") != 1:
        return trim_failed(run), "fails: no 400 MHz setting"
    text = (
        f"{trim_text(run)}: ring {g(run.f('fring_mhz'))}, clk {g(run.f('fclk_mhz'))}, "
        f"clk_div2 {g(run.f('fdiv_mhz'))} MHz; at band 0, 1.2 V: ring {g(run.f('ffast_ring_mhz'))}, "
        f"clk {g(run.f('ffast_clk_mhz'))}, clk_div2 {g(run.f('ffast_div_mhz'))} MHz"
    )
    if run.f("fdiv_mhz") is None:
        return text, "fails: clk or clk_div2 does not follow the ring (follow_ok = 0)"
    return text, "works"


def cml_block(run, vdd):
    parts, follows, stops = [], [], []
    for sfx, fin in (("", 400), ("_1200", 1200), ("_2000", 2000)):
        fc, fd, duty = (run.f(n + sfx) for n in ("f_clk_mhz", "f_div_mhz", "duty_pct"))
        if None in (fc, fd, duty):
            parts.append(f"{fin} MHz in: no figures")
            stops.append(fin)
        elif fc == 0:
            parts.append(f"{fin} MHz in: clk does not run")
            stops.append(fin)
        else:
            parts.append(f"{fin} MHz in: clk {g(fc)}, clk_div2 {g(fd)} MHz, duty {g(duty, 3)}%")
            ok = abs(fc / fin - 1) <= 0.002 and abs(2 * fd / fin - 1) <= 0.002
            (follows if ok else stops).append(fin)
    sleep = run.f("idd_sleep_na")
    if sleep is not None:
        parts.append(f"asleep {g(sleep, 3)} nA")
    if not stops:
        verdict = "works"
    else:
        verdict = "fails at " + " and ".join(f"{f} MHz" for f in stops)
        if follows:
            verdict += "; follows " + " and ".join(f"{f} MHz" for f in follows)
    return "; ".join(parts), verdict


def pd_block(run, vdd):
    if run.f("trim_ok") != 1:
        return trim_failed(run), "fails: no 400 MHz setting, so no sleep current"
    ipd = run.f("ipd_ua")
    if ipd is None:
        return trim_text(run), "fails: no ipd_ua"
    verdicts = [text for name, text in run.rows if name == "powerdown_current"]
    ok = bool(verdicts) and verdicts[0].startswith("met")
    return f"{trim_text(run)}; sleep current {g(ipd)} uA", "works" if ok else "fails: powerdown_current not met"


BLOCK = {"headroom": v2i_block, "loop": loop_block, "osc": osc_block, "cml_block": cml_block, "pd": pd_block}


def corners_of(config):
    """Corner definitions of a configuration and the files it includes."""
    corners, path = [], Path(config)
    while path:
        data = tomllib.loads(path.read_text())
        corners += data.get("corner", [])
        path = Path(data["include"]) if "include" in data else None
    return {c["name"]: c for c in corners}


def stamp(runs):
    path = runs / "design.txt"
    if not path.is_file():
        raise Missing(f"{path}: missing, so the design that was run is unknown")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise Missing(f"{path}: no date or commit")
    date, commit = lines[0], lines[1]
    dirty = ", with uncommitted changes to ip/" if lines[2:] else ""
    return date, f"ip/ as of commit {commit}{dirty}"


def command(config, benches):
    """The command of each run, with --schematic where the bench has it."""
    flag = [b for b in benches if b in SCHEMATIC]
    if len(flag) == len(benches):
        return f"`signoff sim {config} BENCH --schematic --corner C`"
    if flag:
        return f"`signoff sim {config} BENCH --corner C` (with --schematic for {', '.join(flag)})"
    return f"`signoff sim {config} BENCH --corner C`"


def crossings_table(runs):
    date, design = stamp(runs)
    corners = corners_of(CROSS_CONFIG)
    names = [n for n in corners if n not in corners_of(BIAS_CONFIG)]
    out = [
        f"Generated by tools/crossings_table.py from the runs of `make crossings` "
        f"in {runs}, {date}, on {design}; each run is "
        f"{command(CROSS_CONFIG, [b for _, b in CROSS_BENCHES])} with C a crossing. Edits here are overwritten.",
        "",
        "| Crossing | Process | VDD (V) | Temperature (C) | res, cap |",
        "|---|---|---|---|---|",
    ]
    for n in names:
        c = corners[n]
        out.append(f"| {n} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'typical')}, {c.get('cap', 'typical')} |")
    out += [
        "",
        "| Block (bench) | Crossing | What the bench gave | Rows, as signoff judged them there | Block |",
        "|---|---|---|---|---|",
    ]
    for block, bench in CROSS_BENCHES:
        for n in names:
            run = Run(runs, bench, n)
            if run.voided:
                text, verdict = f"the run was voided: {run.voided}", "fails: the run does not complete"
            else:
                text, verdict = BLOCK[bench](run, corners[n]["vdd"])
            out.append(f"| {block} ({bench}) | {n} | {text} | {run.rows_text()} | {verdict} |")
    return out


def bias_table(runs):
    date, design = stamp(runs)
    out = [
        f"Generated by tools/crossings_table.py from the runs of `make review-bias` "
        f"in {runs}, {date}, on {design}; each run is "
        f"{command(BIAS_CONFIG, BIAS_BENCHES)}. Edits here are overwritten.",
        "",
        "| Bench | Corner | What it gave |",
        "|---|---|---|",
    ]
    load_rows = []
    for bench in BIAS_BENCHES:
        for c in BIAS_CORNERS:
            run = Run(runs, bench, c)
            if run.voided:
                out.append(f"| {bench} | {c} | the run was voided: {run.voided} |")
                continue
            if bench in ("tails", "ripple") and run.f("trim_ok") != 1:
                out.append(f"| {bench} | {c} | {trim_failed(run)} |")
                continue
            f = run.f
            if bench == "tails":
                spans = [
                    ("ring tail node", "ring_tail", "mv", "mV"),
                    ("replica tail node", "rep_tail", "mv", "mV"),
                    ("ring tail current", "ring_tail", "ua", "uA"),
                    ("replica tail current", "rep_tail", "ua", "uA"),
                ]
                parts = [
                    f"{label} {g(f(f'{p}_mean_{u}'))} ({g(f(f'{p}_min_{u}'))} to {g(f(f'{p}_max_{u}'))}) {unit}"
                    for label, p, u, unit in spans
                ]
                text = f"{trim_text(run)}; mean (least to greatest) over four periods: " + ", ".join(parts)
            elif bench == "ripple":
                text = (
                    f"{trim_text(run)}; per volt of supply at 25 MHz (dc): vbn {g(1e3 * f('vbn_per_v_25mhz'))} "
                    f"({g(1e3 * f('vbn_per_v_dc'))}) mV, VDD - vbp {g(1e3 * f('swing_per_v_25mhz'))} "
                    f"({g(1e3 * f('swing_per_v_dc'))}) mV, replica low level - vbp "
                    f"{g(1e3 * f('reg_per_v_25mhz'))} ({g(1e3 * f('reg_per_v_dc'))}) mV, ring tail current "
                    f"{g(f('tail_ua_per_v_25mhz'))} ({g(f('tail_ua_per_v_dc'))}) uA of {g(f('tail_ua'))} uA: "
                    f"{g(f('tail_pct_per_100mv_25mhz'), 3)}% per 100 mV at 25 MHz"
                )
            else:
                lo, hi, rise = (series(run, n) for n in ("load_ua_1v62", "load_ua_1v98", "load_rise_pct"))
                if None in lo + hi + rise:
                    out.append(f"| {bench} | {c} | the load-current figures are incomplete |")
                    continue
                text = (
                    f"v2i load current {g(lo[0])} to {g(lo[8])} uA at 1.62 V and {g(hi[0])} to {g(hi[8])} uA "
                    f"at 1.98 V over V_CTRL 0.4 to 1.2 V; change from 1.62 to 1.98 V {g(min(rise), 3)} to "
                    f"{g(max(rise), 3)}% (each point below)"
                )
                load_rows.append((c, lo, hi, rise))
            out.append(f"| {bench} | {c} | {text} |")
    if load_rows:
        out += [
            "",
            "The v2i's load current (uA) at VDD 1.62 / 1.98 V and its change (headroom):",
            "",
            "| V_CTRL (V) | " + " | ".join(c for c, *_ in load_rows) + " |",
            "|---|" + "---|" * len(load_rows),
        ]
        for k, v in enumerate(VCTRL):
            cells = [f"{g(lo[k])} / {g(hi[k])} ({rise[k]:+.2f}%)" for _, lo, hi, rise in load_rows]
            out.append(f"| {v} | " + " | ".join(cells) + " |")
    return out


def replace(doc, kind, lines):
    text = doc.read_text()
    begin, end = f"<!-- generated: {kind} -->", f"<!-- end generated: {kind} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise Missing(f"{doc}: no single pair of markers {begin} ... {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    doc.write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)


def main(argv):
    if len(argv) != 4 or argv[1] not in ("crossings", "bias"):
        sys.exit(__doc__)
    kind, runs, doc = argv[1], Path(argv[2]), Path(argv[3])
    try:
        lines = crossings_table(runs) if kind == "crossings" else bias_table(runs)
        replace(doc, kind, lines)
    except (Missing, KeyError, TypeError) as e:
        sys.exit(f"crossings_table: {e}")
    print(f"{doc}: {kind} table written from {runs}")


if __name__ == "__main__":
    main(sys.argv)
