"""Known-answer tests of benches/post.py, and one real ngspice run through wrdata."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402
from post import PostError  # noqa: E402


def sweep(per_decade=50, f1=10e3, f2=20e6):
    """The points of ngspice's `ac dec N f1 f2`."""
    return f1 * 10 ** (np.arange(int(round(np.log10(f2 / f1) * per_decade)) + 1) / per_decade)


def cheby_gain_db(f, order=5, ripple=0.5, edge=2e6):
    """Analytic gain of the Chebyshev type I prototype: 1 / sqrt(1 + eps^2 T_n^2(f/edge))."""
    x = np.asarray(f) / edge
    tn = np.where(x <= 1, np.cos(order * np.arccos(np.minimum(x, 1))),
                  np.cosh(order * np.arccosh(np.maximum(x, 1))))
    return -10 * np.log10(1 + (10 ** (ripple / 10) - 1) * tn ** 2)


def write(path, *cols):
    """A file as `wrdata` writes it: (scale, value) pairs of columns."""
    np.savetxt(path, np.column_stack(cols), fmt="% .8e")


def run_cli(tmp_path, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), *args],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(stdout):
    return {k.strip(): float(v) for k, v in (ln.split("=") for ln in stdout.splitlines())}


# ---------------------------------------------------------------- ac
@pytest.mark.parametrize("per_decade", [50, 100])
def test_band_edge_chebyshev(per_decade):
    f = sweep(per_decade)
    b, a = signal.cheby1(5, 0.5, 2 * np.pi * 2e6, analog=True)
    h = np.abs(signal.freqs(b, a, 2 * np.pi * f)[1])
    r = post.band_edge(f, h)
    assert r["edge_mhz"] == pytest.approx(2.0, rel=2e-3)
    assert r["ripple_db"] == pytest.approx(0.5, abs=0.01)
    assert r["valleys"] == 2
    atten = cheby_gain_db(10e3) - cheby_gain_db(6e6)            # relative to the 10 kHz point
    assert r["atten_6m_db"] == pytest.approx(atten, abs=0.01)


def test_band_edge_without_valley():
    """First-order low-pass: no valley, so the edge is the -0.5 dB point and ripple 0.5 dB."""
    f = sweep(50)
    fc = 2e6
    h = 1 / np.sqrt(1 + (f / fc) ** 2)
    r = post.band_edge(f, h)
    edge = fc * np.sqrt(10 ** 0.05 - 1)
    g10k = -10 * np.log10(1 + (10e3 / fc) ** 2)
    assert r["valleys"] == 0
    assert r["edge_mhz"] * 1e6 == pytest.approx(np.sqrt(10 ** ((0.5 - g10k) / 10) - 1) * fc, rel=1e-3)
    assert r["edge_mhz"] * 1e6 == pytest.approx(edge, rel=2e-3)
    assert r["ripple_db"] == pytest.approx(0.5, abs=1e-6)
    assert r["atten_6m_db"] == pytest.approx(10 * np.log10(10) + g10k, abs=1e-3)


def test_band_edge_refuses_bad_sweeps():
    f = sweep(50)
    h = 1 / np.sqrt(1 + (f / 2e6) ** 2)
    with pytest.raises(PostError, match="below 6e"):
        post.band_edge(f[f < 5e6], h[f < 5e6])
    with pytest.raises(PostError, match="not at 10000"):
        post.band_edge(f[1:], h[1:])
    with pytest.raises(PostError, match="never falls 3 dB"):
        post.band_edge(f, np.ones_like(f))


# ---------------------------------------------------------------- im3
def two_tone(t, a=0.125, im3_dbc=-46.0, seed=1):
    """Two equal tones at 1.0 and 1.2 MHz, products at 0.8 (the larger) and 1.4 MHz, an offset
    and a start-up transient that has died out by 10 us."""
    rng = np.random.default_rng(seed)
    p = a * 10 ** (im3_dbc / 20)
    ph = rng.uniform(0, 2 * np.pi, 4)
    return (a * np.cos(2 * np.pi * 1.0e6 * t + ph[0]) + a * np.cos(2 * np.pi * 1.2e6 * t + ph[1])
            + p * np.cos(2 * np.pi * 0.8e6 * t + ph[2]) + 0.5 * p * np.cos(2 * np.pi * 1.4e6 * t + ph[3])
            + 3e-3 + 0.2 * np.exp(-t / 0.5e-6))


def uneven_grid(t_end, seed=2):
    steps = np.random.default_rng(seed).uniform(1e-9, 12e-9, int(2 * t_end / 6.5e-9))
    t = np.concatenate(([0], np.cumsum(steps)))
    return np.append(t[t < t_end], t_end)


def test_im3_known_product_on_uneven_grid():
    t = uneven_grid(23.7e-6)                   # 2 whole periods after 10 us, ending at 23.7 us
    r = post.im3_from_wave(t, two_tone(t))
    assert r["periods"] == 2
    assert r["im3_dbc"] == pytest.approx(-46.0, abs=0.02)
    assert r["amps"][1.0e6] == pytest.approx(0.125, rel=1e-3)
    fine = np.linspace(23.7e-6 - 10e-6, 23.7e-6, 200001)
    assert r["vppd"] == pytest.approx(np.ptp(two_tone(fine)), rel=1e-3)


def test_im3_cut_short_transient_fails(tmp_path):
    t = uneven_grid(14e-6)                     # ends before 10 us + one 5 us period
    write(tmp_path / "im3_a.dat", t, two_tone(t))
    with pytest.raises(PostError, match="no whole 5 us period"):
        post.im3_from_wave(t, two_tone(t))
    p = run_cli(tmp_path, "im3", "im3_a.dat:im3_dbc")
    assert p.returncode != 0 and "no whole 5 us period" in p.stderr and p.stdout == ""


def test_im3_cli_names(tmp_path):
    t = uneven_grid(20e-6)
    write(tmp_path / "im3_a.dat", t, two_tone(t))
    write(tmp_path / "im3_b.dat", t, 2 * two_tone(t, im3_dbc=-40.0))
    p = run_cli(tmp_path, "im3", "im3_a.dat:im3_dbc", "im3_b.dat:im3_1vpp_dbc")
    assert p.returncode == 0, p.stderr
    fig = figures(p.stdout)
    assert set(fig) == {"im3_dbc", "im3_vppd", "im3_1vpp_dbc", "im3_1vpp_vppd"}
    assert fig["im3_dbc"] == pytest.approx(-46.0, abs=0.02)
    assert fig["im3_1vpp_dbc"] == pytest.approx(-40.0, abs=0.02)


# ---------------------------------------------------------------- dr
def test_swing_search_known_curve():
    a = -50.0                                   # IM3 = a + 40 log10(vppd): -40 dBc at 10^(1/4)
    runs = [(v, a + 40 * np.log10(v)) for v in (1.5, 0.5, 1.0, 2.0)]   # order must not matter
    swing, bounded = post.swing_search(runs)
    assert swing == pytest.approx(10 ** 0.25, rel=1e-9) and not bounded


def test_swing_search_bounded_and_too_large():
    swing, bounded = post.swing_search([(0.5, -70.0), (1.0, -58.0)])
    assert swing == 1.0 and bounded
    with pytest.raises(PostError, match="smaller runs"):
        post.swing_search([(0.5, -38.0), (1.0, -30.0)])


def test_integrate_noise_known_density():
    f = sweep(50, 10e3, 20e6)
    s0, fp = 1e-16, 1e6                         # one-pole density: integral is s0 fp atan(...)
    d = np.sqrt(s0 / (1 + (f / fp) ** 2))
    exact = np.sqrt(s0 * fp * (np.arctan(2e6 / fp) - np.arctan(10e3 / fp)))
    assert post.integrate_noise(f, d) == pytest.approx(exact, rel=1e-4)
    with pytest.raises(PostError, match="does not cover"):
        post.integrate_noise(f[f < 1.99e6], d[f < 1.99e6])


def test_dr_cli(tmp_path):
    f = sweep(50, 10e3, 20e6)
    write(tmp_path / "noise.dat", f, np.full_like(f, 100e-9))      # 100 nV/rtHz, white
    t = uneven_grid(20e-6)
    for i, (g, m) in enumerate([(1, -60.0), (2, -45.0), (4, -35.0)]):
        write(tmp_path / f"dr_{i}.dat", t, g * two_tone(t, im3_dbc=m))
    p = run_cli(tmp_path, "dr", "noise.dat", "dr_*.dat")
    assert p.returncode == 0, p.stderr
    fig = figures(p.stdout)
    noise = 100e-9 * np.sqrt(2e6 - 10e3)
    assert fig["noise_uvrms"] == pytest.approx(noise * 1e6, rel=1e-4)
    assert fig["swing_bounded"] == 0
    assert fig["dr_db"] == pytest.approx(20 * np.log10(fig["swing_vppd"] / 2 / np.sqrt(2) / noise), abs=1e-4)


# ---------------------------------------------------------------- lock
def test_lock_time_exponential():
    t = np.sort(np.concatenate((np.linspace(0, 41e-6, 3000), np.random.default_rng(3).uniform(0, 41e-6, 500))))
    vf, dv, tau, t_en = 0.9, 0.5, 2e-6, 1e-6
    v = np.where(t < t_en, vf - dv, vf - dv * np.exp(-(t - t_en) / tau))
    r = post.lock_time(t, v, t_en)
    assert r["lock_us"] == pytest.approx(tau * np.log(dv / 2e-3) * 1e6, abs=0.02)
    assert r["vtune_v"] == pytest.approx(vf, abs=1e-6)
    assert r["ripple_mvpp"] < 1e-3


def test_lock_drift_before_enable():
    """A start still moving: 3 mV/us over the microsecond before en gives +3 mV; a falling one -3."""
    t = np.linspace(0, 41e-6, 4101)
    for slope in (3e3, -3e3):
        v = np.where(t < 1e-6, 1.3 + slope * (t - 1e-6), 1.3 - 0.05 * (1 - np.exp(-(t - 1e-6) / 2e-6)))
        r = post.lock_time(t, v, 1e-6)
        assert r["drift_mv"] == pytest.approx(slope * 1e-6 * 1e3, abs=1e-6)
    v = np.full_like(t, 1.3)
    assert post.lock_time(t, v, 1e-6)["drift_mv"] == 0.0
    with pytest.raises(post.PostError):
        post.lock_time(t[t > 0.5e-6], v[t > 0.5e-6], 1e-6)


def test_lock_time_overshoot():
    """Ringing settle: the answer is found by brute force on a very fine grid."""
    def wave(t):
        x = np.maximum(t - 1e-6, 0)
        return 0.9 - 0.3 * np.exp(-x / 3e-6) * np.cos(2 * np.pi * x / 4e-6)
    fine = np.linspace(1e-6, 41e-6, 4_000_001)
    last_out = fine[np.nonzero(np.abs(wave(fine) - 0.9) > 2e-3)[0][-1]]
    t = np.linspace(0, 41e-6, 8201)
    r = post.lock_time(t, wave(t), 1e-6)
    assert r["lock_us"] == pytest.approx((last_out - 1e-6) * 1e6, abs=0.01)
    assert r["peak_mv"] == pytest.approx((wave(fine).max() - 0.9) * 1e3, rel=1e-3)


def test_lock_cut_short(tmp_path):
    t = np.linspace(0, 30e-6, 1000)
    write(tmp_path / "lock.dat", t, 0.9 + 0 * t)
    p = run_cli(tmp_path, "lock")
    assert p.returncode != 0 and "before en + 40 us" in p.stderr and p.stdout == ""


# ---------------------------------------------------------------- files
def test_missing_and_empty_and_garbled_files(tmp_path):
    p = run_cli(tmp_path, "ac")
    assert p.returncode != 0 and "no such file" in p.stderr and p.stdout == ""
    (tmp_path / "ac.dat").write_text("")
    p = run_cli(tmp_path, "ac")
    assert p.returncode != 0 and "empty" in p.stderr and p.stdout == ""
    (tmp_path / "ac.dat").write_text(" 1e4 1.0\n 2e4 nan?\n")
    with pytest.raises(PostError, match="unparsable"):
        post.read_wrdata(tmp_path / "ac.dat")


# ---------------------------------------------------------------- a real ngspice run
DECK = """\
* wrdata format check: RC low-pass, 2 MHz pole, differential
vp inp 0 dc 0.9 ac 0.5 sin(0.9 0.1 1meg)
vn inn 0 dc 0.9 ac -0.5 sin(0.9 -0.1 1.2meg)
r1 inp outp 1k
c1 outp 0 {c}
r2 inn outn 1k
c2 outn 0 {c}
.control
set num_threads=1
ac dec 50 10k 20meg
wrdata ac.dat mag(v(outp,outn))
wrdata acc.dat v(outp,outn)
tran 5n 20u
wrdata im3_a.dat v(outp,outn)
wrdata two.dat v(outp) v(outn)
noise v(outp) vp dec 50 10k 20meg
wrdata noise.dat noise1.onoise_spectrum
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")
def test_real_ngspice_deck(tmp_path):
    c = 1 / (2 * np.pi * 1e3 * 2e6)
    (tmp_path / "rc.cir").write_text(DECK.format(c=f"{c:.6e}"))
    subprocess.run(["ngspice", "-b", "rc.cir"], cwd=tmp_path, capture_output=True, check=True)

    p = run_cli(tmp_path, "ac")
    assert p.returncode == 0, p.stderr
    fig = figures(p.stdout)
    g10k = -10 * np.log10(1 + (10e3 / 2e6) ** 2)
    assert fig["edge_mhz"] == pytest.approx(2 * np.sqrt(10 ** ((0.5 - g10k) / 10) - 1), rel=1e-3)
    assert fig["ripple_db"] == pytest.approx(0.5, abs=1e-4)
    assert fig["atten_6m_db"] == pytest.approx(10 + g10k, abs=1e-3)

    p = run_cli(tmp_path, "ac", "acc.dat")                   # complex: f, re, im
    assert p.returncode != 0 and "3 columns" in p.stderr and p.stdout == ""

    t, v = post.read_wrdata(tmp_path / "im3_a.dat")
    two = np.loadtxt(tmp_path / "two.dat")                    # two vectors: t, v(outp), t, v(outn)
    assert two.shape[1] == 4 and np.array_equal(two[:, 0], t) and np.array_equal(two[:, 2], t)
    assert np.allclose(two[:, 1] - two[:, 3], v, atol=1e-7)
    assert np.array_equal(post.read_wrdata(tmp_path / "two.dat")[1], two[:, 1])
    r = post.im3_from_wave(t, v)
    assert r["im3_dbc"] < -80                                 # a linear circuit
    assert r["amps"][1.0e6] == pytest.approx(0.1 / np.sqrt(1 + 0.25), rel=1e-3)

    f, d = post.read_wrdata(tmp_path / "noise.dat")           # 1k from a source into C: 4kTR, one pole
    k, temp = 1.380649e-23, 300.15
    exact = np.sqrt(4 * k * temp * 1e3 * 2e6 * (np.arctan(1) - np.arctan(10e3 / 2e6)))
    assert post.integrate_noise(f, d) == pytest.approx(exact, rel=2e-3)


def test_lock_never_within_band_reports_the_run_as_a_bound():
    # vtune still ringing 5 mV at the end: no instant qualifies, so the lock time is the whole run
    # after en (40 us) and never_locked = 1: a miss of the 20 us limit, never a pass
    t = np.linspace(0, 41e-6, 41001)
    v = 1.25 + 5e-3 * np.cos(2 * np.pi * 2e6 * t)      # ends on a crest, 5 mV out
    r = post.lock_time(t, v, t_en=1e-6)
    assert r["never_locked"] == 1
    assert abs(r["lock_us"] - 40.0) < 1e-6
