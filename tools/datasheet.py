"""The datasheet's plots (doc/datasheet.md) from the runs of `make datasheet`.

Usage:
    python3 tools/datasheet.py [--runs DIR] [--out DIR] [--doc FILE] [--only NAMES]

    --runs  the runs' folder (default build/datasheet)
    --out   where the PNGs go (default doc)
    --doc   the datasheet whose figure blocks are rewritten (default
            doc/datasheet.md); --doc none writes no block
    --only  some of the plots, with commas: tuning, supply, jitter, wake

RUNS holds what `make datasheet` writes, and the model's sweep:
    supply.C/, supply.C.out   `signoff sim signoff/gatvo.toml supply --corner C
                              --out RUNS/supply.C` at tt, ss_cold and ff_hot;
                              the .out's first line is the command
    bias.tt/, bias.tt.out     wake and loop on the schematic at tt: the design's
                              own Cbp and Cbn
    review/NAME/, NAME.log, NAME.cmd
                              a review copy with tests/cases/review/NAME.patch
                              (the Makefile's review-copy); NAME.cmd its command
    design.txt                the runs' date, the last commit of ip/ and any
                              change to ip/ not committed
    model_tune.C.csv          band,vctrl_v,f_mhz            (the model's sweep)
    model_points.C.csv        band,vctrl_v,vdd_v,f_model_mhz,f_transistor_mhz
    model_ripple.csv          amp_mv,freq_mhz,pj_ps
    model_sweep.cmd           the model sweep's command ('$ COMMAND'), if it
                              leaves one; else the captions say it is not recorded
Lines starting with '#' before a CSV's header are comments.
The transistors' period jitter at 100 mV, 25 MHz is read from README.md's
results table (row T3) and the CI run that it names.

From each run it reads the figures that the deck printed ("name = number"
lines of its ngspice log, as tools/crossings_table.py does); it judges no
row and draws each limit only as a line. Each PNG's metadata names this
script and its inputs. In DOC the text between
    <!-- generated figure: NAME -->  and  <!-- end generated figure: NAME -->
is replaced by the image and its caption: what the curves are, whether they
come from the model, the schematic or the extracted ring, and each run
(command, corner, date). A plot whose input is missing or garbled is not
made; its block then says so, the other plots are still made, and the
script exits 1 naming what was missing. It needs matplotlib (the project's
optional group 'datasheet'; Pillow, which matplotlib requires, shrinks each
PNG to a 128-colour palette).
"""
import argparse
import csv
import datetime
import io
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
PLOTS = ["tuning", "supply", "jitter", "wake"]
PNG = {"tuning": "tuning.png", "supply": "supply.png", "jitter": "jitter_ripple.png", "wake": "wake.png"}
DPI = 100

# benches/supply.sp: VDD = 1.62 + 0.09 k V at its points k = 0..4
SUPPLY_VDD = [round(1.62 + 0.09 * k, 2) for k in range(5)]
# benches/wake.sp: its three points, in the order of settle_ns_pointK (each point's first wake)
WAKE_POINTS = ["V_CTRL 0.7 V", "the 400 MHz setting", "V_CTRL 1.2 V"]
# the design's own values (ip/v2i.sp XCBP, ip/replica_bias.sp XCBN)
DESIGN_CBP_PF = 2.0
DESIGN_CBN_PF = 2.0
# review copies (tests/cases/review/NAME.patch) and the value each one sets
CBP_COPIES = [("dr10_cbp_1pf", 1.0), ("dr10_cbp_4pf", 4.0), ("dr10_cbp_10pf", 10.0)]
CBN_COPIES = [("dr10_cbn_0p5pf", 0.5), ("dr10_cbn_1pf", 1.0), ("dr10_cbn_4pf", 4.0)]
# the transistor jitter point of row T3
RIPPLE_MV, RIPPLE_MHZ = 100.0, 25.0
# the netlist of the model bench's transistor points: a command bench gets
# signoff's $SIGNOFF_NETLIST, the drawn ring extracted (kit notes, signoff)
MODEL_POINTS_NETLIST = "the extracted ring, the other blocks schematic"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
TUNE_COLUMNS = ["band", "vctrl_v", "f_mhz"]
POINT_COLUMNS = ["band", "vctrl_v", "vdd_v", "f_model_mhz", "f_transistor_mhz"]
RIPPLE_COLUMNS = ["amp_mv", "freq_mhz", "pj_ps"]


class Missing(Exception):
    """An input that is missing or garbled: the plot is not made."""


def rel(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def day(path):
    """The date on which a file was written."""
    return datetime.date.fromtimestamp(Path(path).stat().st_mtime).isoformat()


# ---- inputs ----

def read_figures(log):
    """Every "name = number" line of an ngspice log: name -> values."""
    log = Path(log)
    if not log.is_file():
        raise Missing(f"{rel(log)}: missing")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        m = FIGURE.match(line)
        if m:
            figures.setdefault(m.group(1), []).append(float(m.group(2)))
    if not figures:
        raise Missing(f"{rel(log)}: no 'name = number' line")
    return figures


class Run:
    """One bench of one signoff sim: its figures, command, corner and date."""

    def __init__(self, log, command, corner, netlist):
        self.copy = None  # the review copy's name, for a copy's run
        self.log = Path(log)
        self.figures = read_figures(self.log)
        self.command, self.corner, self.netlist = command, corner, netlist
        self.date = day(self.log)

    def has(self, name):
        return name in self.figures

    def value(self, name):
        """A figure printed once (or always with one value), finite."""
        values = self.figures.get(name)
        if not values:
            raise Missing(f"{rel(self.log)}: no '{name} = number' line")
        if len(set(values)) > 1:
            raise Missing(f"{rel(self.log)}: '{name}' printed with {len(values)} values")
        if not math.isfinite(values[0]):
            raise Missing(f"{rel(self.log)}: {name} = {values[0]}")
        return values[0]

    def cite(self):
        return f"`{self.command}` ({self.corner}, {self.date})"


def command_line(path):
    """The first line of a run's .out or .cmd file: the command, after '$ '."""
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{rel(path)}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("$ "):
        raise Missing(f"{rel(path)}: its first line is not '$ COMMAND'")
    return lines[0][2:].strip()


def bench_run(runs, name, bench, corner):
    """A run that `make datasheet` made in RUNS/NAME, its output in NAME.out."""
    command = command_line(runs / f"{name}.out")
    folder = runs / name
    if "--schematic" in command.split():
        netlist = "schematic"
    elif (folder / "cells" / "ring" / "flat.spice").is_file():
        netlist = "extracted ring, the other blocks schematic"
    else:
        raise Missing(f"{rel(folder)}: run without --schematic, but no extracted ring in it")
    return Run(folder / "spec" / bench / corner / "run.log", command, corner, netlist)


def copy_run(runs, name, bench, corner="tt"):
    """A bench of a review copy: RUNS/review/NAME, its command in NAME.cmd."""
    command = command_line(runs / "review" / f"{name}.cmd")
    logs = sorted((runs / "review" / name / "build" / "signoff").glob(f"*/spec/{bench}/{corner}/run.log"))
    if len(logs) != 1:
        raise Missing(f"{rel(runs / 'review' / name)}: {len(logs)} logs of {bench} at {corner}, not one")
    run = Run(logs[0], command, corner, "schematic (a review copy holds no built layout)")
    run.copy = name
    return run


def design_stamp(runs):
    """'ip/ of commit X (date)' and any uncommitted change, from design.txt."""
    path = runs / "design.txt"
    if not path.is_file():
        raise Missing(f"{rel(path)}: missing")
    lines = [l for l in path.read_text().splitlines() if l.strip()]
    if len(lines) < 2 or not re.match(r"^\d{4}-\d\d-\d\d$", lines[0]):
        raise Missing(f"{rel(path)}: not a date and a commit")
    text = f"ip/ of commit {lines[1]}"
    if len(lines) > 2:
        text += f", with changes to ip/ not committed ({', '.join(l.split()[-1] for l in lines[2:])})"
    return text


def read_csv(path, columns):
    """A CSV with exactly these columns, every field a finite number; lines
    starting with '#' before its header are comments."""
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{rel(path)}: missing")
    with path.open(newline="") as f:
        lines = f.read().splitlines()
        skip = 0
        while skip < len(lines) and lines[skip].startswith("#"):  # leading comments
            skip += 1
        reader = csv.reader(lines[skip:])
        header = next(reader, None)
        if header is None or [h.strip() for h in header] != columns:
            raise Missing(f"{rel(path)}: header {header}, not {','.join(columns)}")
        rows = []
        for n, fields in enumerate(reader, start=skip + 2):
            if not fields or all(not x.strip() for x in fields):
                continue
            if len(fields) != len(columns):
                raise Missing(f"{rel(path)}: line {n} has {len(fields)} fields, not {len(columns)}")
            try:
                values = [float(x) for x in fields]
            except ValueError:
                raise Missing(f"{rel(path)}: line {n} is not numbers: {','.join(fields)}") from None
            if not all(math.isfinite(v) for v in values):
                raise Missing(f"{rel(path)}: line {n} holds a value that is not finite")
            row = dict(zip(columns, values))
            if "band" in row:
                if row["band"] != int(row["band"]) or not 0 <= row["band"] <= 7:
                    raise Missing(f"{rel(path)}: line {n}: band {fields[0]} is not 0..7")
                row["band"] = int(row["band"])
            rows.append(row)
    if not rows:
        raise Missing(f"{rel(path)}: no data line")
    return rows


def model_sweep(runs):
    """The model's sweep as a caption names it: its command from
    RUNS/model_sweep.cmd ('$ COMMAND'), or that it was not recorded."""
    path = runs / "model_sweep.cmd"
    if path.is_file():
        return f"the model's sweep, `{command_line(path)}`"
    return f"the model's sweep (its command not recorded: no {rel(path)})"


def corner_vdd(limits=ROOT / "signoff" / "gatvo.limits.toml"):
    """Each corner's own VDD, from the locked limits' copy."""
    with open(limits, "rb") as f:
        corners = {c["name"]: float(c["vdd"]) for c in tomllib.load(f).get("corner", [])}
    if any(c not in corners for c in CORNERS):
        raise Missing(f"{rel(limits)}: corners {sorted(corners)}, not {CORNERS}")
    return corners


def readme_jitter(readme):
    """Row T3 of README.md's results table: worst and least period jitter
    (ps), the worst one's corner, and the CI run that the table is from."""
    readme = Path(readme)
    if not readme.is_file():
        raise Missing(f"{rel(readme)}: missing")
    text = readme.read_text()
    run = re.search(r"From the CI run of (\d{4}-\d\d-\d\d):.*?commit (\w+)", text, re.S)
    if not run:
        raise Missing(f"{rel(readme)}: no 'From the CI run of DATE: ... commit X'")
    header = None
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells[:1] == ["Row"]:
            header = cells
        elif header and cells[0].startswith("T3: period-jitter sigma"):
            row = dict(zip(header, cells))
            try:
                return {"worst": float(row["Worst"]), "where": row["Where"],
                        "least": float(row["Least"]), "unit": row["Unit"],
                        "date": run.group(1), "commit": run.group(2)}
            except (KeyError, ValueError):
                raise Missing(f"{rel(readme)}: row T3 is garbled: {line.strip()}") from None
    raise Missing(f"{rel(readme)}: no results row 'T3: period-jitter sigma'")


# ---- plots ----

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def plain_log_ticks(ax):
    """Tick labels as plain numbers on a log x axis."""
    from matplotlib.ticker import FuncFormatter, NullFormatter
    ax.xaxis.set_major_formatter(FuncFormatter(lambda x, _: f"{x:g}"))
    ax.xaxis.set_minor_formatter(NullFormatter())


def save(fig, path, sources):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=DPI)
    import matplotlib.pyplot as plt
    plt.close(fig)
    # a palette of 128 colours keeps a plot to a few tens of kB
    from PIL import Image, PngImagePlugin
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "tools/datasheet.py (make datasheet-plots)")
    info.add_text("Description", "Generated by tools/datasheet.py from " + "; ".join(sources))
    image = Image.open(buf).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True, pnginfo=info)


def plot_tuning(runs, out):
    vdd = corner_vdd()
    data = {}
    for c in CORNERS:
        data[c] = (read_csv(runs / f"model_tune.{c}.csv", TUNE_COLUMNS),
                   read_csv(runs / f"model_points.{c}.csv", POINT_COLUMNS))
    plt = pyplot()
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.6), sharey=True)
    colours = plt.get_cmap("viridis")
    notes, sources = [], []
    for ax, c in zip(axes, CORNERS):
        tune, points = data[c]
        for b in sorted({r["band"] for r in tune}):
            line = sorted((r["vctrl_v"], r["f_mhz"]) for r in tune if r["band"] == b)
            ax.plot([x for x, _ in line], [y for _, y in line], color=colours(b / 7), lw=1.2, label=f"band {b}")
        for p in points:
            colour = colours(p["band"] / 7)
            ax.plot(p["vctrl_v"], p["f_transistor_mhz"], "o", mfc="none", mec=colour, ms=6)
            ax.plot(p["vctrl_v"], p["f_model_mhz"], "x", color=colour, ms=5)
            ax.annotate(f"{p['vdd_v']:g} V", (p["vctrl_v"], p["f_transistor_mhz"]),
                        textcoords="offset points", xytext=(5, -3), fontsize=6)
        ax.hlines([380, 420], 0.7, 1.2, colors="k", linestyles="dashed", lw=0.8)
        ax.set_title(f"{c} ({vdd[c]:g} V)")
        ax.set_xlabel("V_CTRL (V)")
        notes.append(f"{c}: {len(points)} points, "
                     f"{sum(1 for p in points if abs(p['vdd_v'] - vdd[c]) < 1e-3)} of them at {vdd[c]:g} V")
        for kind in ("tune", "points"):
            path = runs / f"model_{kind}.{c}.csv"
            sources.append(f"{rel(path)} ({day(path)})")
    axes[0].set_ylabel("frequency (MHz)")
    axes[0].plot([], [], "o", mfc="none", mec="k", label="transistors")
    axes[0].plot([], [], "x", color="k", label="model, same point")
    axes[0].legend(fontsize=6, ncol=2)
    save(fig, out / PNG["tuning"], sources)
    bands = sorted({r["band"] for c in CORNERS for r in data[c][0]})
    caption = (
        f"Tuning curves of bands {', '.join(map(str, bands))} at tt, ss_cold and ff_hot, each at its corner's own "
        "supply: lines from the real-number model (model/gatvo_vco.sv). Circles: the transistor "
        "points that the model bench compares it with, crosses the model at the same band, V_CTRL "
        "and VDD; each is labelled with its VDD, which may differ from the curves' (" + "; ".join(notes)
        + "). Dashed: "
        "380 and 420 MHz over V_CTRL 0.7 to 1.2 V (row T1). Source: the model; the circles, "
        f"the model bench's transistor runs ({MODEL_POINTS_NETLIST}). Runs: {model_sweep(runs)}: "
        + ", ".join(sources) + ".")
    return caption


def plot_supply(runs, out):
    design = design_stamp(runs)
    series = []
    for c in CORNERS:
        run = bench_run(runs, f"supply.{c}", "supply", c)
        f = [run.value(f"f_mhz_vdd{k}") for k in range(len(SUPPLY_VDD))]
        series.append((c, run, f, run.value("band"), run.value("vctrl_v"), run.value("sv_pct")))
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c, run, f, band, vc, sv in series:
        ax.plot(SUPPLY_VDD, f, "o-", ms=4, label=f"{c}: band {band:g}, V_CTRL {vc:.3f} V, Sv {sv:.2f}%")
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("frequency (MHz)")
    ax.legend(fontsize=7)
    save(fig, out / PNG["supply"], [f"{rel(r.log)} ({r.date})" for _, r, *_ in series])
    netlists = {r.netlist for _, r, *_ in series}
    return (
        "Frequency against VDD at the 400 MHz setting of each corner: band and V_CTRL trimmed at "
        "the corner's own VDD, then held while VDD takes five points from 1.62 to 1.98 V (the "
        "supply bench); Sv = (fmax - fmin)/fc, row T2. Source: "
        + " and ".join(sorted(netlists)) + ". Runs: "
        + "; ".join(r.cite() for _, r, *_ in series) + f"; design: {design}.")


def plot_jitter(runs, out, readme):
    rows = read_csv(runs / "model_ripple.csv", RIPPLE_COLUMNS)
    t3 = readme_jitter(readme)
    by_amp = sorted((r["amp_mv"], r["pj_ps"]) for r in rows if abs(r["freq_mhz"] - RIPPLE_MHZ) < 1e-6)
    by_freq = sorted((r["freq_mhz"], r["pj_ps"]) for r in rows if abs(r["amp_mv"] - RIPPLE_MV) < 1e-6)
    for what, pts in (("ripple amplitude at 25 MHz", by_amp), ("ripple frequency at 100 mV", by_freq)):
        if len(pts) < 2:
            raise Missing(f"{rel(runs / 'model_ripple.csv')}: {len(pts)} rows against {what}, not 2 or more")
    shown = sum(1 for r in rows if abs(r["freq_mhz"] - RIPPLE_MHZ) < 1e-6 or abs(r["amp_mv"] - RIPPLE_MV) < 1e-6)
    plt = pyplot()
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.6))
    for ax, pts, xl in ((a1, by_amp, "ripple amplitude, peak (mV), at 25 MHz"),
                        (a2, by_freq, "ripple frequency (MHz), at 100 mV peak")):
        ax.plot([x for x, _ in pts], [y for _, y in pts], "o-", ms=3, label="model")
        x = RIPPLE_MV if ax is a1 else RIPPLE_MHZ
        ax.plot(x, t3["worst"], "rv", ms=7, label=f"transistors, worst ({t3['where']})")
        ax.plot(x, t3["least"], "r^", ms=7, label="transistors, least of the three corners")
        ax.axhline(25, color="k", ls="--", lw=0.8)
        ax.set_xlabel(xl)
        ax.set_ylabel("period-jitter sigma (ps)")
    a2.set_xscale("log")
    plain_log_ticks(a2)
    a1.legend(fontsize=7)
    path = runs / "model_ripple.csv"
    save(fig, out / PNG["jitter"], [f"{rel(path)} ({day(path)})", f"README, results, row T3 (CI run of {t3['date']})"])
    return (
        "Period-jitter sigma against the supply ripple's peak amplitude (at 25 MHz) and against its "
        f"frequency (at 100 mV), from the real-number model ({shown} of the {len(rows)} rows of its file "
        "lie on these two lines). Triangles: the transistors' jitter bench at 100 mV, 25 MHz over the "
        f"three corners, worst {t3['worst']:g} {t3['unit']} at {t3['where']} and least {t3['least']:g} "
        f"{t3['unit']}, with the ring's extracted layout and the other blocks schematic, from the CI run "
        f"of {t3['date']} (`.ci/run` on commit {t3['commit']}; README, results). Dashed: 25 ps, row T3. "
        f"Source: the model; the triangles, the extracted ring. Runs: {model_sweep(runs)}: "
        f"{rel(path)} ({day(path)}; the file does not name its corner).")


def wake_figures(run):
    """t_settle_ns (None when the bench printed settle_ok = 0) and its three points' first wakes."""
    points = [run.value(f"settle_ns_point{k}") for k in range(len(WAKE_POINTS))]
    if run.has("t_settle_ns"):
        return run.value("t_settle_ns"), points
    if run.has("settle_ok") and run.value("settle_ok") == 0:
        return None, points
    raise Missing(f"{rel(run.log)}: neither t_settle_ns nor settle_ok = 0")


def plot_wake(runs, out):
    design = design_stamp(runs)
    own_wake = bench_run(runs, "bias.tt", "wake", "tt")
    own_loop = bench_run(runs, "bias.tt", "loop", "tt")
    cbp = [(DESIGN_CBP_PF, own_wake, "design")]
    cbp += [(v, copy_run(runs, name, "wake"), name) for name, v in CBP_COPIES]
    cbn = [(DESIGN_CBN_PF, own_wake, own_loop, "design")]
    cbn += [(v, copy_run(runs, name, "wake"), copy_run(runs, name, "loop"), name) for name, v in CBN_COPIES]
    left = sorted(((v, *wake_figures(w), w, name) for v, w, name in cbp), key=lambda r: r[0])
    right = sorted(((l.value("ugf_mhz"), v, *wake_figures(w), l.value("pm_deg"), w, l, name)
                    for v, w, l, name in cbn), key=lambda r: r[0])
    plt = pyplot()
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    marks = ["s", "D", "^"]
    for ax, xs, rows in ((a1, [r[0] for r in left], [(r[1], r[2]) for r in left]),
                         (a2, [r[0] for r in right], [(r[2], r[3]) for r in right])):
        for k, label in enumerate(WAKE_POINTS):
            ax.plot(xs, [p[k] for _, p in rows], marks[k], ms=4, mfc="none", label=label)
        worst = [(x, t) for x, (t, _) in zip(xs, rows) if t is not None]
        ax.plot([x for x, _ in worst], [t for _, t in worst], "k-", lw=1, label="t_settle (worst of 12 wakes)")
        for x, (t, p) in zip(xs, rows):
            if t is None:
                ax.annotate("settle_ok = 0", (x, max(p)), textcoords="offset points", xytext=(4, -10),
                            fontsize=6, color="r")
        ax.axhline(100, color="r", ls="--", lw=0.8)
    for r in right:
        a2.annotate(f"Cbn {r[1]:g} pF, PM {r[4]:.0f} deg", (r[0], r[2] if r[2] is not None else max(r[3])),
                    textcoords="offset points", xytext=(4, 4), fontsize=6)
    a1.set_xlabel("Cbp (pF), Cbn 2 pF")
    a1.set_ylabel("wake: enable to a settled period (ns)")
    a2.set_xlabel("replica loop's least crossover frequency (MHz), Cbp 2 pF")
    a1.legend(fontsize=6)
    runs_used = [own_wake, own_loop] + [r[3] for r in left if r[4] != "design"]
    runs_used += [x for r in right if r[7] != "design" for x in (r[5], r[6])]
    save(fig, out / PNG["wake"], [f"{rel(r.log)} ({r.date})" for r in runs_used])

    def fig_text(t):
        return "no t_settle (settle_ok = 0)" if t is None else f"{t:.1f} ns"
    cbp_text = ", ".join(f"{v:g} pF {fig_text(t)}" for v, t, _, _, _ in left)
    cbn_text = ", ".join(f"{v:g} pF (crossover {u:.1f} MHz, PM {pm:.1f} deg) {fig_text(t)}"
                         for u, v, t, _, pm, _, _, _ in sorted(right, key=lambda r: r[1]))
    groups = {}
    for r in runs_used:
        if r.copy:
            names = groups.setdefault((r.command, r.date), [])
            if r.copy not in names:
                names.append(r.copy)
    copies = [f"`{cmd}` ({date}) on {', '.join(names)}" for (cmd, date), names in groups.items()]
    return (
        "Wake time at tt (from en rising to the end of the last period more than 1% from the settled "
        "one; marks: the wake bench's three points, each at its first wake, from the operating point "
        "asleep (a long sleep); line: t_settle, the worst of its 21 wakes, the three points each "
        "after a long sleep, after 5, 20 and 60 ns of sleep and after en low pulses of 0.5, 1 and "
        "1.5 ns) against Cbp, the decoupling of "
        "vbp to VDD, and against the replica loop's bandwidth, set by Cbn: the loop bench's least "
        "crossover frequency over V_CTRL 0.4 to 1.2 V on the same copy. "
        f"Cbp: {cbp_text}. Cbn: {cbn_text}. Dashed: 100 ns, row T4. "
        "Source: the schematic (every block, the ring too), since a review copy holds no built layout; "
        "the design's own point is run on the schematic as well, so that all points compare (the "
        "extracted ring's wake at every corner is row T4 of the results). Runs: the design's own, "
        + own_wake.cite() + "; the copies, each the design with the patch of its name from "
        "tests/cases/review/ (a deliberate trial copy, never part of the product), made by the "
        "Makefile's review-copy: " + "; ".join(copies) + f"; design: {design}.")


def write_blocks(doc, blocks):
    """Replace each named block of DOC; a missing marker fails."""
    doc = Path(doc)
    text = doc.read_text()
    for name, body in blocks.items():
        start, end = f"<!-- generated figure: {name} -->", f"<!-- end generated figure: {name} -->"
        pattern = re.compile(re.escape(start) + r".*?" + re.escape(end), re.S)
        if len(pattern.findall(text)) != 1:
            raise Missing(f"{rel(doc)}: no single block '{start}' ... '{end}'")
        text = pattern.sub(lambda _: f"{start}\n{body}\n{end}", text)
    doc.write_text(text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--runs", default="build/datasheet", type=Path)
    ap.add_argument("--out", default="doc", type=Path)
    ap.add_argument("--doc", default="doc/datasheet.md")
    ap.add_argument("--readme", default="README.md", type=Path)
    ap.add_argument("--only", default=",".join(PLOTS))
    args = ap.parse_args(argv)
    only = [p.strip() for p in args.only.split(",") if p.strip()]
    unknown = [p for p in only if p not in PLOTS]
    if unknown:
        ap.error(f"unknown plots {unknown}; known: {PLOTS}")
    makers = {"tuning": lambda: plot_tuning(args.runs, args.out),
              "supply": lambda: plot_supply(args.runs, args.out),
              "jitter": lambda: plot_jitter(args.runs, args.out, args.readme),
              "wake": lambda: plot_wake(args.runs, args.out)}
    blocks, failed = {}, []
    for name in only:
        try:
            caption = makers[name]()
            blocks[name] = f"![{name}]({PNG[name]})\n\n{caption}"
            print(f"{name}: wrote {rel(args.out / PNG[name])}")
        except Missing as e:
            failed.append(f"{name}: {e}")
            blocks[name] = (f"Not made by the last `make datasheet-plots` "
                            f"({datetime.date.today().isoformat()}): {e}.")
    if args.doc != "none":
        try:
            write_blocks(args.doc, blocks)
        except Missing as e:
            failed.append(f"doc: {e}")
    for line in failed:
        print(f"not made: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
