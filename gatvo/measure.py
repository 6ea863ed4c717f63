"""Edges, jitter, duty cycle and supply sensitivity of the Gatvo ring oscillator.

Input is the text file that an ngspice deck writes with ``wrdata``: one row a
time point, and for each saved vector a pair of columns ``time value``, so
``wrdata f v(outp) v(outn) v(clk)`` gives columns t, outp, t, outn, t, clk.
The deck leaves ``wr_singlescale`` and ``wr_vecnames`` unset; a file in any
other layout is refused.

Definitions (V. Ceperic and A. Baric, "Voltage Controlled Differential Ring
Oscillator Based on the SCFL Delay Cell", Section III; N. Gargouri et al.,
"A performance comparison of single ended and differential ring oscillator in
0.18 um CMOS process", Section IV):

    edges       t(n): rising zero crossings of d = v(outp) - v(outn)
    periods     P(n) = t(n+1) - t(n),  n = 1 .. M
    mean        T = mean(P)
    PJ          j(n) = t(n+1) - t(n) - T
    APJ         dj(n) = j(n+1) - j(n)
    sigma       sqrt(sum((x - mean(x))^2) / (M - 1)), of j and of dj
    duty        time above VDD/2 / time, over the whole periods between the
                first and the last rising edge of clk
    Sv          (fmax - fmin) / fc

Per mismatch sample, from the run at the 400 MHz setting (``sample``):

    swing       peak-to-peak of d over each whole period of d in the window;
                the settled swing is the mean of the run's last SETTLED_PERIODS
    swing ratio least swing in the window / settled swing; the ring has
                started when it is at least STARTED_RATIO (the plan opens a
                window once the amplitude is at 90% of its settled value)
    regulation  mean of v(rep) - v(vbp) over the same whole periods of d
    ring duty   time with d > 0 / time, over whole periods of d
    converter   duty of clk less the ring's own duty: the duty error that the
                converter's crossing offset adds, in points of the period

Hysteresis: the band is +-HALF_BAND of the trace's peak-to-peak swing around
the threshold (25% of the swing wide), and never narrower than +-BAND_FLOOR_V.
A rising crossing counts only if, since the previous counted one, the trace has
gone below the band's lower edge. A trace that never goes below the band or
never above it (numerical residue, 1 uV of noise) is refused.

Every refusal raises MeasureError (a ValueError) with a message that says why.
Command line, figures printed one a line as ``name = value``:

    python3 -m gatvo.measure jitter FILE [--from T0] [--to T1] [--scale-ps]
    python3 -m gatvo.measure duty FILE --vdd 1.8 [--col N] [--from T0] [--to T1]
    python3 -m gatvo.measure sample FILE --vdd 1.8 [--from T0] [--to T1]

``sample`` reads five vectors in this order: v(clk), v(outp), v(outn),
v(rep), v(vbp) (the replica's output and the load bias).
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HALF_BAND = 0.125  # half-width of the hysteresis band, fraction of peak-to-peak swing
BAND_FLOOR_V = 1e-3  # least half-width: residue and device-noise stand-ins stay inside
MIN_PERIODS = 10  # fewer periods give no sigma worth printing
SETTLED_PERIODS = 4  # the settled swing: mean of the run's last whole periods
STARTED_RATIO = 0.9  # least swing in the window over the settled swing, for a start


class MeasureError(ValueError):
    """An input that cannot be measured."""


def read_wrdata(path):
    """Return (t, [v1, v2, ...]) from a wrdata file of (time, value) pairs."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"{path}: cannot be read as text ({e})") from None
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if rows and len(fields) != len(rows[0]):
            raise MeasureError(f"{path}:{n}: {len(fields)} columns where line 1 has {len(rows[0])}")
        try:
            row = [float(f) for f in fields]
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number in {line.strip()!r}") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{n}: value not finite in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: empty file, no samples")
    a = np.array(rows)
    ncol = a.shape[1]
    if ncol % 2:
        raise MeasureError(f"{path}: {ncol} columns; wrdata writes a (time, value) pair per vector")
    t = a[:, 0]
    if np.any(a[:, 2::2] != t[:, None]):
        raise MeasureError(f"{path}: the time columns (1, 3, 5, ...) differ; not a wrdata file of pairs")
    if np.any(np.diff(t) < 0):
        n = int(np.argmax(np.diff(t) < 0)) + 2
        raise MeasureError(f"{path}: time goes backwards at sample {n}; one run a file")
    return t, [a[:, k] for k in range(1, ncol, 2)]


def window(t, vectors, t_start=None, t_stop=None):
    """Samples with t_start <= t <= t_stop (either end open when None)."""
    lo = -np.inf if t_start is None else t_start
    hi = np.inf if t_stop is None else t_stop
    if not lo < hi:
        raise MeasureError(f"empty window: from {lo:g} to {hi:g}")
    keep = (t >= lo) & (t <= hi)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than 2 samples from {lo:g} to {hi:g} (trace spans {t[0]:g} to {t[-1]:g})")
    return t[keep], [v[keep] for v in vectors]


def crossings(t, x):
    """Times where x rises through 0, linearly interpolated, with hysteresis."""
    h = max(HALF_BAND * (x.max() - x.min()), BAND_FLOOR_V)
    if x.min() >= -h or x.max() <= h:
        raise MeasureError(
            f"the trace never leaves its hysteresis band of +-{h:.3g} V "
            f"(it spans {x.min():.3g} to {x.max():.3g} V about the threshold)")
    i = np.flatnonzero((x[:-1] < 0) & (x[1:] >= 0))  # x(i) < 0 <= x(i+1)
    last_below = np.maximum.accumulate(np.where(x < -h, np.arange(x.size), -1))
    previous = np.concatenate(([-1], i[:-1]))
    i = i[last_below[i] > previous]  # went below -h since the previous candidate
    return t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


@dataclass
class Jitter:
    edges: np.ndarray  # t(n), s
    periods: np.ndarray  # P(n) = t(n+1) - t(n), s
    T: float  # mean period, s
    pj_sigma: float  # sample deviation (M - 1) of j(n), s
    apj_sigma: float  # sample deviation of j(n+1) - j(n), s


def _enough(periods, what):
    if periods.size < MIN_PERIODS:
        raise MeasureError(f"{periods.size} whole periods of {what}; at least {MIN_PERIODS} are needed")


def jitter(t, d):
    """Period and adjacent-period jitter of the differential trace d(t)."""
    edges = crossings(t, d)
    P = np.diff(edges)
    _enough(P, "the differential output")
    T = P.mean()
    j = P - T  # j(n) = t(n+1) - t(n) - T
    dj = np.diff(j)  # j(n+1) - j(n)
    return Jitter(edges, P, T, j.std(ddof=1), dj.std(ddof=1))


def high_fraction(t, x, what):
    """Fraction of time with x > 0, over the whole periods between its first and last rising edge."""
    up, down = crossings(t, x), crossings(t, -x)
    _enough(np.diff(up), what)
    k = np.searchsorted(down, up[:-1])  # first falling edge after each rising edge
    if k[-1] >= down.size or np.any(down[k] >= up[1:]):
        raise MeasureError(f"a period of {what} has no falling edge")
    return np.sum(down[k] - up[:-1]) / (up[-1] - up[0])


def duty(t, v, vdd):
    """Fraction of time that the CMOS clock v(t) spends above vdd/2."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"vdd must be a positive voltage, not {vdd}")
    return high_fraction(t, v - vdd / 2, "the clock")


def time_mean(t, x, t0, t1):
    """Mean of x(t) from t0 to t1: trapezoids, x interpolated at both ends."""
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    xx = np.interp(tt, t, x)
    return float(np.sum((xx[1:] + xx[:-1]) * np.diff(tt)) / (2 * (t1 - t0)))


@dataclass
class Sample:
    swing_ratio: float  # least whole-period swing in the window / settled swing
    settled_swing: float  # V, peak to peak of d, mean of the last SETTLED_PERIODS
    started: bool  # swing_ratio >= STARTED_RATIO
    reg_err: float  # V, mean of v(rep) - v(vbp) over whole periods of d
    ring_duty: float  # fraction of time with d > 0
    clk_duty: float  # fraction of time with clk > vdd/2
    conv_duty_err: float  # clk_duty - ring_duty


def sample(t, clk, d, rep, vbp, vdd):
    """Start, replica regulation and converter duty error of one run at the setting."""
    edges = crossings(t, d)
    _enough(np.diff(edges), "the differential output")
    idx = np.searchsorted(t, edges)
    pp = np.array([d[a:b + 1].max() - d[a:b + 1].min() for a, b in zip(idx[:-1], idx[1:])])
    settled = float(pp[-SETTLED_PERIODS:].mean())
    ratio = float(pp.min() / settled)
    reg = time_mean(t, rep - vbp, edges[0], edges[-1])
    ring = high_fraction(t, d, "the differential output")
    c = duty(t, clk, vdd)
    return Sample(ratio, settled, ratio >= STARTED_RATIO, reg, ring, c, c - ring)


def supply_sensitivity(freqs, fc):
    """Sv = (fmax - fmin) / fc, as a fraction."""
    f = np.asarray(freqs, dtype=float)
    if f.size < 2 or not np.all(np.isfinite(f)):
        raise MeasureError(f"Sv needs at least 2 finite frequencies, got {list(freqs)}")
    if not (math.isfinite(fc) and fc > 0):
        raise MeasureError(f"Sv needs a positive centre frequency, got {fc}")
    return (f.max() - f.min()) / fc


def _load(args, need):
    t, vectors = read_wrdata(args.file)
    if len(vectors) < need:
        raise MeasureError(f"{args.file}: {len(vectors)} vector(s); this measurement reads vector {need}")
    unit = 1e-12 if args.scale_ps else 1.0
    t0 = None if args.t_start is None else args.t_start * unit
    t1 = None if args.t_stop is None else args.t_stop * unit
    return window(t * unit, vectors, t0, t1)


def _run(args):
    if args.cmd == "jitter":
        t, (outp, outn, *_) = _load(args, 2)
        r = jitter(t, outp - outn)
        return [f"pj_sigma_ps = {r.pj_sigma * 1e12:.3f}",
                f"apj_sigma_ps = {r.apj_sigma * 1e12:.3f}",
                f"period_ns = {r.T * 1e9:.6f}",
                f"periods = {r.periods.size}"]
    if args.cmd == "sample":
        t, (clk, outp, outn, rep, vbp, *_) = _load(args, 5)
        r = sample(t, clk, outp - outn, rep, vbp, args.vdd)
        return [f"duty_pct = {100 * r.clk_duty:.2f}",
                f"started = {int(r.started)}",
                f"swing_ratio = {r.swing_ratio:.4f}",
                f"settled_swing_v = {r.settled_swing:.4f}",
                f"reg_err_mv = {1e3 * r.reg_err:.3f}",
                f"ring_duty_pct = {100 * r.ring_duty:.3f}",
                f"conv_duty_err_pct = {100 * r.conv_duty_err:.3f}"]
    if args.col < 1:
        raise MeasureError(f"--col counts vectors from 1, got {args.col}")
    t, vectors = _load(args, args.col)
    return [f"duty_pct = {100 * duty(t, vectors[args.col - 1], args.vdd):.2f}"]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m gatvo.measure", description=__doc__.split("\n")[0])
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("file", help="text file written by ngspice wrdata")
    common.add_argument("--from", dest="t_start", type=float, help="window start, in the file's time unit")
    common.add_argument("--to", dest="t_stop", type=float, help="window end, in the file's time unit")
    common.add_argument("--scale-ps", action="store_true", help="the file's time column is in ps, not s")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("jitter", parents=[common], help="PJ and APJ of v(outp) - v(outn), vectors 1 and 2")
    d = sub.add_parser("duty", parents=[common], help="duty cycle of a CMOS clock at vdd/2")
    d.add_argument("--vdd", type=float, required=True, help="supply, V; the threshold is vdd/2")
    d.add_argument("--col", type=int, default=1, help="the clock's vector, counting from 1 in wrdata order")
    m = sub.add_parser("sample", parents=[common],
                       help="start, replica regulation and converter duty error: v(clk) v(outp) v(outn) v(rep) v(vbp)")
    m.add_argument("--vdd", type=float, required=True, help="supply, V; the clock's threshold is vdd/2")
    args = ap.parse_args(argv)
    try:
        lines = _run(args)
    except MeasureError as e:
        print(f"gatvo.measure: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
