"""Known-answer and refusal tests of gatvo.measure.

Every waveform is built here and written into pytest's tmp_path in ngspice's
wrdata layout (a "time value" pair of columns per vector, %.8e).
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gatvo.measure import (MeasureError, crossings, duty, jitter, read_wrdata, sample, supply_sensitivity,
                           time_mean, window)

ROOT = Path(__file__).resolve().parents[1]
T0 = 2.5e-9  # nominal period, s (400 MHz)
A = 0.02  # period modulation depth: P(n) = T0 (1 + A sin(2 pi n / K))
VCM, AMP = 1.2, 0.4  # output common mode and differential amplitude, V


def write_wrdata(path, t, *vectors):
    np.savetxt(path, np.column_stack([c for v in vectors for c in (t, v)]), fmt="%.8e")
    return path


def modulated_edges(K, cycles):
    """Rising edges t(n) whose periods are T0 (1 + A sin(2 pi n / K)), n = 0 .. K*cycles - 1."""
    n = np.arange(K * cycles)
    return T0 / 3 + np.concatenate(([0.0], np.cumsum(T0 * (1 + A * np.sin(2 * np.pi * n / K)))))


def sine_through(edges, dt=T0 / 100):
    """A differential sine whose phase is 2 pi n at t(n), linear between edges."""
    ext = np.concatenate(([edges[0] - T0], edges, [edges[-1] + T0]))
    t = np.arange(edges[0] - 0.6 * T0, edges[-1] + 0.4 * T0, dt)
    d = AMP * np.sin(np.interp(t, ext, 2 * np.pi * np.arange(-1, ext.size - 1)))
    return t, VCM + d / 2, VCM - d / 2


def analytic(K, cycles):
    """Exact PJ and APJ sample deviations (over M-1) of the modulated periods."""
    M = K * cycles
    pj = A * T0 * np.sqrt(M / (2 * (M - 1)))  # j(n) = A T0 sin(2 pi n/K), whole cycles
    # dj(n) = 2 A T0 sin(pi/K) cos(2 pi (n + 1/2)/K), n = 0 .. M-2: whole cycles less n = M-1
    c, c2 = 2 * A * T0 * np.sin(np.pi / K), np.cos(np.pi / K) ** 2
    apj = c * np.sqrt((M / 2 - c2 - c2 / (M - 1)) / (M - 2))
    return pj, apj


def within(x, ref, rel=0.01):
    return abs(x / ref - 1) <= rel


CASES = [(8, 2), (5, 12)]  # (K, cycles): 16 and 60 periods


@pytest.fixture(params=CASES, ids=lambda c: f"K{c[0]}x{c[1]}")
def modulated(request, tmp_path):
    K, cycles = request.param
    edges = modulated_edges(K, cycles)
    t, outp, outn = sine_through(edges)
    return K, cycles, edges, write_wrdata(tmp_path / "ring.txt", t, outp, outn)


def test_jitter_matches_analytic(modulated):
    K, cycles, edges, path = modulated
    t, (outp, outn) = read_wrdata(path)
    r = jitter(t, outp - outn)
    pj, apj = analytic(K, cycles)
    assert r.periods.size == K * cycles
    assert r.T == pytest.approx(T0, rel=1e-4)
    assert within(r.pj_sigma, pj)
    assert within(r.apj_sigma, apj)
    # a factor of 2 either way fails the same check
    assert not within(2 * r.pj_sigma, pj) and not within(r.pj_sigma / 2, pj)
    assert not within(2 * r.apj_sigma, apj) and not within(r.apj_sigma / 2, apj)


def test_edges_are_the_rising_crossings(modulated):
    *_, edges, path = modulated
    t, (outp, outn) = read_wrdata(path)
    assert np.max(np.abs(jitter(t, outp - outn).edges - edges)) < 1e-4 * T0


def test_swapped_edge_would_fail(modulated):
    """Falling crossings (rising of -d) give other edges and miss the analytic sigmas."""
    K, cycles, edges, path = modulated
    t, (outp, outn) = read_wrdata(path)
    falling = crossings(t, -(outp - outn))
    assert np.min(np.abs(falling[:, None] - edges[None, :])) > 0.4 * T0
    r = jitter(t, -(outp - outn))
    pj, apj = analytic(K, cycles)
    assert not within(r.pj_sigma, pj)
    assert not within(r.apj_sigma, apj)


def test_swapped_sign_would_fail(modulated, tmp_path):
    """outn - outp: the same file with the two vectors exchanged misses the analytic sigmas."""
    K, cycles, edges, path = modulated
    t, (outp, outn) = read_wrdata(path)
    t, (p, n) = read_wrdata(write_wrdata(tmp_path / "swapped.txt", t, outn, outp))
    r = jitter(t, p - n)
    pj, apj = analytic(K, cycles)
    assert not within(r.pj_sigma, pj)
    assert not within(r.apj_sigma, apj)


def test_sample_deviation_is_over_m_minus_1(tmp_path):
    """With 16 periods, a deviation over M (ddof=0) is 3% low and fails the 1% check."""
    K, cycles = CASES[0]
    t, outp, outn = sine_through(modulated_edges(K, cycles))
    d = outp - outn
    r = jitter(t, d)
    pj, apj = analytic(K, cycles)
    assert within(r.pj_sigma, pj) and within(r.apj_sigma, apj)
    j = r.periods - r.T
    assert not within(j.std(ddof=0), pj)
    assert not within(np.diff(j).std(ddof=0), apj)


def test_hysteresis_counts_one_edge_a_period():
    """Noise of 2% of the amplitude crosses zero several times at each edge; one counts."""
    edges = modulated_edges(8, 2)
    t, outp, outn = sine_through(edges, dt=T0 / 400)
    d = outp - outn + 0.02 * AMP * np.random.default_rng(11).standard_normal(t.size)
    assert np.count_nonzero((d[:-1] < 0) & (d[1:] >= 0)) > 1.5 * edges.size
    r = jitter(t, d)
    assert r.periods.size == edges.size - 1
    assert np.max(np.abs(r.edges - edges)) < 0.05 * T0


def test_window_selects_edges(tmp_path):
    edges = modulated_edges(8, 4)
    t, outp, outn = sine_through(edges)
    tw, (p, n) = window(t, [outp, outn], edges[2] - 0.3 * T0, edges[14] + 0.3 * T0)
    r = jitter(tw, p - n)
    assert r.periods.size == 12
    assert r.T == pytest.approx(np.mean(np.diff(edges[2:15])), rel=1e-5)


def test_ten_periods_pass_nine_refused():
    t, p, n = sine_through(T0 * np.arange(11))
    assert jitter(t, p - n).periods.size == 10
    t, p, n = sine_through(T0 * np.arange(10))
    with pytest.raises(MeasureError, match="9 whole periods .* at least 10"):
        jitter(t, p - n)


def clock(D, start, periods=20, tr=60e-12, vdd=1.8, dt=10e-12):
    """A CMOS square wave of duty D at vdd/2, linear edges of tr; starts `start` periods into a cycle."""
    k = np.arange(-1, periods + 2)
    s = (k - start) * T0  # rising midpoints
    f = s + D * T0  # falling midpoints
    bt = np.column_stack([s - tr / 2, s + tr / 2, f - tr / 2, f + tr / 2]).ravel()
    bv = np.tile([0.0, vdd, vdd, 0.0], k.size)
    t = np.arange(0, periods * T0, dt)
    return t, np.interp(t, bt, bv)


@pytest.mark.parametrize("D", [0.4, 0.6])
@pytest.mark.parametrize("start", [0.2, 0.7], ids=["starts-high", "starts-low"])
def test_duty_of_known_square(D, start, tmp_path):
    t, v = clock(D, start)
    vdd = 1.8
    path = write_wrdata(tmp_path / "clk.txt", t, np.full_like(v, 0.9), v)
    t, vectors = read_wrdata(path)
    assert duty(t, vectors[1], vdd) == pytest.approx(D, abs=1e-4)


def ring_run(c=0.0, grow=0.0, periods=24, dt=T0 / 200, reg=3e-3, ripple=20e-3, D=0.5):
    """One run at the setting: d = AMP (env(t) sin(wt) + c), env rising by `grow` over the first
    8 periods to 1; rep - vbp = reg + ripple sin(wt + 1); clk of duty D."""
    t = np.arange(0, periods * T0, dt)
    w = 2 * np.pi / T0
    env = np.minimum(1.0, 1 - grow + grow * t / (8 * T0))
    d = AMP * (env * np.sin(w * t) + c)
    vbp = np.full_like(t, 0.7)
    rep = vbp + reg + ripple * np.sin(w * t + 1)
    tc, v = clock(D, 0.3, periods=periods, dt=dt)
    return t, np.interp(t, tc, v), VCM + d / 2, VCM - d / 2, rep, vbp


def ring_duty_of(c):
    return 0.5 + np.arcsin(c) / np.pi  # sin(wt) + c > 0


@pytest.mark.parametrize("c, D", [(0.1, 0.46), (-0.1, 0.54)], ids=["ring-high-clk-low", "ring-low-clk-high"])
def test_sample_known_answers(c, D):
    t, clk, outp, outn, rep, vbp = ring_run(c=c, D=D)
    r = sample(t, clk, outp - outn, rep, vbp, 1.8)
    assert r.ring_duty == pytest.approx(ring_duty_of(c), abs=2e-4)
    assert r.clk_duty == pytest.approx(D, abs=2e-4)
    assert r.conv_duty_err == pytest.approx(D - ring_duty_of(c), abs=3e-4)
    # a swapped order (ring less clk) would have the other sign
    assert np.sign(r.conv_duty_err) == np.sign(D - ring_duty_of(c)) != 0
    # the 20 mV ripple at the ring's frequency averages out over whole periods; 3 mV stays
    assert r.reg_err == pytest.approx(3e-3, abs=2e-5)
    assert r.settled_swing == pytest.approx(2 * AMP, rel=1e-3)
    assert r.swing_ratio == pytest.approx(1.0, abs=1e-3) and r.started


def test_sample_regulation_sign_and_scale():
    t, clk, outp, outn, rep, vbp = ring_run(reg=-5e-3)
    assert sample(t, clk, outp - outn, rep, vbp, 1.8).reg_err == pytest.approx(-5e-3, abs=2e-5)
    # vbp - rep, the swapped difference, reads +5 mV: the order is held
    assert sample(t, clk, outp - outn, vbp, rep, 1.8).reg_err == pytest.approx(5e-3, abs=2e-5)


def test_time_mean_over_part_periods_is_not_the_answer():
    """Averaged over a window that is not whole periods, the ripple leaves a bias."""
    t = np.arange(0, 10 * T0, T0 / 200)
    x = 3e-3 + 20e-3 * np.sin(2 * np.pi * t / T0 + 1)
    assert time_mean(t, x, T0, 9 * T0) == pytest.approx(3e-3, abs=1e-6)
    assert abs(time_mean(t, x, T0, 9.25 * T0) - 3e-3) > 2e-4


@pytest.mark.parametrize("grow, started", [(0.05, True), (0.2, False)])
def test_sample_swing_ratio(grow, started):
    """The amplitude rises to its settled value over 8 periods from 1 - grow of it."""
    t, clk, outp, outn, rep, vbp = ring_run(grow=grow)
    r = sample(t, clk, outp - outn, rep, vbp, 1.8)
    # least swing: the first whole period, T0 to 2 T0 (the crossing at 0 is not counted), whose
    # peaks at 1.25 and 1.75 T0 average an envelope of 1 - grow + grow * 1.5/8
    assert r.swing_ratio == pytest.approx(1 - grow + grow * 1.5 / 8, abs=2e-3)
    assert r.started is started


def test_sample_refuses_a_ring_that_never_ran():
    t, clk, outp, outn, rep, vbp = ring_run()
    quiet = 1e-6 * np.random.default_rng(5).standard_normal(t.size)
    with pytest.raises(MeasureError, match="never leaves its hysteresis band"):
        sample(t, clk, quiet, rep, vbp, 1.8)


@pytest.mark.parametrize(
    "freqs",
    [[412e6, 400e6, 396e6], [396e6, 400e6, 412e6], [400e6, 412e6, 396e6, 405e6]],
    ids=["fmax-first", "fmin-first", "extremes-inside"],
)
def test_supply_sensitivity(freqs):
    assert supply_sensitivity(freqs, 400e6) == pytest.approx(16e6 / 400e6)


# refusals


def test_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n  \n"], ids=["zero-bytes", "blank-lines"])
def test_refuses_empty_file(text, tmp_path):
    (tmp_path / "e.txt").write_text(text)
    with pytest.raises(MeasureError, match="empty file"):
        read_wrdata(tmp_path / "e.txt")


def test_refuses_empty_column(tmp_path):
    (tmp_path / "c.txt").write_text(" 0.0 1.0 0.0 2.0\n 1e-12 1.0 1e-12\n")
    with pytest.raises(MeasureError, match=r"c.txt:2: 3 columns where line 1 has 4"):
        read_wrdata(tmp_path / "c.txt")


def test_refuses_empty_window(modulated):
    t, vectors = read_wrdata(modulated[-1])
    with pytest.raises(MeasureError, match="fewer than 2 samples from 1 to 2"):
        window(t, vectors, 1.0, 2.0)
    with pytest.raises(MeasureError, match="empty window"):
        window(t, vectors, 2e-9, 1e-9)


@pytest.mark.parametrize("bad", ["abc", "1.0.0", "nan", "inf"])
def test_refuses_garbled_value(bad, tmp_path):
    (tmp_path / "g.txt").write_text(f" 0.0 1.0 0.0 2.0\n 1e-12 {bad} 1e-12 2.0\n")
    with pytest.raises(MeasureError, match=r"g.txt:2: (not a number|value not finite)"):
        read_wrdata(tmp_path / "g.txt")


def test_refuses_odd_column_count(tmp_path):
    (tmp_path / "o.txt").write_text(" 0.0 1.0 0.0 2.0 0.0\n 1e-12 1.0 1e-12 2.0 1e-12\n")
    with pytest.raises(MeasureError, match="5 columns; wrdata writes a .time, value. pair"):
        read_wrdata(tmp_path / "o.txt")


def test_refuses_single_scale_layout(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    np.savetxt(tmp_path / "s.txt", np.column_stack([t, t + 1, t + 2, t + 3]), fmt="%.8e")
    with pytest.raises(MeasureError, match="time columns .* differ"):
        read_wrdata(tmp_path / "s.txt")


def test_refuses_time_going_back(tmp_path):
    (tmp_path / "b.txt").write_text(" 0 1 0 2\n 2e-12 1 2e-12 2\n 1e-12 1 1e-12 2\n")
    with pytest.raises(MeasureError, match="time goes backwards at sample 3"):
        read_wrdata(tmp_path / "b.txt")


def test_refuses_1uV_noise():
    rng = np.random.default_rng(20240601)
    t = np.arange(20000) * T0 / 100
    with pytest.raises(MeasureError, match="never leaves its hysteresis band"):
        jitter(t, 1e-6 * rng.standard_normal(t.size))


def test_refuses_stuck_clock():
    t = np.arange(1000) * 1e-11
    with pytest.raises(MeasureError, match="never leaves its hysteresis band"):
        duty(t, np.zeros_like(t), 1.8)


def test_refuses_bad_sv_inputs():
    with pytest.raises(MeasureError, match="at least 2 finite"):
        supply_sensitivity([400e6], 400e6)
    with pytest.raises(MeasureError, match="at least 2 finite"):
        supply_sensitivity([400e6, float("nan")], 400e6)
    with pytest.raises(MeasureError, match="positive centre frequency"):
        supply_sensitivity([400e6, 401e6], 0.0)


# command line


def cli(*args):
    return subprocess.run([sys.executable, "-m", "gatvo.measure", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, check=False)


def test_cli_jitter(modulated):
    K, cycles, edges, path = modulated
    p = cli("jitter", path)
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert [ln.split(" = ")[0] for ln in lines] == ["pj_sigma_ps", "apj_sigma_ps", "period_ns", "periods"]
    got = dict(ln.split(" = ") for ln in lines)
    pj, apj = analytic(K, cycles)
    assert within(float(got["pj_sigma_ps"]), pj * 1e12)
    assert within(float(got["apj_sigma_ps"]), apj * 1e12)
    assert float(got["period_ns"]) == pytest.approx(2.5, rel=1e-4)
    assert got["periods"] == str(K * cycles)


def test_cli_jitter_window_and_ps_scale(tmp_path):
    edges = modulated_edges(8, 4)
    t, outp, outn = sine_through(edges)
    path = write_wrdata(tmp_path / "ps.txt", t * 1e12, outp, outn)
    p = cli("jitter", path, "--scale-ps", "--from", (edges[2] - 0.3 * T0) * 1e12, "--to", (edges[14] + 0.3 * T0) * 1e12)
    assert p.returncode == 0, p.stderr
    assert "periods = 12" in p.stdout.splitlines()


def test_cli_duty(tmp_path):
    t, v = clock(0.4, 0.2)
    d = np.sin(t)
    path = write_wrdata(tmp_path / "clk.txt", t, VCM + d, VCM - d, v)
    p = cli("duty", path, "--vdd", 1.8, "--col", 3)
    assert (p.returncode, p.stdout, p.stderr) == (0, "duty_pct = 40.00\n", "")


def test_cli_sample(tmp_path):
    t, clk, outp, outn, rep, vbp = ring_run(c=0.1, D=0.46)
    p = cli("sample", write_wrdata(tmp_path / "s.txt", t, clk, outp, outn, rep, vbp), "--vdd", 1.8)
    assert p.returncode == 0, p.stderr
    got = dict(ln.split(" = ") for ln in p.stdout.splitlines())
    assert list(got) == ["duty_pct", "started", "swing_ratio", "settled_swing_v", "reg_err_mv",
                         "ring_duty_pct", "conv_duty_err_pct"]
    assert got["duty_pct"] == "46.00" and got["started"] == "1"
    assert float(got["reg_err_mv"]) == pytest.approx(3.0, abs=0.02)
    assert float(got["conv_duty_err_pct"]) == pytest.approx(100 * (0.46 - ring_duty_of(0.1)), abs=0.03)


@pytest.mark.parametrize("case", ["missing", "noise", "one-vector", "col-out-of-range", "sample-four-vectors"])
def test_cli_refusals_print_no_figure(case, tmp_path):
    t = np.arange(2000) * T0 / 100
    noise = 1e-6 * np.random.default_rng(7).standard_normal(t.size)
    args = {
        "missing": ("jitter", tmp_path / "absent.txt"),
        "noise": ("jitter", write_wrdata(tmp_path / "n.txt", t, VCM + noise, VCM - noise)),
        "one-vector": ("jitter", write_wrdata(tmp_path / "1.txt", t, VCM + noise)),
        "col-out-of-range": ("duty", write_wrdata(tmp_path / "2.txt", t, noise, noise), "--vdd", 1.8, "--col", 3),
        "sample-four-vectors": ("sample", write_wrdata(tmp_path / "4.txt", t, noise, noise, noise, noise),
                                "--vdd", 1.8),
    }[case]
    p = cli(*args)
    assert p.returncode != 0
    assert p.stdout == ""
    assert p.stderr.startswith("gatvo.measure: ")
