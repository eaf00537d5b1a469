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
import ladder_devices as ld  # noqa: E402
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
    return {k.strip(): float(v) for k, v in (ln.split(" = ") for ln in stdout.splitlines() if " = " in ln)}


def write_raw(path, names, data, flags="real"):
    """A file as ngspice's `write` makes it with filetype=binary: header, then doubles point by point."""
    data = np.asarray(data, float)
    head = ["Title: test", "Date: today", "Plotname: test", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    head += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    with open(path, "wb") as fh:
        fh.write(("\n".join(head) + "\nBinary:\n").encode())
        fh.write(data.astype("<f8").tobytes())


def write_sat_tr(path, t, waves):
    """sat_tr.raw: time, then @DEV[vds] and @DEV[vdsat] of each (dev, vds, vdsat) in `waves`."""
    names, cols = ["time"], [t]
    for dev, vds, vdsat in waves:
        names += [f"v(@{dev}[vds])", f"v(@{dev}[vdsat])"]
        cols += [vds, vdsat]
    write_raw(path, names, np.column_stack(cols))


def write_sat_list(path, devs):
    lines = ["* generated (test)", ".control"]
    lines += [f"set sat_devs = ( {'$sat_devs ' if i else ''}{d} )" for i, d in enumerate(devs)]
    path.write_text("\n".join(lines + [".endc"]) + "\n")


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


def fine_grid(t_end, seed=2, h_max=2e-9):
    """An uneven grid with ngspice's tmax: steps of 0.5 to 2 ns."""
    steps = np.random.default_rng(seed).uniform(h_max / 4, h_max, int(2 * t_end / h_max))
    t = np.concatenate(([0], np.cumsum(steps)))
    return np.append(t[t < t_end], t_end)


def test_im3_cli_names(tmp_path):
    t = fine_grid(15e-6)
    write(tmp_path / "im3_a.dat", t, two_tone(t))
    write(tmp_path / "im3_b.dat", t, 2 * two_tone(t, im3_dbc=-40.0))
    devs = ["m.xdut.xlad.xn5.xga.xs1.msky130_fd_pr__nfet_01v8", "m.xdut.xlad.xn1.xl.xp1.msky130_fd_pr__pfet_01v8"]
    write_sat_list(tmp_path / "list.inc", devs)
    one = np.ones_like(t)
    write_sat_tr(tmp_path / "sat_tr.raw", t, [(devs[0], 0.5 * one, 0.2 * one), (devs[1], 0.4 * one, 0.3 * one)])
    p = run_cli(tmp_path, "im3", "--sat-list", str(tmp_path / "list.inc"), "im3_a.dat:im3_dbc",
                "im3_b.dat:im3_1vpp_dbc")
    assert p.returncode == 0, p.stderr
    fig = figures(p.stdout)
    assert set(fig) == {"im3_dbc", "im3_vppd", "im3_1vpp_dbc", "im3_1vpp_vppd", "hf_spur_dbc", "hf_spur_mhz",
                        "hf_spur_1vpp_dbc", "hf_spur_1vpp_mhz", "sat_margin_peak_mv"}
    assert fig["im3_dbc"] == pytest.approx(-46.0, abs=0.02)
    assert fig["im3_1vpp_dbc"] == pytest.approx(-40.0, abs=0.02)
    assert fig["hf_spur_dbc"] < -100                          # two tones and their products only
    assert fig["sat_margin_peak_mv"] == pytest.approx(100.0, rel=1e-9)
    assert "sat_margin_peak_mv at xn1.xl.xp1" in p.stdout
    write_sat_list(tmp_path / "list.inc", devs + ["m.xdut.xlad.xn2.xl.xc1.msky130_fd_pr__pfet_01v8_lvt"])
    p = run_cli(tmp_path, "im3", "--sat-list", str(tmp_path / "list.inc"), "im3_a.dat:im3_dbc")
    assert p.returncode != 0 and "1 missing" in p.stderr and p.stdout == ""
    (tmp_path / "sat_tr.raw").unlink()
    p = run_cli(tmp_path, "im3", "--sat-list", str(tmp_path / "list.inc"), "im3_a.dat:im3_dbc")
    assert p.returncode != 0 and "no such file" in p.stderr and p.stdout == ""


# ---------------------------------------------------------------- im3: spurs above 10 MHz
@pytest.mark.parametrize("f_sp", [58e6, 58.1e6, 123e6])        # on a bin, between bins, near the top
def test_hf_spur_known_oscillation(f_sp):
    """An oscillation 40 dB under the tones, beside a larger component at 9 MHz that is out of band."""
    t = fine_grid(15e-6)
    v = two_tone(t) + 0.125 * 1e-2 * np.sin(2 * np.pi * f_sp * t + 0.3) + 0.125 * 0.1 * np.sin(2 * np.pi * 9e6 * t)
    r = post.im3_from_wave(t, v, spur=True)
    assert r["hf_spur_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert r["hf_spur_mhz"] == pytest.approx(f_sp / 1e6, abs=0.21)
    assert r["f_top_mhz"] >= 125
    assert r["im3_dbc"] == pytest.approx(-46.0, abs=0.05)      # leakage of a spur between bins: 0.02 dB


def test_hf_spur_against_the_smaller_tone_and_twice_the_amplitude():
    t = fine_grid(15e-6, seed=5)
    a1, a2 = 0.125, 0.0625                                     # tone 2 is 6 dB under tone 1
    v = (a1 * np.sin(2 * np.pi * 1e6 * t) + a2 * np.sin(2 * np.pi * 1.2e6 * t)
         + 2 * 1e-3 * a2 * np.sin(2 * np.pi * 70e6 * t))        # -60 dB + 6 dB under the smaller tone
    r = post.im3_from_wave(t, v, spur=True)
    assert r["hf_spur_dbc"] == pytest.approx(-60 + 20 * np.log10(2), abs=0.05)


def test_hf_spur_refuses_a_coarse_transient():
    t = fine_grid(15e-6, h_max=4e-9)                           # dr's tran 4n: 62.5 MHz at 4 points a period
    with pytest.raises(PostError, match="not 100 MHz"):
        post.im3_from_wave(t, two_tone(t), spur=True)
    assert post.im3_from_wave(t, two_tone(t))["im3_dbc"] == pytest.approx(-46.0, abs=0.02)


# ---------------------------------------------------------------- saturation margins
def test_sat_margin_known_worst_in_both_orders():
    rows = [("a", 0.50, 0.20), ("b", 0.30, 0.25), ("c", 0.90, 0.10)]
    for r in (rows, rows[::-1]):
        m, dev = post.sat_margin(r)
        assert dev == "b" and m == pytest.approx(0.05, abs=1e-12)   # not 0.1, 0.025 or -0.05
    m, dev = post.sat_margin(rows + [("d", 0.10, 0.25)])            # out of saturation: negative
    assert dev == "d" and m == pytest.approx(-0.15, abs=1e-12)
    with pytest.raises(PostError, match="not positive"):           # a convention with vdsat < 0
        post.sat_margin([("p", -0.5, -0.2)])
    with pytest.raises(PostError, match="no devices"):
        post.sat_margin([])


def test_read_sat_op_and_refusals(tmp_path):
    f = tmp_path / "sat_op.txt"
    f.write_text("* device vds vdsat\nm.xdut.xlad.xn1.xgi.xm1.msky130_fd_pr__nfet_01v8_lvt 0.4 0.1\n"
                 "m.xdut.xlad.xn1.xl.xp1.msky130_fd_pr__pfet_01v8 0.35 0.2\n")
    rows = post.read_sat_op(f)
    m, dev = post.sat_margin(rows)
    assert m == pytest.approx(0.15) and post.short_name(dev) == "xn1.xl.xp1"
    with pytest.raises(PostError, match="no such file"):
        post.read_sat_op(tmp_path / "none.txt")
    f.write_text("* only a comment\n")
    with pytest.raises(PostError, match="empty"):
        post.read_sat_op(f)
    f.write_text("m.x 0.4\n")
    with pytest.raises(PostError, match="expected NAME VDS VDSAT"):
        post.read_sat_op(f)
    f.write_text("m.x 0.4 abc\n")
    with pytest.raises(PostError, match="unparsable"):
        post.read_sat_op(f)


def test_sat_list_and_device_check(tmp_path):
    write_sat_list(tmp_path / "l.inc", ["m.a", "m.b"])
    assert post.read_sat_list(tmp_path / "l.inc") == ["m.a", "m.b"]
    post.check_devices(["m.b", "m.a"], ["m.a", "m.b"])
    with pytest.raises(PostError, match="1 missing"):
        post.check_devices(["m.a"], ["m.a", "m.b"])
    with pytest.raises(PostError, match="1 not listed"):
        post.check_devices(["m.a", "m.b", "m.c"], ["m.a", "m.b"])
    with pytest.raises(PostError, match="twice"):
        post.check_devices(["m.a", "m.a", "m.b"], ["m.a", "m.b"])
    (tmp_path / "e.inc").write_text(".control\n.endc\n")
    with pytest.raises(PostError, match="no sat_devs"):
        post.read_sat_list(tmp_path / "e.inc")


def test_sat_margin_wave_settled_window(tmp_path):
    """Device b dips deepest before 10 us (ignored: not settled), then least at a known instant."""
    t = fine_grid(15e-6, seed=7)
    one = np.ones_like(t)
    a = ("m.a", 0.5 + 0.1 * np.sin(2 * np.pi * 1e6 * t), 0.2 * one)      # least 0.2 V
    q = 0.1 * (t - 12.5e-6) ** 2 / (2.5e-6) ** 2
    b = ("m.b", 0.35 + q - 0.8 * (t < 10e-6), 0.2 - 0.5 * q)               # 0.15 V at 12.5 us
    for order in ([a, b], [b, a]):
        write_sat_tr(tmp_path / "s.raw", t, order)
        m, dev, t_min, devs = post.sat_margin_wave(*post.read_raw(tmp_path / "s.raw"))
        assert dev == "m.b" and sorted(devs) == ["m.a", "m.b"]
        assert m == pytest.approx(0.15, abs=1e-4) and t_min == pytest.approx(12.5e-6, abs=0.05e-6)
    # one device is missing its vdsat; a vector that is no device's; time not first
    write_raw(tmp_path / "s.raw", ["time", "v(@m.a[vds])"], np.column_stack((t, one)))
    with pytest.raises(PostError, match="lacks vds or vdsat"):
        post.sat_margin_wave(*post.read_raw(tmp_path / "s.raw"))
    write_raw(tmp_path / "s.raw", ["time", "v(outp)"], np.column_stack((t, one)))
    with pytest.raises(PostError, match="is not @NAME"):
        post.sat_margin_wave(*post.read_raw(tmp_path / "s.raw"))
    write_raw(tmp_path / "s.raw", ["v(@m.a[vds])", "time"], np.column_stack((one, t)))
    with pytest.raises(PostError, match="not time"):
        post.sat_margin_wave(*post.read_raw(tmp_path / "s.raw"))


def test_read_raw_refusals(tmp_path):
    d = np.arange(12.0).reshape(4, 3)
    write_raw(tmp_path / "r.raw", ["time", "a", "b"], d)
    names, data = post.read_raw(tmp_path / "r.raw")
    assert names == ["time", "a", "b"] and np.array_equal(data, d)
    blob = (tmp_path / "r.raw").read_bytes()
    (tmp_path / "r.raw").write_bytes(blob[:-8])                   # cut short
    with pytest.raises(PostError, match="cut short"):
        post.read_raw(tmp_path / "r.raw")
    write_raw(tmp_path / "r.raw", ["time", "a", "b"], d, flags="complex")
    with pytest.raises(PostError, match="real vectors expected"):
        post.read_raw(tmp_path / "r.raw")
    (tmp_path / "r.raw").write_text("Title: x\nValues:\n 0 1\n")
    with pytest.raises(PostError, match="Binary"):
        post.read_raw(tmp_path / "r.raw")
    (tmp_path / "r.raw").write_bytes(b"")
    with pytest.raises(PostError, match="empty"):
        post.read_raw(tmp_path / "r.raw")
    with pytest.raises(PostError, match="no such file"):
        post.read_raw(tmp_path / "none.raw")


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


NOISE_DEVS = {                                  # a device of each class, with its white density (V/rtHz)
    "onoise.m.xdut.xlad.xn1.xgt.xtf.msky130_fd_pr__nfet_01v8_lvt": ("triodes", 10e-9),
    "onoise.m.xdut.xlad.xn1.xgt.xm1.msky130_fd_pr__nfet_01v8_lvt": ("pairs", 20e-9),
    "onoise.m.xdut.xlad.xn1.xgt.xs1.msky130_fd_pr__nfet_01v8": ("sinks", 30e-9),
    "onoise_r.xdut.xlad.xn1.xgt.xrs1.x0.rbody": ("sinks", 40e-9),
    "onoise.m.xdut.xlad.xn1.xl.xp1.msky130_fd_pr__pfet_01v8": ("loads", 25e-9),
    "onoise.m.xdut.xlad.xn1.xl.xc1.msky130_fd_pr__pfet_01v8_lvt": ("cascodes", 5e-9),
    "onoise_r.xdut.xlad.xn1.xcm.xr1.x0.rbody": ("cmfb", 15e-9),
    "onoise.m.xdut.xbias.xn0.msky130_fd_pr__nfet_01v8": ("bias", 2e-9),
    "onoise.m.xdut.xlad.xn1.xgi.xs1.msky130_fd_pr__nfet_01v8": ("gm_in", 35e-9),
    "onoise_rl": ("other", 12e-9),
}


def noise_plot(f, devs=NOISE_DEVS, extra=0.0):
    """(names, data) of a .noise plot with a summary: per-device totals and a generator of each
    (which must not count twice), onoise_spectrum their power sum (plus `extra` V/rtHz unlisted)."""
    names, cols = ["frequency", "inoise_spectrum"], [f, np.full_like(f, 1e-9)]
    for n, (_, d) in devs.items():
        names += [n, n + (".id" if n.startswith("onoise.") else "_thermal")]
        cols += [np.full_like(f, d), np.full_like(f, d)]
    total = np.sqrt(sum(d * d for _, d in devs.values()) + extra ** 2)
    names.append("onoise_spectrum")
    cols.append(np.full_like(f, total))
    return names, np.column_stack(cols)


def test_device_totals_and_classes():
    names, _ = noise_plot(sweep(50, 10e3, 3e6))
    assert sorted(post.device_totals(names)) == sorted(NOISE_DEVS)
    cells = {"xdut": "hound_ladder", "xdut.xlad": "ladder", "xdut.xlad.xn1": "integ1", "xdut.xbias": "bias",
             "xdut.xlad.xn1.xgi": "gm_in", "xdut.xlad.xn1.xgt": "gm_pair", "xdut.xlad.xn1.xl": "gm_load",
             "xdut.xlad.xn1.xcm": "cmfb", "xdut.xmas": "master", "xdut.xlad.xn2": "integ2",
             "xdut.xlad.xn2.xga": "gm_half"}
    for n, (c, _) in NOISE_DEVS.items():
        assert post.noise_class(n[7:], cells, ld.role) == c, n
    assert post.noise_class("m.xdut.xlad.xn2.xga.xk2.msky130_fd_pr__nfet_01v8_lvt", cells, ld.role) == "cascodes"
    assert post.noise_class("m.xdut.xmas.xq1.msky130_fd_pr__nfet_01v8", cells, ld.role) == "other"
    assert post.noise_class("shold", cells, ld.role) == "other"
    with pytest.raises(PostError, match="no known role"):
        post.noise_class("m.xdut.xlad.xn2.xga.xq1.msky130_fd_pr__nfet_01v8", cells, ld.role)


def test_noise_split_known_classes():
    f = sweep(50, 10e3, 3e6)
    cells, role = post._ladder_cells()              # the project's hierarchy: xn1 holds xgi, xgt, xl, xcm
    out, pct, total = post.noise_split(*noise_plot(f), cells, role)
    bw = np.sqrt(2e6 - 10e3)
    want = {}
    for c, d in NOISE_DEVS.values():
        want[c] = want.get(c, 0) + d * d
    for c in post.NOISE_CLASSES:
        assert out[c] == pytest.approx(np.sqrt(want[c]) * bw, rel=1e-6), c   # power sums: not 2x, not amplitudes
    assert pct == pytest.approx(100, abs=1e-6)
    assert total == pytest.approx(np.sqrt(sum(want.values())) * bw, rel=1e-6)
    # a device that the total holds but the plot misses: 1.5 % of the power
    miss = np.sqrt(0.015 / 0.985 * sum(want.values()))
    with pytest.raises(PostError, match="add up to"):
        post.noise_split(*noise_plot(f, extra=miss), cells, role)
    post.noise_split(*noise_plot(f, extra=miss / 2), cells, role)          # 0.4 %: within 1 %
    with pytest.raises(PostError, match="class bias"):
        post.noise_split(*noise_plot(f, {k: v for k, v in NOISE_DEVS.items() if v[0] != "bias"}), cells, role)
    names, data = noise_plot(f)
    with pytest.raises(PostError, match="per-device"):
        post.noise_split(["frequency", "onoise_spectrum"], data[:, [0, -1]], cells, role)
    with pytest.raises(PostError, match="does not cover"):
        post.noise_split(names, data[f < 1.9e6], cells, role)


def test_dr_cli(tmp_path):
    f = sweep(50, 10e3, 20e6)
    write(tmp_path / "noise.dat", f, np.full_like(f, 100e-9))      # 100 nV/rtHz, white
    write_raw(tmp_path / "noise_dev.raw", *noise_plot(f))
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
    p2 = sum(d * d for _, d in NOISE_DEVS.values())
    assert fig["noise_sinkload_pct"] == pytest.approx(100 * (30e-9 ** 2 + 40e-9 ** 2 + 25e-9 ** 2) / p2, rel=1e-5)
    assert fig["noise_sum_pct"] == pytest.approx(100, abs=1e-4)
    assert fig["noise_gm_in_uv"] == pytest.approx(35e-9 * np.sqrt(2e6 - 10e3) * 1e6, rel=1e-5)
    assert {f"noise_{c}_uv" for c in post.NOISE_CLASSES} <= set(fig)
    (tmp_path / "noise_dev.raw").unlink()
    p = run_cli(tmp_path, "dr", "noise.dat", "dr_*.dat")
    assert p.returncode != 0 and "no such file" in p.stderr and p.stdout == ""


# ---------------------------------------------------------------- the device list's generator
def cell_dir(tmp_path, integ2_extra=""):
    """The project's cells and fixture in a copy, integ2 with an added instance line."""
    (tmp_path / "cells").mkdir(parents=True)
    (tmp_path / "benches").mkdir()
    for p in (ROOT / "cells").glob("*.spice"):
        text = p.read_text()
        if p.name == "integ2.spice" and integ2_extra:
            text = text.replace(".ends integ2", integ2_extra + "\n.ends integ2")
        (tmp_path / "cells" / p.name).write_text(text)
    shutil.copy(ROOT / "benches" / "fixture.inc", tmp_path / "benches")
    cells = ld.read_cells(sorted((tmp_path / "cells").glob("*.spice")))
    paths = ld.cell_paths(cells, "hound_ladder", ld.top_instance(tmp_path / "benches" / "fixture.inc"))
    return cells, paths


INNER = {m: "m" + m for m in ld.MOS_MODELS}


def test_generator_follows_the_instance_lists(tmp_path):
    cells, paths = cell_dir(tmp_path / "a")
    base = ld.saturated(cells, paths, "xdut.xlad", INNER)
    assert len(base) == len(set(base)) and base
    assert not any(".xt" in d for d in base)                            # no triodes
    assert "m.xdut.xlad.xn2.xl.xc1.msky130_fd_pr__pfet_01v8_lvt" in base
    assert not any(".xmas." in d or ".xcm." in d for d in base)        # the ladder's gm cells and loads only
    # one more gm_half on node 2: its pairs, sinks and cascodes join the list
    half = [n for n, sub in cells["gm_half"] if sub in ld.MOS_MODELS and not n.startswith("xt")]
    line = "xgz vss ap an op on " + " ".join(["vtune", "vtc0", "vtc1", "vtc2", "vtc3", "vbn", "vbnc"]) + " gm_half"
    cells2, paths2 = cell_dir(tmp_path / "b", line)
    more = ld.saturated(cells2, paths2, "xdut.xlad", INNER)
    assert sorted(set(more) - set(base)) == sorted(
        f"m.xdut.xlad.xn2.xgz.{n}.m{dict(cells['gm_half'])[n]}" for n in half)
    # a MOS of no known role in a gm cell stops it
    cells["gm_half"] = cells["gm_half"] + [("xq9", "sky130_fd_pr__nfet_01v8")]
    with pytest.raises(ld.NetlistError, match="no known role"):
        ld.saturated(cells, paths, "xdut.xlad", INNER)


def test_generator_reads_continuations_and_refuses_garble(tmp_path):
    p = tmp_path / "c.spice"
    p.write_text("* a cell\n.subckt a x y\nxm1 x y 0 0 sky130_fd_pr__nfet_01v8\n+ w=1 l=1\n"
                 "xb x y b_cell n=2\n.ends a\n.subckt b_cell p q\n.ends b_cell\n")
    cells = ld.read_cells([p])
    assert cells == {"a": [("xm1", "sky130_fd_pr__nfet_01v8"), ("xb", "b_cell")], "b_cell": []}
    assert ld.cell_paths(cells, "a", "xt") == {"xt": "a", "xt.xb": "b_cell"}
    p.write_text(".subckt a x y\nxm1 x y 0 0 sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(ld.NetlistError, match="not closed"):
        ld.read_cells([p])
    p.write_text("xdut a b hound_ladder\nxdut2 a b hound_ladder\n")
    with pytest.raises(ld.NetlistError, match="2 instances"):
        ld.top_instance(p)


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


def test_lock_en_from_file(tmp_path):
    """The power-up bench: en's edge read from its waveform, a run of 25 us after it."""
    t_en, tau = 30.1e-6, 2e-6
    t = np.linspace(0, t_en + 25e-6, 11000)
    write(tmp_path / "en.dat", t, np.interp(t, [0, t_en - 0.5e-9, t_en + 0.5e-9, 1], [0, 0, 1.8, 1.8]))
    write(tmp_path / "lock.dat", t, np.where(t < t_en, 1.3, 1.3 + 0.2 * (1 - np.exp(-(t - t_en) / tau))))
    p = run_cli(tmp_path, "lock", "--en", "en.dat", "--run-us", "25", "lock.dat")
    assert p.returncode == 0, p.stderr
    figs = dict(line.split(" = ") for line in p.stdout.splitlines())
    assert float(figs["t_en_us"]) == pytest.approx(t_en * 1e6, abs=1e-3)
    assert float(figs["lock_us"]) == pytest.approx(tau * np.log(0.2 / 2e-3) * 1e6, abs=0.02)
    p = run_cli(tmp_path, "lock", "--en", "en.dat", "lock.dat")
    assert p.returncode != 0 and "before en + 40 us" in p.stderr and p.stdout == ""


def test_en_edge_refuses_no_edge_and_two():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(post.PostError, match="no rising edge"):
        post.en_edge(t, 0 * t)
    pulses = np.where((t > 2e-6) & (t < 4e-6) | (t > 6e-6), 1.8, 0.0)
    with pytest.raises(post.PostError, match="one edge expected"):
        post.en_edge(t, pulses)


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
* apart: a MOS for the saturation files (level 1: vds 1.8 - 10k x 45 uA, vdsat 0.3 V)
vdd vdd 0 1.8
vg g 0 dc 0.8 sin(0.8 0.05 1meg)
rd vdd d 10k
m1 d g 0 0 nch w=10u l=1u
.model nch nmos level=1 vto=0.5 kp=100u
.control
set num_threads=1
set sat_devs = ( m1 )
op
echo "* device vds vdsat (V)" > sat_op.txt
foreach d $sat_devs
  let svds = 0
  let svdsat = 0
  let svds = @{{$d}}[vds]
  let svdsat = @{{$d}}[vdsat]
  echo "$d $&svds $&svdsat" >> sat_op.txt
end
ac dec 50 10k 20meg
wrdata ac.dat mag(v(outp,outn))
wrdata acc.dat v(outp,outn)
save v(outp) v(outn)
set sat_vecs = ( )
foreach d $sat_devs
  save @{{$d}}[vds] @{{$d}}[vdsat]
  set sat_vecs = ( $sat_vecs @{{$d}}[vds] @{{$d}}[vdsat] )
end
tran 5n 20u
wrdata im3_a.dat v(outp,outn)
wrdata two.dat v(outp) v(outn)
set filetype=binary
write sat_tr.raw $sat_vecs
delete all
noise v(outp) vp dec 50 10k 20meg 1
wrdata noise.dat noise1.onoise_spectrum
setplot noise1
write noise_dev.raw
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")
def test_real_ngspice_deck(tmp_path):
    c = 1 / (2 * np.pi * 1e3 * 2e6)
    (tmp_path / "rc.cir").write_text(DECK.format(c=f"{c:.6e}"))
    subprocess.run(["ngspice", "-b", "rc.cir"], cwd=tmp_path, capture_output=True, check=True)
    write_sat_list(tmp_path / "list.inc", ["m1"])

    p = run_cli(tmp_path, "ac", "--sat-list", str(tmp_path / "list.inc"))
    assert p.returncode == 0, p.stderr
    fig = figures(p.stdout)
    assert fig["sat_margin_mv"] == pytest.approx((1.8 - 10e3 * 0.5 * 1e-3 * 0.3 ** 2 - 0.3) * 1e3, rel=1e-4)
    assert "sat_margin_mv at m1" in p.stdout
    assert fig["dc_gain_db"] == pytest.approx(-10 * np.log10(1 + (10e3 / 2e6) ** 2), abs=1e-4)
    g10k = -10 * np.log10(1 + (10e3 / 2e6) ** 2)
    assert fig["edge_mhz"] == pytest.approx(2 * np.sqrt(10 ** ((0.5 - g10k) / 10) - 1), rel=1e-3)
    assert fig["ripple_db"] == pytest.approx(0.5, abs=1e-4)
    assert fig["atten_6m_db"] == pytest.approx(10 + g10k, abs=1e-3)

    p = run_cli(tmp_path, "ac", "--sat-list", str(tmp_path / "list.inc"), "acc.dat")   # complex: f, re, im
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

    names, data = post.read_raw(tmp_path / "noise_dev.raw")   # per-device totals add up to the output's
    devs = post.device_totals(names)
    assert len(devs) >= 3 and not any(n.endswith(("_thermal", ".id", "_id")) for n in devs)
    power = sum(data[:, names.index(n)] ** 2 for n in devs)
    assert np.allclose(power, data[:, names.index("onoise_spectrum")] ** 2, rtol=1e-9)

    names, data = post.read_raw(tmp_path / "sat_tr.raw")      # 1 MHz, 50 mV at the gate: vds falls most
    m, dev, t_min, _ = post.sat_margin_wave(names, data, settle=10e-6)
    vov = 0.35                                                # at the gate's crest
    assert dev == "m1" and m == pytest.approx(1.8 - 10e3 * 0.5e-3 * vov ** 2 - vov, abs=2e-3)


def test_lock_never_within_band_reports_the_run_as_a_bound():
    # vtune still ringing 5 mV at the end: no instant qualifies, so the lock time is the whole run
    # after en (40 us) and never_locked = 1: a miss of the 20 us limit, never a pass
    t = np.linspace(0, 41e-6, 41001)
    v = 1.25 + 5e-3 * np.cos(2 * np.pi * 2e6 * t)      # ends on a crest, 5 mV out
    r = post.lock_time(t, v, t_en=1e-6)
    assert r["never_locked"] == 1
    assert abs(r["lock_us"] - 40.0) < 1e-6


def test_generated_device_list_is_current(tmp_path):
    """benches/ladder_devices.inc as the generator writes it from today's cells (rerun it if not)."""
    ld.main(str(ROOT), str(tmp_path / "l.inc"))
    assert (tmp_path / "l.inc").read_text() == (ROOT / "benches" / "ladder_devices.inc").read_text()
    assert post.read_sat_list(tmp_path / "l.inc") == post.read_sat_list(post.SAT_LIST)
