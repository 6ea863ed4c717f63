#!/usr/bin/env python3
"""Sizing tables for Gatvo, simulated with ngspice on the SKY130 kit.

Two tables, written as CSV files into the output folder:

gmid_<device>_<corner>.csv
    sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, W = 10 um, at the
    lengths the design uses (0.15, 0.3, 0.5, 1.0 um), |VDS| = 0.9 V (VDD/2),
    |VGS| from 0 to 1.8 V in 10 mV steps, body on source; corners tt at 27 C,
    ss at -20 C and ff at 85 C. The drain current comes from a dc sweep; gm,
    gds and Cgg come from an .ac analysis at 1 MHz at every VGS, taken at the
    terminals of the kit's subcircuit (so the kit's series resistances are
    inside them); ft = gm / (2 pi Cgg). One ngspice run per corner holds
    both devices at all four lengths.

delay_cell_tt.csv
    the project's delay cell (ip/delay_cell.sp, included, never copied) in a
    four-stage ring whose last stage crosses back to the first, with an ideal
    load capacitor added on every output node (0 to 150 fF), at tt, 27 C,
    VDD 1.8 V. vbn is fixed per row, the tail cascodes' vcas 0.2 V above it; vbp comes from a replica: one more
    delay_cell with its input fully on (inp at VDD, inn at VSS) and its outn
    tied to vbp, which is the state the replica-bias loop forces (the loads'
    low level equal to vbp). A 0.3 ns current pulse between o1n and o1p
    starts the ring. Frequency, mean tail current (ring supply current / 4),
    mean vbp and the peak-to-peak swing of o4p are taken over at least 20
    periods after amplitude and period have settled to 1 %, with the time
    step held to a 250th of the period. A coarse first run at no load and at
    the largest load estimates every period; a point that has not settled
    in its measuring run is run once more, longer.

It also prints a summary: |VGS| at 1, 10 and 25 uA/um at |VDS| = 0.9 V and
diode-connected (VDS = VGS), beside the figures checked in the design review
of the plan (its checked device facts), and the ring's frequency at zero
added load.

Usage: python3 gatvo/gmid.py --out build/tables [--work build/gmid]
"""

import argparse
from concurrent.futures import ThreadPoolExecutor
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODEL_LIB = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

DEVICES = ("nfet_01v8", "pfet_01v8")
CORNER_TEMP_C = {"tt": 27.0, "ss": -20.0, "ff": 85.0}
LENGTHS_UM = (0.15, 0.3, 0.5, 1.0)
WIDTH_UM = 10.0
VDS_V = 0.9                  # VDD / 2 at 1.8 V
VGS_STEPS = 181              # 0 to 1.8 V in 10 mV
AC_FREQ_HZ = 1e6

VDD_V = 1.8
RING_VBN_V = (0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00)
# the tail cascodes' gate: as ip/replica_bias.sp sets it, about 0.2 V above vbn
VCAS_ABOVE_VBN_V = 0.2
RING_CLOAD_FF = (0.0, 50.0, 100.0, 150.0)
RING_MIN_PERIODS = 20        # settled periods in the measurement window
RING_SETTLE_TOL = 0.01       # amplitude and period within 1 % of the last
RING_STEPS_PER_PERIOD = 250  # max time step = T / 250 (accepted to T / 200)
RING_WINDOW_PERIODS = 36     # run length in estimated periods
RING_PROBE_TSTOP_S = 100e-9  # coarse run at the end loads: period estimate
RING_PROBE_TMAX_S = 20e-12
RING_RUNS = 2                # measuring runs after the probe, at most
RING_HYST_V = 0.02           # differential crossing counted after +-20 mV

# The design review of the plan, its checked device facts (diode-connected,
# W = 10 um): (device, corner, L um, uA/um) -> |VGS| V.
REVIEW_FACTS = {
    ("pfet_01v8", "tt", 0.15, 10.0): 0.91,
    ("pfet_01v8", "ss", 0.15, 10.0): 1.06,
    ("pfet_01v8", "ff", 0.15, 10.0): 0.73,
    ("pfet_01v8", "tt", 0.5, 10.0): 1.35,
    ("pfet_01v8", "tt", 0.15, 1.0): 0.73,
    ("pfet_01v8", "ss", 0.15, 1.0): 0.89,
    ("nfet_01v8", "tt", 0.15, 10.0): 0.75,
    ("nfet_01v8", "ss", 0.15, 10.0): 0.81,
    ("nfet_01v8", "ff", 0.15, 10.0): 0.68,
}
REVIEW_TOL_V = 0.03


class SimError(RuntimeError):
    """An ngspice run failed or wrote less than it should."""


def junctions(w_um):
    """ad, as, pd, ps of one finger: ad = as = w*0.29, pd = ps = 2*(w+0.29)."""
    a = w_um * 0.29
    p = 2.0 * (w_um + 0.29)
    return f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}"


def control_head():
    return [".control", "set num_threads=1", "set ngbehavior=hsa",
            "set wr_singlescale", "set appendwrite"]


def run_ngspice(deck_text, name, work):
    """Write a deck into the work folder and run it in batch; return its log."""
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(deck_text)
    proc = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name],
                          cwd=work, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += proc.stdout
    bad = [ln for ln in text.splitlines()
           if ln.lower().startswith("error") or "timestep too small" in ln.lower()
           or "simulation interrupted" in ln.lower()]
    if proc.returncode != 0 or bad:
        raise SimError(f"ngspice {deck.name} (exit {proc.returncode}): "
                       + "; ".join(bad[:5]) + f" (log: {log})")
    return text


def read_rows(path, ncols, nrows=None):
    if not path.exists():
        raise SimError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != ncols or (nrows is not None and data.shape[0] != nrows):
        raise SimError(f"{path}: {data.shape} rows x cols, "
                       f"expected {nrows} x {ncols}")
    return data


# --------------------------------------------------------------------------
# gm/ID sweeps
# --------------------------------------------------------------------------

def gmid_netlist(device):
    """Instances of one device at every length, in the nfet's own polarity.

    The pfet is drawn with its source and body on ground and its gate and
    drain below it (sources reversed), so every swept value is the magnitude
    |VGS|, and each probe current comes out with the same sign as the nfet's.
    Per length: A (drain at VDS, ac on the gate, gate current through its own
    0 V source: gm, Cgg), B (ac on gate and drain together: gm + gds) and
    D (diode-connected: drain current at VDS = VGS).
    """
    k = device[0]                      # 'n' or 'p'
    sub = f"sky130_fd_pr__{device}"
    j = junctions(WIDTH_UM)

    def src(name, a, b, dc, ac=None):
        acs = f" ac {ac}" if ac is not None else ""
        # nfet: + on a, - on b; pfet: the other way round, so V(b) = -value
        return (f"{name} {a} {b} dc {dc}{acs}" if k == "n"
                else f"{name} {b} {a} dc {dc}{acs}")

    lines = [f"* {sub}: W = {WIDTH_UM} um", src(f"Vg{k}", f"g{k}", "0", 0, 1)]
    for i, l_um in enumerate(LENGTHS_UM):
        lines += [
            src(f"Vga{k}{i}", f"g{k}", f"ga{k}{i}", 0),
            src(f"Vda{k}{i}", f"da{k}{i}", "0", VDS_V),
            f"XA{k}{i} da{k}{i} ga{k}{i} 0 0 {sub} w={WIDTH_UM} l={l_um} {j}",
            src(f"Vdb{k}{i}", f"db{k}{i}", "0", VDS_V, 1),
            f"XB{k}{i} db{k}{i} g{k} 0 0 {sub} w={WIDTH_UM} l={l_um} {j}",
            src(f"Vdd{k}{i}", f"dd{k}{i}", f"g{k}", 0),
            f"XD{k}{i} dd{k}{i} g{k} 0 0 {sub} w={WIDTH_UM} l={l_um} {j}",
        ]
    return lines


def gmid_deck(corner):
    """One deck per corner: dc sweeps of both devices, then .ac at each VGS."""
    lines = [f"gm/ID sweep, {corner}, {CORNER_TEMP_C[corner]:g} C",
             f".lib {MODEL_LIB} {corner}",
             f".temp {CORNER_TEMP_C[corner]:g}"]
    for dev in DEVICES:
        lines += gmid_netlist(dev)
    lines += control_head()
    vstop = (VGS_STEPS - 1) * 0.01
    for dev in DEVICES:
        k = dev[0]
        probes = " ".join(f"i(vda{k}{i}) i(vdd{k}{i})"
                          for i in range(len(LENGTHS_UM)))
        lines += [f"dc vg{k} 0 {vstop:.2f} 0.01",
                  f"wrdata dc_{corner}_{k}.txt {probes}", "destroy all"]
    probes = " ".join(f"i(vga{dev[0]}{i}) i(vda{dev[0]}{i}) i(vdb{dev[0]}{i})"
                      for dev in DEVICES for i in range(len(LENGTHS_UM)))
    for s in range(VGS_STEPS):
        v = s * 0.01
        lines += [f"alter vgn dc = {v:.2f}", f"alter vgp dc = {v:.2f}",
                  f"ac lin 1 {AC_FREQ_HZ:g} {AC_FREQ_HZ:g}",
                  f"wrdata ac_{corner}.txt {probes}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_gmid(corner, work):
    """Run one corner; return {device: table} with arrays per length."""
    nl = len(LENGTHS_UM)
    for f in (f"dc_{corner}_n.txt", f"dc_{corner}_p.txt", f"ac_{corner}.txt"):
        (work / f).unlink(missing_ok=True)
    run_ngspice(gmid_deck(corner), f"gmid_{corner}", work)
    vgs = np.round(np.arange(VGS_STEPS) * 0.01, 2)
    ac = read_rows(work / f"ac_{corner}.txt", 1 + 2 * 3 * nl * len(DEVICES),
                   VGS_STEPS)
    omega = 2.0 * math.pi * AC_FREQ_HZ
    out = {}
    for d, dev in enumerate(DEVICES):
        k = dev[0]
        dc = read_rows(work / f"dc_{corner}_{k}.txt", 1 + 2 * nl, VGS_STEPS)
        if np.max(np.abs(dc[:, 0] - vgs)) > 1e-6:
            raise SimError(f"dc sweep of {dev} at {corner} is off the VGS grid")
        tab = {"vgs": vgs}
        for i, l_um in enumerate(LENGTHS_UM):
            c0 = 1 + 2 * 3 * (d * nl + i)      # re, im of i(vga), i(vda), i(vdb)
            ig, ida, idb = ac[:, c0] + 1j * ac[:, c0 + 1], \
                ac[:, c0 + 2] + 1j * ac[:, c0 + 3], ac[:, c0 + 4] + 1j * ac[:, c0 + 5]
            id_a = -dc[:, 1 + 2 * i]           # current into the drain
            id_diode = -dc[:, 2 + 2 * i]      # zero at VGS = VDS = 0
            gm = -ida.real
            gds = -idb.real - gm
            cgg = ig.imag / omega
            if np.any(cgg <= 0) or np.any(id_a <= 0) or np.any(id_diode[1:] <= 0):
                raise SimError(f"{dev} {corner} L={l_um}: a current or Cgg "
                               "came out with the wrong sign")
            tab[l_um] = {"id": id_a, "gm": gm, "gds": gds, "cgg": cgg,
                         "id_diode": id_diode}
        out[dev] = tab
    return out


def write_gmid_csv(path, dev, corner, tab, cmd):
    lines = [
        f"# generated by gatvo/gmid.py ({cmd}); do not edit",
        f"# sky130_fd_pr__{dev}, section {corner} of the kit's combined "
        f"sky130.lib.spice, {CORNER_TEMP_C[corner]:g} C, W = {WIDTH_UM:g} um "
        f"(one finger), |VDS| = {VDS_V} V, body on source",
        "# id_a: dc drain current; gm_s, gds_s: from an .ac at 1 MHz at the "
        "terminals of the kit's subcircuit; ft_hz = gm / (2 pi Cgg) with Cgg "
        "the imaginary gate admittance / omega at 1 MHz, drain source and "
        "body ac-grounded",
    ]
    if dev.startswith("p"):
        lines.append("# pfet: vgs_v, id_a and id_per_w are magnitudes "
                     "(|VGS|, |ID|; VDS = -0.9 V)")
    lines.append("l_um,vgs_v,id_a,id_per_w_a_per_um,gm_s,gm_over_id_per_v,"
                 "gds_s,ft_hz")
    for l_um in LENGTHS_UM:
        r = tab[l_um]
        for s, v in enumerate(tab["vgs"]):
            idd, gm, gds, cgg = r["id"][s], r["gm"][s], r["gds"][s], r["cgg"][s]
            lines.append(f"{l_um:g},{v:.2f},{idd:.6e},{idd / WIDTH_UM:.6e},"
                         f"{gm:.6e},{gm / idd:.6g},{gds:.6e},"
                         f"{gm / (2 * math.pi * cgg):.6e}")
    path.write_text("\n".join(lines) + "\n")


def vgs_at_density(vgs, id_a, ua_per_um):
    """|VGS| where |ID|/W reaches ua_per_um (log interpolation); None if never."""
    target = ua_per_um * 1e-6 * WIDTH_UM
    above = np.nonzero(id_a >= target)[0]
    if len(above) == 0 or above[0] == 0:
        return None
    s = above[0]
    y0, y1 = math.log(id_a[s - 1]), math.log(id_a[s])
    return float(vgs[s - 1] + (vgs[s] - vgs[s - 1])
                 * (math.log(target) - y0) / (y1 - y0))


# --------------------------------------------------------------------------
# delay table
# --------------------------------------------------------------------------

RING_NODES = ("o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n")


def ring_deck(points, cell, tag):
    """One deck for a list of (vbn, cload_ff, tstop, tmax) points."""
    lines = [f"delay_cell ring table, {tag}",
             f".lib {MODEL_LIB} tt",
             f".include {cell}",
             ".temp 27",
             f"Vdd vdd 0 {VDD_V}",
             f"Vddr vddr 0 {VDD_V}",
             f"Vbn vbn 0 {points[0][0]}",
             f"Vcas vcas 0 {points[0][0] + VCAS_ABOVE_VBN_V}",
             "X1 vdd 0 vbp vbn vcas o4n o4p o1p o1n delay_cell",
             "X2 vdd 0 vbp vbn vcas o1p o1n o2p o2n delay_cell",
             "X3 vdd 0 vbp vbn vcas o2p o2n o3p o3n delay_cell",
             "X4 vdd 0 vbp vbn vcas o3p o3n o4p o4n delay_cell",
             "* replica: input fully on, outn on vbp (own supply source)",
             "XR vddr 0 vbp vbn vcas vddr 0 xro vbp delay_cell"]
    lines += [f"CL{n} {n} 0 0" for n in RING_NODES]
    lines.append("Ik o1n o1p pulse(0 100u 0.2n 20p 20p 0.3n 1)")
    lines += control_head()
    for m, (vbn, cl, tstop, tmax) in enumerate(points):
        lines.append(f"alter vbn dc = {vbn:g}")
        lines.append(f"alter vcas dc = {vbn + VCAS_ABOVE_VBN_V:g}")
        lines += [f"alter cl{n} = {cl * 1e-15:g}" for n in RING_NODES]
        lines += [f"tran {tmax:g} {tstop:g} 0 {tmax:g}",
                  f"wrdata {tag}_{m}.txt v(o4p) v(o4n) i(vdd) v(vbp) i(vddr)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising_crossings(t, x, hyst):
    """Times where x rises through 0, each counted only after x < -hyst."""
    out = []
    armed = False
    for s in range(1, len(x)):
        if x[s] < -hyst:
            armed = True
        elif armed and x[s - 1] < 0 <= x[s]:
            out.append(t[s - 1] + (t[s] - t[s - 1]) * (-x[s - 1]) / (x[s] - x[s - 1]))
            armed = False
    return np.array(out)


def last_period(data):
    """Period of the last whole cycle of a run, or None (under 3 crossings)."""
    tc = rising_crossings(data[:, 0], data[:, 1] - data[:, 2], RING_HYST_V)
    return float(tc[-1] - tc[-2]) if len(tc) >= 3 else None


def analyse_ring(data, tmax):
    """Settled figures of one run, or None."""
    t, p, n, idd, vbp = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    tc = rising_crossings(t, p - n, RING_HYST_V)
    if len(tc) < 3:
        return None
    per = np.diff(tc)
    amp = np.array([np.ptp(p[(t >= a) & (t <= b)]) for a, b in zip(tc[:-1], tc[1:])])
    ok = (np.abs(amp - amp[-1]) <= RING_SETTLE_TOL * amp[-1]) & \
         (np.abs(per - per[-1]) <= RING_SETTLE_TOL * per[-1])
    bad = np.nonzero(~ok)[0]
    k0 = bad[-1] + 1 if len(bad) else 0
    nper = len(per) - k0
    if nper < RING_MIN_PERIODS or tmax > per[-1] / 200:
        return None
    t0, t1 = tc[k0], tc[-1]
    w = (t >= t0) & (t <= t1)
    tw = t[w]

    def mean(y):
        yw = y[w]
        return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw))
                     / (tw[-1] - tw[0]))

    f = nper / (t1 - t0)
    return {"f_hz": f, "tail_a": -mean(idd) / 4.0, "vbp_v": mean(vbp),
            "swing_v": float(np.ptp(p[w])), "periods": nper,
            "replica_a": -mean(data[:, 5])}


def ring_runs(plan, cell, work, tag):
    """Run {key: (tstop, tmax)} in one ngspice call; return {key: data}."""
    keys = sorted(plan, key=lambda k: (k[1], k[0]))
    points = [(k[0], k[1]) + plan[k] for k in keys]
    for m in range(len(points)):
        (work / f"{tag}_{m}.txt").unlink(missing_ok=True)
    run_ngspice(ring_deck(points, cell, tag), tag, work)
    return {k: read_rows(work / f"{tag}_{m}.txt", 6) for m, k in enumerate(keys)}


def estimate_periods(probe):
    """Period estimate at every (vbn, cload) from the probe at the end loads.

    The delay is linear in the node capacitance, so the period is
    interpolated linearly in cload between the two probed loads; where the
    loaded probe did not oscillate, its ratio to the unloaded period is
    taken from the nearest vbn that has both.
    """
    c0, c1 = RING_CLOAD_FF[0], RING_CLOAD_FF[-1]
    ratios = {v: probe[(v, c1)] / probe[(v, c0)] for v in RING_VBN_V
              if probe[(v, c0)] and probe[(v, c1)]}
    est = {}
    for v in RING_VBN_V:
        t0 = probe[(v, c0)]
        if t0 is None:
            continue
        if probe[(v, c1)] is not None:
            t1 = probe[(v, c1)]
        elif ratios:
            near = min(ratios, key=lambda u: abs(u - v))
            t1 = t0 * ratios[near]
        else:
            continue
        for c in RING_CLOAD_FF:
            est[(v, c)] = t0 + (t1 - t0) * (c - c0) / (c1 - c0)
    return est


def run_delay_table(cell, work):
    """Probe run, then measuring runs until every point has settled."""
    ends = (RING_CLOAD_FF[0], RING_CLOAD_FF[-1])
    probe = ring_runs({(v, c): (RING_PROBE_TSTOP_S, RING_PROBE_TMAX_S)
                       for c in ends for v in RING_VBN_V}, cell, work, "ring_probe")
    est = estimate_periods({k: last_period(d) for k, d in probe.items()})
    todo = {}
    for v in RING_VBN_V:
        for c in RING_CLOAD_FF:
            per = est.get((v, c))
            # no period seen: one long run at the probe's step
            todo[(v, c)] = ((RING_WINDOW_PERIODS * per, per / RING_STEPS_PER_PERIOD)
                            if per else (4 * RING_PROBE_TSTOP_S, RING_PROBE_TMAX_S))
    done = {}
    for run in range(1, RING_RUNS + 1):
        if not todo:
            break
        data = ring_runs(todo, cell, work, f"ring_run{run}")
        again = {}
        for k, d in data.items():
            res = analyse_ring(d, todo[k][1])
            per = last_period(d)
            if res is not None:
                done[k] = res
            elif run < RING_RUNS and per is not None:
                again[k] = (max(2 * todo[k][0], (RING_WINDOW_PERIODS + 10) * per),
                            per / RING_STEPS_PER_PERIOD)
            else:
                done[k] = None
        todo = again
    return done


def write_delay_csv(path, table, cell, cmd):
    rel = os.path.relpath(cell, REPO)
    lines = [
        f"# generated by gatvo/gmid.py ({cmd}); do not edit",
        f"# delay_cell from {rel} in a four-stage ring (stage 4 crossed back "
        f"to stage 1), tt, 27 C, VDD {VDD_V} V",
        "# cload_ff: an ideal capacitor added on every output node, on top of "
        "the cell's own wire loads; vbn fixed; vbp from a replica delay_cell "
        "with its input fully on and its outn tied to vbp (no capacitor on "
        "vbp); a 100 uA, 0.3 ns current pulse between o1n and o1p starts the "
        "ring",
        f"# f over >= {RING_MIN_PERIODS} periods after amplitude and period "
        f"settle to {RING_SETTLE_TOL:.0%}; td_ps = 1/(2*4*f); tail_ua = mean "
        "ring supply current / 4; vbp_v = mean vbp; swing_v = peak-to-peak "
        "of o4p; nan: no settled oscillation in the runs made",
        "vbn_v,vbp_v,tail_ua,cload_ff,f_mhz,td_ps,swing_v",
    ]
    for cl in RING_CLOAD_FF:
        for vbn in RING_VBN_V:
            r = table[(vbn, cl)]
            if r is None:
                lines.append(f"{vbn:.2f},nan,nan,{cl:g},nan,nan,nan")
                continue
            lines.append(f"{vbn:.2f},{r['vbp_v']:.4f},{r['tail_a'] * 1e6:.2f},"
                         f"{cl:g},{r['f_hz'] / 1e6:.2f},"
                         f"{1e12 / (8 * r['f_hz']):.2f},{r['swing_v']:.4f}")
    path.write_text("\n".join(lines) + "\n")


# --------------------------------------------------------------------------

SUMMARY_L_UM = (0.15, 0.5)
SUMMARY_UA_PER_UM = (1.0, 10.0, 25.0)


def density_figures(results):
    """[(device, corner, L, uA/um, |VGS| at |VDS| = 0.9 V, |VGS| diode)]."""
    rows = []
    for dev in DEVICES:
        for l_um in SUMMARY_L_UM:
            for dens in SUMMARY_UA_PER_UM:
                for corner, res in results.items():
                    tab = res[dev]
                    rows.append((dev, corner, l_um, dens,
                                 vgs_at_density(tab["vgs"], tab[l_um]["id"], dens),
                                 vgs_at_density(tab["vgs"], tab[l_um]["id_diode"], dens)))
    return rows


def write_summary_csv(path, rows, cmd):
    lines = [f"# generated by gatvo/gmid.py ({cmd}); do not edit",
             f"# |VGS| where |ID|/W reaches ua_per_um, W = {WIDTH_UM:g} um, "
             f"body on source: at |VDS| = {VDS_V} V and diode-connected "
             "(VDS = VGS); tt at 27 C, ss at -20 C, ff at 85 C",
             "device,corner,temp_c,l_um,ua_per_um,vgs_vds09_v,vgs_diode_v"]
    fmt = lambda v: f"{v:.3f}" if v is not None else "nan"
    for dev, corner, l_um, dens, v_sat, v_dio in rows:
        lines.append(f"{dev},{corner},{CORNER_TEMP_C[corner]:g},{l_um:g},"
                     f"{dens:g},{fmt(v_sat)},{fmt(v_dio)}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def summary_gmid(rows, corners):
    print(f"|VGS| (V) at |ID|/W, W = {WIDTH_UM:g} um: at |VDS| = {VDS_V} V / "
          "diode-connected [design review's checked figure, diode]")
    print(f"{'device':10} {'L um':>5} {'uA/um':>5}" + "".join(
        f"  {c + ' ' + format(CORNER_TEMP_C[c], 'g') + ' C':>20}" for c in corners))
    fmt = lambda v: f"{v:.3f}" if v is not None else " none"
    worst, missing = 0.0, []
    for dev in DEVICES:
        for l_um in SUMMARY_L_UM:
            for dens in SUMMARY_UA_PER_UM:
                line = f"{dev:10} {l_um:5g} {dens:5g}"
                for corner in corners:
                    r = next(r for r in rows if r[:4] == (dev, corner, l_um, dens))
                    cell = f"{fmt(r[4])}/{fmt(r[5])}"
                    fact = REVIEW_FACTS.get((dev, corner, l_um, dens))
                    if fact is not None:
                        cell += f" [{fact:.2f}]"
                        if r[5] is None:
                            missing.append((dev, corner, l_um, dens))
                        elif abs(r[5] - fact) > abs(worst):
                            worst = r[5] - fact
                    line += f"  {cell:>20}"
                print(line)
    checked = [k for k in REVIEW_FACTS if k[1] in corners]
    if missing:
        print("no figure for the review's checked points: "
              + ", ".join(map(str, missing)))
    if checked:
        verdict = "within" if abs(worst) <= REVIEW_TOL_V else "OUTSIDE"
        print(f"review's checked figures: largest difference {worst * 1e3:+.0f} mV "
              f"({verdict} {REVIEW_TOL_V * 1e3:.0f} mV)")


def summary_delay(table):
    print("ring of four delay cells, tt 27 C, VDD 1.8 V, no added load:")
    for vbn in RING_VBN_V:
        r = table[(vbn, 0.0)]
        if r is None:
            print(f"  vbn {vbn:.2f} V: no settled oscillation")
        else:
            print(f"  vbn {vbn:.2f} V: tail {r['tail_a'] * 1e6:6.1f} uA, "
                  f"vbp {r['vbp_v']:.3f} V, f {r['f_hz'] / 1e6:7.1f} MHz, "
                  f"td {1e12 / (8 * r['f_hz']):5.1f} ps, "
                  f"swing {r['swing_v']:.3f} V, replica {r['replica_a'] * 1e6:.0f} uA"
                  f" ({r['periods']} periods)")
    missing = [k for k, r in table.items() if r is None]
    if missing:
        print("no settled oscillation at (vbn V, cload fF): "
              + ", ".join(f"({a:g}, {b:g})" for a, b in sorted(missing)))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", type=Path, required=True,
                    help="folder for the CSV tables")
    ap.add_argument("--work", type=Path, default=REPO / "build" / "gmid",
                    help="scratch folder for decks, logs and raw data")
    ap.add_argument("--cell", type=Path, default=REPO / "ip" / "delay_cell.sp",
                    help="delay cell netlist to include")
    ap.add_argument("--corners", nargs="+", default=list(CORNER_TEMP_C),
                    choices=list(CORNER_TEMP_C), help="gm/ID corners")
    ap.add_argument("--part", choices=("all", "gmid", "delay"), default="all")
    ap.add_argument("--summary", type=Path,
                    help="also write the |VGS|-at-density figures to this CSV")
    args = ap.parse_args(argv)
    cmd = "python3 gatvo/gmid.py " + " ".join(
        sys.argv[1:] if argv is None else argv)

    if not MODEL_LIB.is_file():
        sys.exit(f"model library not found: {MODEL_LIB}")
    cell = args.cell.resolve()
    if args.part in ("all", "delay") and not cell.is_file():
        sys.exit(f"delay cell not found: {cell}")
    args.out.mkdir(parents=True, exist_ok=True)
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    t_start = time.monotonic()
    # The three gm/ID corners and the delay table are independent ngspice
    # runs on one thread each, with their own files in the work folder:
    # they run side by side, and the tables are written in a fixed order.
    try:
        with ThreadPoolExecutor(max_workers=len(args.corners) + 1) as pool:
            gm_jobs = ({c: pool.submit(run_gmid, c, work) for c in args.corners}
                       if args.part in ("all", "gmid") else {})
            delay_job = (pool.submit(run_delay_table, cell, work)
                         if args.part in ("all", "delay") else None)
            if gm_jobs:
                results = {}
                for corner, job in gm_jobs.items():
                    results[corner] = job.result()
                    for dev in DEVICES:
                        write_gmid_csv(args.out / f"gmid_{dev}_{corner}.csv", dev,
                                       corner, results[corner][dev], cmd)
                rows = density_figures(results)
                summary_gmid(rows, args.corners)
                if args.summary:
                    write_summary_csv(args.summary, rows, cmd)
            if delay_job is not None:
                table = delay_job.result()
                write_delay_csv(args.out / "delay_cell_tt.csv", table, cell, cmd)
                summary_delay(table)
    except SimError as err:
        sys.exit(f"gmid.py: {err}")
    print(f"tables in {args.out} ({time.monotonic() - t_start:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
