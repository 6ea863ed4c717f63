"""The model bench: fit the real-number model from block runs at this corner,
run it in Verilator at points held out of the fit, and compare it with the
macro's transistors there.

A command bench of signoff/gatvo.toml (cell lists the blocks it simulates);
it runs once a corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST included in each of its decks.

Block runs (the fit, 34 analyses):
  bias   v2i, replica_bias and enable, en high: dc sweeps of V_CTRL 0.4 to
         1.2 V at VDD 1.62, 1.80 and 1.98 V and at the corner's VDD 10 C
         warmer; the converter's current is read from its degeneration
         resistor and the offset reference's resistor, the swing as VDD - vbp
  ring   the ring and cml2cmos with vbp, vbn and vcas held at the bias run's
         values: every band at V_CTRL 0.6, 0.9 and 1.2 V at the corner's VDD,
         and band 7 at 0.75 and 1.05 V at the two other sweep supplies; each
         from a kick, 8 periods read after 4
  wake   the whole macro asleep at its operating point (en low), en up at
         2 ns, 250 ns at the fitted model's own 400 MHz point (the band whose
         V_CTRL for 400 MHz lies nearest 0.95 V): the wake's TSTART, TAU and
         ERR0 from its edges, keeping its first edge, its 1% settle time and
         the mean size of its period error (fit_wake); the settled period
         from the run's last 16 periods (the wake bench, with a settled
         period from a run of its own, stays the figure for T4)
  sleep  the whole macro awake at the same point, en low for 0.5 ns at
         5 ns, from the start of its fall to the end of its rise (0.1 ns
         edges, 0.4 ns between its half-VDD crossings): TSLEEP, the time from en's fall to the core's
         enable (eni) rising again, the least sleep that the enable block
         holds after a short en low pulse
The model's equations (model/gatvo_vco.sv) are fitted in order: the
converter to the bias sweeps, the loads' swing to the same, then each
band's capacitance and the ring's supply slope to the ring runs, with the
converter and swing of the model itself, so that the model's own errors
are in what the ring fit sees.

Held-out points (never in the fit): four settings of band, V_CTRL and VDD,
each at a V_CTRL that no fit run has (0.7, 0.8, 1.0, 1.1 V; the fit has
every band), two of them at supplies that no fit run has (1.71, 1.89 V),
run on the whole macro (every block, the replica loop closed, the ring
extracted where it is drawn)
and in Verilator (model/tb_points.sv, the edges of the model's outp over 20
periods). Prints f_err_pct, the largest |f_model - f_transistor| / f_transistor
in %, and each point's figures, and band_step_min, the least f(band) /
f(band + 1) of the fitted model at V_CTRL 0.9 V (the row band_order).
Writes the parameters it fitted (gatvo_vco_params.svh, the generated file
that the model includes), and model_points.csv and model_tune.csv (the
datasheet's curves), in the run's folder; `make model-params` keeps them.

    python3 -m gatvo.model_bench        (as signoff runs it, with its variables)
"""
import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from gatvo.measure import MeasureError, crossings
from gatvo.spice import Runner, SpiceError, top_of

ROOT = Path(__file__).resolve().parent.parent
K_Q = 8.617333e-5  # V/K
N_STAGES = 4
# resistors of the converter (res_high_po 8 x 30 um) and the offset
# reference (1 x 37 um) at the kit's 325 ohm a square: only the ratio of the
# two currents matters, since the ring fit takes the scale
RS_NOM = 325.0 * 30 / 8
RB_NOM = 325.0 * 37
IOFF_GAIN = 8  # the offset mirror: MB1's current times 8 onto vbp (ip/v2i.sp)

VDDS = (1.62, 1.80, 1.98)
FIT_V = (0.6, 0.9, 1.2)
# supply runs: band 7 at two V_CTRL, at the two sweep VDDs other than the corner's
VDD_RUN_V = (0.75, 1.05)
FIT_BANDS = tuple(range(8))
VSW_REF_V = 0.9  # V_CTRL at which the reference swing VSW0 is taken
# held out: (band, V_CTRL, VDD), none of them the fit's
HELD_OUT = ((1, 0.8, 1.98), (2, 1.1, 1.62), (5, 0.7, 1.89), (6, 1.0, 1.71))

# The wake run: the whole macro asleep at its operating point (en low, the
# tails collapsed), en up at WAKE_EN_S, WAKE_RUN_S long; edges are the rising
# crossings of v(outp) - v(outn) through +0.1 V (the wake bench's threshold),
# the settled period the mean of the last WAKE_TAIL periods.
WAKE_EN_S = 2e-9
WAKE_RUN_S = 250e-9
WAKE_TAIL = 16
# The sleep run: the whole macro awake, en low SLEEP_PULSE_S from
# SLEEP_FALL_S, edge starts to edge ends (0.1 ns edges; far shorter than
# the least sleep), SLEEP_RUN_S long.
SLEEP_FALL_S = 5e-9
SLEEP_PULSE_S = 0.5e-9
SLEEP_RUN_S = 15e-9


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- the model
def i_conv(p, v, vdd, t):
    """Step 1 of model/gatvo_vco.sv: the converter's current, A."""
    ut = K_Q * (t + 273.15)
    vt = p["VT"] + p["KVT"] * (t - p["T0"])
    is_t = p["IS"] * ((t + 273.15) / (p["T0"] + 273.15)) ** -1.5 * (ut / (K_Q * (p["T0"] + 273.15))) ** 2
    ioff = p["IOFF"] * (1 + p["KOFF"] * (t - p["T0"]))
    lo, hi = 0.0, v / p["RS"]
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        x = (v - vt - mid * p["RS"]) / (2 * p["NSLOPE"] * ut)
        # the upper device's headroom: its drain (vbp = VDD - Vsw) against
        # its gate (V_CTRL) less VTC
        m = (vdd - swing(p, mid + ioff, t) - v + p["VTC"]) / p["VHS"]
        g = is_t * (x if x > 30 else math.log1p(math.exp(x))) ** 2 / (1 + math.exp(-min(m, 50)))
        if g > mid:
            lo = mid
        else:
            hi = mid
    return (0.5 * (lo + hi) + ioff) * (1 + p["KI"] * (vdd - p["VDD0"]))


def swing(p, i, t):
    """Step 2: the loads' swing at current i, V."""
    return p["VTP"] + p["KVTP"] * (t - p["T0"]) + math.sqrt(2 * i / p["BETAP"])


def band_cap(p, band, u):
    """Step 3's capacitance: band's own, a quadratic in the swing's offset u."""
    return p["CB"][band] * (1 + p["KB1"][band] * u + p["KB2"][band] * u * u)


def freq(p, band, v, vdd, t):
    """Step 3: the ring's frequency, Hz."""
    i = i_conv(p, v, vdd, t)
    vsw = swing(p, i, t)
    c = band_cap(p, band, vsw - p["VSW0"])
    dv = vdd - p["VDD0"]
    return i / (2 * N_STAGES * vsw * c) * (1 + (p["KF1"] + p["KFU"] * (vsw - p["VSW0"])) * dv + p["KF2"] * dv * dv)


ORDER = ("VDD0", "T0", "IS", "VT", "NSLOPE", "RS", "VTC", "VHS", "IOFF", "KI", "KVT", "KOFF",
         "VTP", "BETAP", "KVTP", "VSW0", "CB", "KB1", "KB2", "KF1", "KFU", "KF2",
         "TSTART", "TAU", "ERR0", "TSLEEP")
UNITS = {"VDD0": "V", "T0": "C", "IS": "A", "VT": "V", "NSLOPE": "", "RS": "ohm",
         "IOFF": "A", "KI": "1/V", "KVT": "V/C", "KOFF": "1/C", "VTP": "V",
         "BETAP": "A/V^2", "KVTP": "V/C", "VSW0": "V", "CB": "F, band 0 to 7",
         "KB1": "1/V", "KB2": "1/V^2", "KF1": "1/V", "KFU": "1/V^2", "KF2": "1/V^2", "TSTART": "ns",
         "VTC": "V", "VHS": "V",
         "TAU": "ns", "ERR0": "", "TSLEEP": "ns"}


def write_params(p, path, corner, runs):
    lines = [
        "// GENERATED by gatvo/model_bench.py (python3 -m gatvo.model_bench): do not edit.",
        f"// Parameters of model/gatvo_vco.sv for corner {corner}, fitted from {runs} block",
        "// analyses at that corner (the bench's docstring lists them); TSTART, TAU and",
        "// ERR0 from its wake run of the whole macro, TSLEEP from its sleep run.",
    ]
    for k in ORDER:
        if isinstance(p[k], (list, tuple)):
            vals = ", ".join(f"{x:.10g}" for x in p[k])
            lines.append(f"localparam real {k:<6} [8] = '{{{vals}}};  // {UNITS[k]}")
        else:
            lines.append(f"localparam real {k:<6} = {p[k]:.10g};  // {UNITS[k]}")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------- fitting
def lm(res, p0, iters=80):
    """Levenberg-Marquardt on a residual vector function; returns p."""
    p = np.array(p0, float)
    lam = 1e-3
    r = res(p)
    for _ in range(iters):
        J = np.empty((r.size, p.size))
        for j in range(p.size):
            dp = p.copy()
            h = 1e-6 * max(abs(p[j]), 1e-3)
            dp[j] += h
            J[:, j] = (res(dp) - r) / h
        A = J.T @ J
        g = J.T @ r
        improved = False
        while lam < 1e12:
            try:
                step = np.linalg.solve(A + lam * np.diag(np.diag(A) + 1e-30), -g)
            except np.linalg.LinAlgError:
                lam *= 10
                continue
            pn = p + step
            rn = res(pn)
            if np.all(np.isfinite(rn)) and rn @ rn < r @ r:
                improved = abs(r @ r - rn @ rn) > 1e-15 * (r @ r)
                p, r, lam = pn, rn, lam * 0.3
                break
            lam *= 10
        if not improved:
            break
    return p


def bias_currents(dc):
    """Converter current, offset current and vbp from one dc sweep's columns."""
    v, vbp, ns, nrs, nrb = dc[:, 0], dc[:, 1], dc[:, 4], dc[:, 5], dc[:, 6]
    return v, (ns - nrs) / RS_NOM, IOFF_GAIN * nrb / RB_NOM, vbp


def fit_bias(p, dcs, dc_warm, vdd0, t0):
    """Steps 2 and 1 from the bias sweeps."""
    v, ictl, ioff, _ = bias_currents(dcs[vdd0])
    p.update(VDD0=vdd0, T0=t0, KVT=0.0, KOFF=0.0, KI=0.0, KVTP=0.0, IOFF=float(np.mean(ioff)))
    # swing: Vsw = VTP + sqrt(2 I / BETAP), every sweep
    ii, vsw = [], []
    for vdd, dc in dcs.items():
        _, a, b, vbp = bias_currents(dc)
        ii.append(a + b)
        vsw.append(vdd - vbp)
    ii, vsw = np.concatenate(ii), np.concatenate(vsw)
    A = np.vstack([np.ones_like(ii), np.sqrt(ii)]).T
    c, *_ = np.linalg.lstsq(A, vsw, rcond=None)
    p.update(VTP=float(c[0]), BETAP=float(2 / c[1] ** 2))
    # the converter over all three sweeps: its EKV law, the upper device's
    # headroom and the supply slope of the whole current
    names = ("IS", "VT", "NSLOPE", "RS", "VTC", "VHS", "KI")

    def res_conv(x):
        q = dict(p, **dict(zip(names, x)))
        out = []
        for vdd, dc in dcs.items():
            _, a, b, _ = bias_currents(dc)
            out.append(np.array([i_conv(q, vv, vdd, t0) for vv in v]) / (a + b) - 1)
        return np.concatenate(out)

    x = lm(res_conv, [1e-4, 0.6, 1.4, 1.5 * RS_NOM, 0.5, 0.05, 0.01])
    p.update(dict(zip(names, (float(xi) for xi in x))))
    # temperature: VT's and IOFF's slopes, then VTP's, from the warm sweep
    _, a, b, vbp = bias_currents(dc_warm)
    tw = t0 + 10.0
    p["KOFF"] = float(np.mean(b) / p["IOFF"] - 1) / 10.0

    def res_t(x):
        q = dict(p, KVT=x[0])
        return (np.array([i_conv(q, vv, vdd0, tw) for vv in v]) - (a + b)) / np.maximum(a + b, 1e-9)

    p["KVT"] = float(lm(res_t, [-1e-3])[0])
    r = (vdd0 - vbp) - (p["VTP"] + np.sqrt(2 * (a + b) / p["BETAP"]))
    p["KVTP"] = float(np.mean(r)) / 10.0
    p["VSW0"] = swing(p, i_conv(p, VSW_REF_V, vdd0, t0), t0)


def fit_ring(p, runs, vdd0, t0):
    """Step 3 from the ring runs: runs is [(band, v, vdd, f)]. Each band's
    capacitance C = I / (2 N Vsw f) at its three V_CTRL points at the
    corner's VDD, with I and Vsw from the model's own steps 1 and 2, fixes
    CB, KB1 and KB2 (three equations, linear in CB, CB KB1 and CB KB2);
    then KF1, KFU and KF2 from the runs at the other supplies."""
    p.update(KF1=0.0, KFU=0.0, KF2=0.0, CB=[0.0] * 8, KB1=[0.0] * 8, KB2=[0.0] * 8)
    for b in range(8):
        rows = [(v, f) for bb, v, vdd, f in runs if bb == b and abs(vdd - vdd0) < 1e-9]
        if len(rows) != 3:
            raise BenchError(f"band {b}: {len(rows)} runs at the corner's VDD, 3 needed")
        A, y = [], []
        for v, f in rows:
            i = i_conv(p, v, vdd0, t0)
            vsw = swing(p, i, t0)
            u = vsw - p["VSW0"]
            A.append([1.0, u, u * u])
            y.append(i / (2 * N_STAGES * vsw * f))
        a0, a1, a2 = np.linalg.solve(np.array(A), np.array(y))
        p["CB"][b], p["KB1"][b], p["KB2"][b] = float(a0), float(a1 / a0), float(a2 / a0)
    at_v = [r for r in runs if abs(r[2] - vdd0) > 1e-9]

    def res_f(x):
        q = dict(p, KF1=x[0], KFU=x[1], KF2=x[2])
        return np.array([freq(q, b, v, vdd, t0) / f - 1 for b, v, vdd, f in at_v])

    x = lm(res_f, [0.0, 0.0, 0.0])
    p.update(KF1=float(x[0]), KFU=float(x[1]), KF2=float(x[2]))
    err = [abs(freq(p, b, v, vdd, t0) / f - 1) * 100 for b, v, vdd, f in runs]
    return max(err)


def band_steps(p, t0):
    """f(band) / f(band + 1) at the reference V_CTRL and the corner's VDD:
    every step above 1 means that f falls with the band code, as the trim's
    bisection over the code assumes (design review DR1)."""
    f = [freq(p, b, VSW_REF_V, p["VDD0"], t0) for b in range(8)]
    return [f[b] / f[b + 1] for b in range(7)]


# ---------------------------------------------------------------- the runs
def bias_body(vdd0):
    return (f"VDD VDD 0 {vdd0}\nVEN en 0 {vdd0}\nVCTL vctrl 0 0.8\n"
            "XV2I VDD 0 vctrl eni enb pre vbp v2i\n"
            "XREP VDD 0 vbp eni enb preb vbn vcas replica_bias\n"
            "XEN VDD 0 en eni enb pre preb vbp vbn enable\n")


def run_bias(R, vdd0, t0):
    ctl, outs = "", []
    probes = "v(vbp) v(vbn) v(vcas) v(xv2i.ns) v(xv2i.nrs) v(xv2i.nrb)"
    for k, v in enumerate(VDDS):
        ctl += (f"alter VDD dc = {v}\nalter VEN dc = {v}\ndc VCTL 0.4 1.2 0.05\n"
                f"wrdata bias{k}.dat {probes}\n")
        outs.append(f"bias{k}.dat")
    ctl += (f"alter VDD dc = {vdd0}\nalter VEN dc = {vdd0}\noption temp = {t0 + 10}\n"
            f"dc VCTL 0.4 1.2 0.05\nwrdata biasw.dat {probes}\n")
    outs.append("biasw.dat")
    R.run("bias", "model bench: bias blocks, dc", bias_body(vdd0), ctl, outs, len(outs))
    dcs = {}
    for k, v in enumerate(VDDS):
        dcs[v] = load(R.dir / f"bias{k}.dat", 7)
    return dcs, load(R.dir / "biasw.dat", 7)


def load(path, ncol):
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise BenchError(f"{path}: not a table of numbers ({e})") from None
    if a.shape[1] != ncol or a.shape[0] < 2 or not np.all(np.isfinite(a)):
        raise BenchError(f"{path}: {a.shape} values, {ncol} finite columns expected")
    return a


def bias_at(dcs, v, vdd):
    """vbp, vbn, vcas at V_CTRL v (a grid point of the sweep) and VDD vdd
    (one of VDDS, or between two of them, linearly)."""
    def at(dc):
        i = int(np.argmin(abs(dc[:, 0] - v)))
        if abs(dc[i, 0] - v) > 1e-6:
            raise BenchError(f"V_CTRL {v} is not a point of the bias sweep")
        return dc[i, 1:4]
    ks = sorted(dcs)
    if vdd in dcs:
        return at(dcs[vdd])
    for a, b in zip(ks, ks[1:]):
        if a < vdd < b:
            w = (vdd - a) / (b - a)
            return (1 - w) * at(dcs[a]) + w * at(dcs[b])
    raise BenchError(f"VDD {vdd} outside the bias sweeps")


def band_lines(band, vdd):
    return "".join(f"alter VB{j} dc = {vdd if (band >> j) & 1 else 0}\n" for j in range(3))


def period_of(path, f_guess, skip=4, count=8):
    a = load(path, 2)
    try:
        tc = crossings(a[:, 0], a[:, 1])
    except MeasureError as e:
        raise BenchError(f"{path}: {e}") from None
    if tc.size < skip + count + 1:
        raise BenchError(f"{path}: {tc.size} rising crossings, {skip + count + 1} needed "
                         f"(the ring did not run near {f_guess / 1e6:.0f} MHz)")
    return count / (tc[skip + count] - tc[skip])


def tran(f_guess, periods=15):
    """A transient of periods at f_guess, 250 points a period or 10 ps."""
    step = max(10e-12, 1 / (250 * f_guess))
    return f"tran {step:.3g} {periods / f_guess + 2e-9:.4g} 0 {step:.3g}\n"


def run_ring(R, dcs, vdd0, points, guess):
    """points: [(band, v, vdd)]; guess(band, v, vdd) a frequency to size each run."""
    body = (f"VDD VDD 0 {vdd0}\nVEN en 0 {vdd0}\nVBP vbp 0 1\nVBN vbn 0 0.7\nVCS vcas 0 0.8\n"
            "VB0 b0 0 0\nVB1 b1 0 0\nVB2 b2 0 0\n"
            "XRING VDD 0 vbp vbn vcas b0 b1 b2 o1p o1n o2p o2n o3p o3n outp outn ring\n"
            "XCML VDD 0 outp outn vbn en clk clk_div2 cml2cmos\n"
            "IKICK o1p o1n PULSE(0 40u 0.1n 0.1n 0.1n 0.5n 1)\n")
    ctl, outs = "save v(outp) v(outn)\n", []
    for k, (b, v, vdd) in enumerate(points):
        vbp, vbn, vcas = bias_at(dcs, v, vdd)
        ctl += (f"alter VDD dc = {vdd}\nalter VEN dc = {vdd}\nalter VBP dc = {vbp:.6f}\n"
                f"alter VBN dc = {vbn:.6f}\nalter VCS dc = {vcas:.6f}\n" + band_lines(b, vdd) +
                tran(guess(b, v, vdd)) + f"wrdata ring{k}.dat v(outp)-v(outn)\ndestroy all\n")
        outs.append(f"ring{k}.dat")
    R.run("ring", "model bench: ring and cml2cmos at the bias runs' vbp, vbn, vcas", body, ctl, outs, len(points))
    return [(b, v, vdd, period_of(R.dir / f"ring{k}.dat", guess(b, v, vdd)))
            for k, (b, v, vdd) in enumerate(points)]


def balanced_ic():
    """The benches' balanced start (benches/lib/balanced.inc) for this deck,
    whose top is flattened: its .ic with the xdut. prefix taken off. The
    ring's outputs are held at one voltage while the operating point is
    found (the latched solution at ss_cold: design notes)."""
    src = (ROOT / "benches" / "lib" / "balanced.inc").read_text().splitlines()
    words, on = [], False
    for line in src:
        if line.lower().startswith(".ic"):
            words, on = line.split(), True
        elif on and line.startswith("+"):
            words += line[1:].split()
        else:
            on = False
    if not words:
        raise BenchError("benches/lib/balanced.inc: no .ic line")
    return " ".join(w.replace("v(xdut.", "v(") for w in words)


def macro_body(vdd0, ven, vctrl):
    """The whole macro's deck body: its top flattened (ip/gatvo.sp), the
    sources VDD, VEN (ven: a dc value or a waveform) and VCTL, the band
    bits' sources (set by band_lines) and the fixture's 20 fF clock loads."""
    return (f"VDD VDD 0 {vdd0}\nVEN en 0 {ven}\nVCTL vctrl 0 {vctrl}\n"
            "VB0 b0 0 0\nVB1 b1 0 0\nVB2 b2 0 0\n" + top_of(ROOT / "ip" / "gatvo.sp") + "\n"
            "CLCK clk 0 20f\nCLDV clk_div2 0 20f\n")


def run_macro(R, vdd0, points, guess):
    """The whole macro at each held-out point, from a balanced start and a kick."""
    body = (macro_body(vdd0, vdd0, 0.8) +
            "IKICK o1p o1n PULSE(0 40u 0.1n 0.1n 0.1n 0.5n 1)\n" + balanced_ic() + "\n")
    ctl, outs = "save v(outp) v(outn)\n", []
    for k, (b, v, vdd) in enumerate(points):
        ctl += (f"alter VDD dc = {vdd}\nalter VEN dc = {vdd}\nalter VCTL dc = {v}\n" + band_lines(b, vdd) +
                tran(guess(b, v, vdd)) + f"wrdata macro{k}.dat v(outp)-v(outn)\ndestroy all\n")
        outs.append(f"macro{k}.dat")
    R.run("macro", "model bench: the macro at the held-out points", body, ctl, outs, len(points))
    return [period_of(R.dir / f"macro{k}.dat", guess(b, v, vdd)) for k, (b, v, vdd) in enumerate(points)]


def wake_point(p, vdd0, t0):
    """(band, V_CTRL) where the fitted model runs at 400 MHz, the band whose
    V_CTRL for it lies nearest 0.95 V, the middle of T1's 0.7 to 1.2 V."""
    best = None
    for b in FIT_BANDS:
        lo, hi = 0.6, 1.2
        if not freq(p, b, lo, vdd0, t0) <= 400e6 <= freq(p, b, hi, vdd0, t0):
            continue
        for _ in range(40):
            mid = 0.5 * (lo + hi)
            lo, hi = (mid, hi) if freq(p, b, mid, vdd0, t0) < 400e6 else (lo, mid)
        v = 0.5 * (lo + hi)
        if best is None or abs(v - 0.95) < abs(best[1] - 0.95):
            best = (b, v)
    if best is None:
        raise BenchError("no band of the fitted model reaches 400 MHz within V_CTRL 0.6 to 1.2 V")
    return best[0], round(best[1], 4)


def run_wake(R, vdd0, band, v):
    """The whole macro from sleep (en low at its operating point) through en's
    rise, at band and V_CTRL v; returns the times of its edges, s."""
    ten = WAKE_EN_S
    body = macro_body(vdd0, f"PWL(0 0 {ten:.3g} 0 {ten + 0.2e-9:.3g} {vdd0})", v)
    ctl = ("save v(outp) v(outn)\n" + band_lines(band, vdd0) +
           f"tran 25p {WAKE_RUN_S:.3g} 0 25p\nwrdata wake.dat v(outp)-v(outn)-0.1\n")
    R.run("wake", "model bench: the macro's wake", body, ctl, ["wake.dat"], 1)
    a = load(R.dir / "wake.dat", 2)
    try:
        return crossings(a[:, 0], a[:, 1]), ten + 0.1e-9
    except MeasureError as e:
        raise BenchError(f"{R.dir / 'wake.dat'}: {e}") from None


def run_sleep(R, vdd0, band, v):
    """The whole macro awake at band and V_CTRL v, en low for SLEEP_PULSE_S
    (from the start of its fall to the end of its rise): the time from
    en's fall to eni's rise (both through VDD/2), s."""
    tf, tp = SLEEP_FALL_S, SLEEP_PULSE_S
    ven = (f"PWL(0 {vdd0} {tf:.4g} {vdd0} {tf + 0.1e-9:.4g} 0 {tf + tp - 0.1e-9:.4g} 0 "
           f"{tf + tp:.4g} {vdd0})")
    body = macro_body(vdd0, ven, v)
    ctl = ("save v(en) v(eni)\n" + band_lines(band, vdd0) +
           f"tran 10p {SLEEP_RUN_S:.3g} 0 10p\nwrdata sleep.dat v(en) v(eni)\n")
    R.run("sleep", "model bench: the macro's least sleep", body, ctl, ["sleep.dat"], 1)
    a = load(R.dir / "sleep.dat", 3)
    try:
        t_fall = crossings(a[:, 0], vdd0 / 2 - a[:, 1])
        t_rise = crossings(a[:, 0], a[:, 2] - vdd0 / 2)
    except MeasureError as e:
        raise BenchError(f"{R.dir / 'sleep.dat'}: {e}") from None
    t_rise = t_rise[t_rise > tf]
    if t_fall.size != 1 or t_rise.size != 1:
        raise BenchError(f"sleep run: {t_fall.size} falls of en and {t_rise.size} rises of eni "
                         "after it, one each expected")
    return float(t_rise[0] - t_fall[0])


def fit_wake(p, edges, t_en):
    """TSTART, TAU and ERR0 of the model's wake from the macro's edges.

    The model starts its first half period TSTART after en and then runs at
    f (1 - err), err = ERR0 exp(-(t - t_en - TSTART) / TAU), so a period P
    against the settled P0 reads err = 1 - P0 / P. The macro's wake is no
    single exponential (at tt: periods up to 18% long while the enable
    block presets the biases, then up to 40% short as the preset lets go),
    so the fit keeps what the logic and the datasheet read: TSTART from the
    first edge, ERR0 the mean size of the period error (signed as its mean)
    over the periods up to the last one more than 1% off, and TAU so that
    the model's error falls under 1% at the same time after en as the
    macro's. Returns those two settle times, s."""
    if edges.size < WAKE_TAIL + 4:
        raise BenchError(f"wake run: {edges.size} edges, at least {WAKE_TAIL + 4} needed")
    per = np.diff(edges)
    p0 = per[-WAKE_TAIL:].mean()
    err = 1 - p0 / per
    tstart = max(edges[0] - t_en - 0.5 * p0, 0.0)
    off = np.flatnonzero(np.abs(err[:-WAKE_TAIL]) > 0.01)
    if off.size == 0:
        p.update(TSTART=tstart * 1e9, TAU=1.0, ERR0=0.0)  # settled from its first period
        return edges[0] - t_en, tstart
    settle_tr = edges[off[-1] + 1] - t_en  # the end of the last period more than 1% off
    stretch = err[:off[-1] + 1]
    err0 = math.copysign(float(np.abs(stretch).mean()), float(stretch.mean()))
    tau = (settle_tr - tstart) / math.log(100 * abs(err0))
    if not tau > 0:
        raise BenchError(f"wake run: no decay to fit (settle {settle_tr * 1e9:.1f} ns, "
                         f"first edge {tstart * 1e9:.1f} ns after en)")
    p.update(TSTART=tstart * 1e9, TAU=tau * 1e9, ERR0=err0)
    return settle_tr, tstart + tau * math.log(100 * abs(err0))


def build_verilator(vdir, params):
    """Builds model/tb_points.sv with the model and these parameters."""
    if shutil.which("verilator") is None:
        raise BenchError("verilator: not found")
    shutil.rmtree(vdir, ignore_errors=True)
    vdir.mkdir(parents=True)
    shutil.copy(params, vdir / "gatvo_vco_params.svh")
    cmd = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "-j", "1", f"-I{vdir}", "--top-module", "tb_points", "-Mdir", str(vdir / "obj"),
           str(ROOT / "model" / "gatvo_vco.sv"), str(ROOT / "model" / "tb_points.sv")]
    with open(vdir / "build.log", "w") as fh:
        r = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=vdir)
    if r.returncode != 0:
        raise BenchError(f"verilator build failed (see {vdir / 'build.log'})")


def run_verilator(work, params, points, t, name="points"):
    """The model in Verilator (built by build_verilator) at each point:
    (f from 20 periods of outp, its f_hz output)."""
    vdir = Path(work) / "verilator"
    pts = vdir / f"{name}.txt"
    pts.write_text("".join(f"{b} {v:.6f} {vdd:.6f} {t:.3f}\n" for b, v, vdd in points))
    r = subprocess.run([str(vdir / "obj" / "Vtb_points"), f"+points={pts}"], capture_output=True, text=True, cwd=vdir)
    (vdir / f"{name}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"the model's run failed (see {vdir / name}.log)")
    got = {}
    for line in r.stdout.splitlines():
        f = line.split()
        if len(f) == 4 and f[0] == "point":
            got[int(f[1])] = (float(f[2]), float(f[3]))
    if sorted(got) != list(range(len(points))):
        raise BenchError(f"the model printed {len(got)} of {len(points)} points (see {vdir / name}.log)")
    return [got[k] for k in range(len(points))]


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    try:
        env = {k: os.environ[k] for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                          "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")}
    except KeyError as e:
        print(f"model bench: {e.args[0]} is not set (signoff sets it)", file=sys.stderr)
        return 2
    corner, vdd0, t0 = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    work = Path(env["SIGNOFF_DIR"])
    try:
        R = Runner(work, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        dcs, dc_warm = run_bias(R, vdd0, t0)
        if vdd0 not in dcs:
            raise BenchError(f"the corner's VDD {vdd0} is not one of the sweeps {VDDS}")
        p = {}
        fit_bias(p, dcs, dc_warm, vdd0, t0)
        p.update(TSTART=0.0, ERR0=0.0, TAU=1.0, TSLEEP=0.0)  # until the wake and sleep runs
        # the ring fit's first guess of each frequency: the charge law at a
        # 40 fF node plus 5 fF a unit (sizes each run's length only)
        p0 = dict(p, CB=[40e-15 + 5e-15 * b for b in range(8)], KB1=[0.0] * 8, KB2=[0.0] * 8,
                  KF1=0.0, KFU=0.0, KF2=0.0)
        guess = lambda b, v, vdd: freq(p0, b, v, vdd, t0) * 0.8
        pts = [(b, v, vdd0) for b in FIT_BANDS for v in FIT_V] + \
            [(7, v, s) for v in VDD_RUN_V for s in VDDS if s != vdd0]
        ring = run_ring(R, dcs, vdd0, pts, guess)
        fit_err = fit_ring(p, ring, vdd0, t0)
        # the wake at the fitted model's own 400 MHz point: the band whose
        # V_CTRL for 400 MHz lies nearest the middle of 0.7 to 1.2 V
        wb, wv = wake_point(p, vdd0, t0)
        edges, t_en = run_wake(R, vdd0, wb, wv)
        settle_tr, settle_md = fit_wake(p, edges, t_en)
        p["TSLEEP"] = run_sleep(R, vdd0, wb, wv) * 1e9
        params = work / "gatvo_vco_params.svh"
        write_params(p, params, corner, R.count)
        print(f"block_runs = {R.count}")
        print(f"fit_err_pct = {fit_err:.4f}")
        steps = band_steps(p, t0)
        for b, r in enumerate(steps):
            print(f"band_step_at{b} = {r:.5f}")
        print(f"band_step_min = {min(steps):.5f}")
        print(f"wake_band = {wb}")
        print(f"wake_vctrl_v = {wv:.4f}")
        print(f"wake_settle_tr_ns = {settle_tr * 1e9:.2f}")
        print(f"wake_settle_model_ns = {settle_md * 1e9:.2f}")
        print(f"wake_tstart_ns = {p['TSTART']:.3f}")
        print(f"wake_tau_ns = {p['TAU']:.3f}")
        print(f"wake_err0 = {p['ERR0']:.4f}")
        print(f"sleep_min_ns = {p['TSLEEP']:.3f}")
        guess = lambda b, v, vdd: freq(p, b, v, vdd, t0) * 0.9
        f_tr = run_macro(R, vdd0, HELD_OUT, guess)
        build_verilator(work / "verilator", params)
        f_md = run_verilator(work, params, HELD_OUT, t0)
        errs = []
        rows = ["band,vctrl_v,vdd_v,f_model_mhz,f_transistor_mhz"]
        for k, ((b, v, vdd), ft, (fm_edges, fm_eq)) in enumerate(zip(HELD_OUT, f_tr, f_md)):
            e = abs(fm_edges / ft - 1) * 100
            errs.append(e)
            print(f"f_tr_mhz_at{k} = {ft / 1e6:.3f}")
            print(f"f_model_mhz_at{k} = {fm_edges / 1e6:.3f}")
            print(f"err_pct_at{k} = {e:.4f}")
            rows.append(f"{b},{v},{vdd},{fm_edges / 1e6:.4f},{ft / 1e6:.4f}")
        (work / "model_points.csv").write_text("\n".join(rows) + "\n")
        # the tuning curves of every band at this corner, from the model in
        # Verilator (its f_hz output), over the fit's V_CTRL range
        tune_pts = [(b, round(FIT_V[0] + 0.05 * k, 2), vdd0) for b in range(8)
                    for k in range(int(round((FIT_V[-1] - FIT_V[0]) / 0.05)) + 1)]
        tune = ["band,vctrl_v,f_mhz"]
        for (b, v, _), (_, f_eq) in zip(tune_pts, run_verilator(work, params, tune_pts, t0, "tune")):
            tune.append(f"{b},{v:.2f},{f_eq / 1e6:.4f}")
        (work / "model_tune.csv").write_text("\n".join(tune) + "\n")
        print(f"held_out_points = {len(errs)}")
        print(f"f_err_pct = {max(errs):.4f}")
    except (SpiceError, BenchError, MeasureError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
