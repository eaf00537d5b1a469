"""Post-processing of the hound-ladder benches: specification part 2, row by row.

Run from the project root after a deck, with SIGNOFF_DIR set to the deck's run folder:

    python3 benches/post.py ac   [ac.dat]
    python3 benches/post.py im3  [--settle-us 10] im3_a.dat:im3_dbc im3_b.dat:im3_1vpp_dbc
    python3 benches/post.py dr   [--settle-us 10] noise.dat dr_*.dat
    python3 benches/post.py lock [--t-en-us 1] [lock.dat]

Figures go to stdout as `name = value` lines, only once every figure of the subcommand is known.
Any missing, empty, short or unparsable file, or a rule that cannot be decided, exits with status 2
and a message on stderr; no figure is printed then.

File format (ngspice-45 `wrdata`, checked with small decks; tests/test_post.py runs one):
  - one row a point, numbers in %e with a leading blank, whitespace-separated, no header;
  - each real vector gives two columns (scale, value): `wrdata f v(a) v(b)` writes t a t b;
  - a complex vector gives three (scale, real, imaginary), so ac.dat must hold mag(...) alone
    (two columns, checked);
  - with `set wr_singlescale` the scale is written once (t a b); with `set wr_vecnames` a first line
    of names is written. Both are accepted: a non-numeric first line is skipped.
So column 0 is always the scale (time or frequency) and column 1 the first vector; this module reads
only those two. Deck lines (inside .control, after the analysis):
    ac dec 50 10k 20meg                        wrdata ac.dat mag(v(outp,outn))    (|H| if the
                                               differential source has ac magnitude 1)
    tran 2n 30u                                wrdata im3_a.dat v(outp,outn)
    noise v(outp,outn) vin dec 50 10k 20meg    wrdata noise.dat noise1.onoise_spectrum  (noise1:
                                               the run's first noise analysis)
    tran 5n 41u                                wrdata lock.dat v(vtune) v(vdd)
A noise sweep stops one step short of its stop frequency, so it must be asked past 2 MHz.
"""
import glob
import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal import find_peaks

T_IM3 = 5e-6                      # common period of the 1.0 and 1.2 MHz tones
F_TONES = (1.0e6, 1.2e6)          # fundamentals
F_PRODUCTS = (0.8e6, 1.4e6)       # 2f1-f2 and 2f2-f1
DT_RESAMPLE = 5e-9                # uniform grid for the DFT: 1000 points a period
OVERSAMPLE = 32                   # cubic-spline points per AC step: extrema between sweep points
PROMINENCE_DB = 1e-4              # a valley shallower than this is wrdata's 9-digit rounding, not ripple
REL = 1e-6                        # tolerance on sweep and run ends


class PostError(ValueError):
    """A file or a rule that gives no figure."""


def read_wrdata(path, ncols=None):
    """Columns 0 and 1 (scale, first vector) of an ngspice wrdata file; ncols: columns required."""
    if not os.path.isfile(path):
        raise PostError(f"{path}: no such file (did the deck run and write it?)")
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if lines and not _numeric(lines[0][0]):
        lines = lines[1:]                                   # wr_vecnames header
    if not lines:
        raise PostError(f"{path}: empty")
    if any(len(r) != len(lines[0]) for r in lines) or len(lines[0]) < 2:
        raise PostError(f"{path}: rows of unequal length or fewer than two columns")
    if ncols and len(lines[0]) != ncols:
        raise PostError(f"{path}: {len(lines[0])} columns where {ncols} are expected (one real vector: "
                        f"write mag(v(outp,outn)), not the complex vector)")
    try:
        a = np.array([[float(x) for x in r[:2]] for r in lines])
    except ValueError as e:
        raise PostError(f"{path}: unparsable ({e})") from None
    if not np.all(np.isfinite(a)):
        raise PostError(f"{path}: non-finite values")
    x, y = a[:, 0], a[:, 1]
    if len(x) > 1 and np.any(np.diff(x) < 0):
        raise PostError(f"{path}: the scale (column 0) is not increasing")
    return x, y


def _numeric(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


def _cross(x0, y0, x1, y1, level):
    """x where the straight line (x0,y0)-(x1,y1) reaches level."""
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


# ---------------------------------------------------------------- ac: band edge, ripple, attenuation
def band_edge(f, h, f_dc=10e3, f_att=6.0e6, design_ripple_db=0.5):
    """Band-edge, ripple and attenuation rule on |H| (linear) against f (Hz).

    g = 20 log10(|H|/|H(10 kHz)|). The ripple band runs from 10 kHz to the first -3 dB point
    (interpolated in log f). Its valleys are interior local minima (prominence >= 1e-4 dB). The
    rule runs on a cubic spline of g against log f, 32 points a sweep step, so extrema that fall
    between sweep points are found (dec 50 gives 0.5 dB ripple to 0.001 dB). Band edge: the highest f below the -3 dB point where g still
    reaches the deepest valley's level (or -0.5 dB with no valley), interpolated in log f.
    Ripple: highest gain minus deepest valley in the band; with no valley the -0.5 dB level that
    sets the edge stands for the valley (highest gain + 0.5 dB).
    """
    f, h = np.asarray(f, float), np.asarray(h, float)
    if len(f) < 3:
        raise PostError("AC sweep has fewer than three points")
    if abs(f[0] / f_dc - 1) > REL:
        raise PostError(f"AC sweep starts at {f[0]:.6g} Hz, not at {f_dc:.6g} Hz (the DC-gain point)")
    if np.any(h <= 0):
        raise PostError("AC data has |H| <= 0: the deck must write mag(v(outp,outn)), not the complex vector")
    if np.any(np.diff(f) <= 0):
        raise PostError("AC frequencies are not strictly increasing")
    if f[-1] < f_att * (1 - REL):
        raise PostError(f"AC sweep ends at {f[-1]:.6g} Hz, below {f_att:.6g} Hz")
    lf, g = np.log10(f), 20 * np.log10(h / h[0])
    spline = CubicSpline(lf, g)                      # refine the sampled curve 32x in log f
    x = np.append((lf[:-1, None] + np.diff(lf)[:, None] * np.arange(OVERSAMPLE) / OVERSAMPLE).ravel(), lf[-1])
    gx = spline(x)
    below = np.nonzero(gx <= -3.0)[0]
    if len(below) == 0:
        raise PostError("the gain never falls 3 dB within the sweep: no ripple band")
    i3 = below[0]
    lf3 = _cross(x[i3 - 1], gx[i3 - 1], x[i3], gx[i3], -3.0)
    # band: 10 kHz .. last point above -3 dB, then the -3 dB point itself
    lb, gb = np.append(x[:i3], lf3), np.append(gx[:i3], -3.0)
    valleys = gx[find_peaks(-gx[:i3 + 1], prominence=PROMINENCE_DB)[0]]
    level = valleys.min() if len(valleys) else -design_ripple_db
    j = np.nonzero(gb >= level)[0][-1]               # last band point at or above the level
    ledge = _cross(lb[j], gb[j], lb[j + 1], gb[j + 1], level)
    g_att = float(spline(np.log10(f_att)))
    return dict(edge_mhz=10 ** ledge / 1e6, ripple_db=gb.max() - level, atten_6m_db=-g_att,
                f3db_mhz=10 ** lf3 / 1e6, valleys=len(valleys), dc_gain_db=20 * np.log10(h[0]))


# ---------------------------------------------------------------- im3: two-tone intermodulation
def im3_from_wave(t, v, settle=10e-6, period=T_IM3, dt=DT_RESAMPLE):
    """IM3 (dBc) and peak-to-peak of a two-tone transient, over whole periods ending at its end.

    The window is the largest number of whole 5 us periods that ends at the last point and starts
    no earlier than `settle`. The wave is resampled on a uniform `dt` grid by a cubic spline and
    each tone's amplitude taken by an exact-bin DFT (no window: the bins fall on whole periods).
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    t, keep = np.unique(t[::-1], return_index=True)      # drop repeated times, keep the last value
    v = v[::-1][keep]
    if len(t) < 4:
        raise PostError("transient has fewer than four points")
    n = int(np.floor((t[-1] - settle) / period + REL))
    if n < 1:
        raise PostError(f"transient ends at {t[-1] * 1e6:.4g} us: no whole {period * 1e6:g} us period "
                        f"after the {settle * 1e6:g} us settle time")
    t0 = t[-1] - n * period
    if t0 < t[0] - REL * period:
        raise PostError(f"transient starts at {t[0] * 1e6:.4g} us, after the window start {t0 * 1e6:.4g} us")
    npts = int(round(n * period / dt))
    tu = t0 + np.arange(npts) * (n * period / npts)
    lo = max(np.searchsorted(t, t0) - 4, 0)
    vu = CubicSpline(t[lo:], v[lo:])(tu)
    amp = {fr: 2 / npts * abs(np.sum(vu * np.exp(-2j * np.pi * fr * (tu - t0))))
           for fr in F_TONES + F_PRODUCTS}
    fund = min(amp[fr] for fr in F_TONES)
    prod = max(amp[fr] for fr in F_PRODUCTS)
    if fund <= 0:
        raise PostError("no fundamental in the window")
    if prod <= 0:
        raise PostError("products are exactly zero: IM3 undefined")
    return dict(im3_dbc=20 * np.log10(prod / fund), vppd=vu.max() - vu.min(), periods=n, amps=amp)


# ---------------------------------------------------------------- dr: noise, swing, dynamic range
def integrate_noise(f, d, f1=10e3, f2=2e6):
    """RMS (V) of a noise density d (V/sqrt(Hz)) from f1 to f2, power-law between points."""
    f, d = np.asarray(f, float), np.asarray(d, float)
    if f[0] > f1 * (1 + REL) or f[-1] < f2 * (1 - REL):
        raise PostError(f"noise sweep {f[0]:.6g}..{f[-1]:.6g} Hz does not cover {f1:.6g}..{f2:.6g} Hz")
    if np.any(d <= 0) or np.any(np.diff(f) <= 0):
        raise PostError("noise file is not a positive density on increasing frequencies")
    ls = lambda x: np.interp(np.log(x), np.log(f), np.log(d * d))      # log S(f), log-log
    inside = (f > f1) & (f < f2)
    x = np.concatenate(([f1], f[inside], [f2]))
    s = np.exp(ls(x))
    a = np.log(s[1:] / s[:-1]) / np.log(x[1:] / x[:-1])                # S ~ f^a on each segment
    r = x[1:] / x[:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        seg = np.where(np.abs(a + 1) < 1e-9, s[:-1] * x[:-1] * np.log(r),
                       s[:-1] * x[:-1] * (r ** (a + 1) - 1) / (a + 1))
    return float(np.sqrt(np.sum(seg)))


def swing_search(runs, limit_dbc=-40.0):
    """Output vppd where IM3 first reaches the limit, from (vppd, im3_dbc) runs.

    Interpolates IM3 (dB) against log vppd between the two runs that bracket the limit. Returns
    (swing_vppd, bounded): bounded is True when no run reaches the limit and the swing is the
    largest run's vppd (a lower bound). Fails when the smallest run already exceeds the limit.
    """
    runs = sorted((float(a), float(b)) for a, b in runs)
    if not runs:
        raise PostError("no two-tone runs")
    if runs[0][1] > limit_dbc:
        raise PostError(f"the smallest run ({runs[0][0]:.4g} Vppd) already has IM3 {runs[0][1]:.2f} dBc "
                        f"> {limit_dbc:g} dBc: the bench must add smaller runs")
    for (v0, m0), (v1, m1) in zip(runs, runs[1:]):
        if m1 >= limit_dbc:
            return float(10 ** _cross(np.log10(v0), m0, np.log10(v1), m1, limit_dbc)), False
    return runs[-1][0], True


# ---------------------------------------------------------------- lock: tuning-loop settling
def lock_time(t, v, t_en=1e-6, run=40e-6, band=2e-3, tail=2e-6, rest=1e-6):
    """Lock time (s from the en edge), V_final, peak above V_final after en, ripple of the tail,
    and vtune's drift over the `rest` before en (v(t_en) - v(t_en - rest): a start at rest has none).

    V_final is the time-weighted mean of vtune over the last `tail` of the file; the lock time is
    the last instant (interpolated) after which vtune stays within `band` of V_final.  Where vtune
    ends outside the band no instant of the run qualifies: the lock time is then at least the
    whole run after en, which is what lock_us gives, with never_locked = 1 (a bound, and a miss of
    any limit shorter than the run; never a pass).
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) < 3:
        raise PostError("lock transient has fewer than three points")
    if t[0] > t_en - rest + 1e-12:
        raise PostError(f"lock transient starts at {t[0] * 1e6:.4g} us, after en - {rest * 1e6:g} us")
    if t[-1] < t_en + run - 1e-9:
        raise PostError(f"lock transient ends at {t[-1] * 1e6:.4g} us, before en + {run * 1e6:g} us "
                        f"= {(t_en + run) * 1e6:.4g} us")
    ts = t[-1] - tail
    m = t > ts
    tw = np.concatenate(([ts], t[m]))
    vw = np.concatenate(([np.interp(ts, t, v)], v[m]))
    vfin = np.trapezoid(vw, tw) / tail
    out = np.nonzero(np.abs(v - vfin) > band)[0]
    never = bool(len(out) and out[-1] == len(t) - 1)
    if never:
        t_lock = t[-1]
    elif len(out) == 0:
        t_lock = t[0]
    else:
        k = out[-1]
        edge = vfin + band if v[k] > vfin else vfin - band
        t_lock = _cross(t[k], v[k], t[k + 1], v[k + 1], edge)
    after = t >= t_en
    return dict(lock_us=max(t_lock - t_en, 0.0) * 1e6, vtune_v=vfin,
                peak_mv=(max(v[after].max(), np.interp(t_en, t, v)) - vfin) * 1e3,
                ripple_mvpp=np.ptp(vw) * 1e3, never_locked=int(never),
                drift_mv=(np.interp(t_en, t, v) - np.interp(t_en - rest, t, v)) * 1e3)


# ---------------------------------------------------------------- command line
def _path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def _waves(patterns):
    """Files named on the command line, with glob patterns expanded inside SIGNOFF_DIR."""
    out = []
    for p in patterns:
        hits = sorted(glob.glob(_path(p))) if any(c in p for c in "*?[") else [_path(p)]
        if not hits:
            raise PostError(f"{_path(p)}: no file matches")
        out += hits
    return out


def main(argv):
    import argparse
    ap = argparse.ArgumentParser(prog="post.py", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("ac").add_argument("file", nargs="?", default="ac.dat")
    p = sub.add_parser("im3")
    p.add_argument("--settle-us", type=float, default=10.0)
    p.add_argument("runs", nargs="+", metavar="FILE:NAME_dbc")
    p = sub.add_parser("dr")
    p.add_argument("--settle-us", type=float, default=10.0)
    p.add_argument("noise")
    p.add_argument("waves", nargs="+")
    p = sub.add_parser("lock")
    p.add_argument("--t-en-us", type=float, default=1.0)
    p.add_argument("file", nargs="?", default="lock.dat")
    a = ap.parse_args(argv)

    figs = {}
    if a.cmd == "ac":
        r = band_edge(*read_wrdata(_path(a.file), ncols=2))
        figs = {k: r[k] for k in ("edge_mhz", "ripple_db", "atten_6m_db")}
    elif a.cmd == "im3":
        for spec in a.runs:
            fname, _, name = spec.rpartition(":")
            if not fname or not name.endswith("_dbc"):
                raise PostError(f"'{spec}': expected FILE:NAME with NAME ending in _dbc")
            r = im3_from_wave(*read_wrdata(_path(fname)), settle=a.settle_us * 1e-6)
            figs[name] = r["im3_dbc"]
            figs[name[:-4] + "_vppd"] = r["vppd"]
    elif a.cmd == "dr":
        noise = integrate_noise(*read_wrdata(_path(a.noise)))
        runs = []
        for w in _waves(a.waves):
            r = im3_from_wave(*read_wrdata(w), settle=a.settle_us * 1e-6)
            runs.append((r["vppd"], r["im3_dbc"]))
        swing, bounded = swing_search(runs)
        figs = dict(dr_db=20 * np.log10(swing / 2 / np.sqrt(2) / noise), noise_uvrms=noise * 1e6,
                    swing_vppd=swing, swing_bounded=int(bounded))
    elif a.cmd == "lock":
        r = lock_time(*read_wrdata(_path(a.file)), t_en=a.t_en_us * 1e-6)
        figs = {k: r[k] for k in ("lock_us", "never_locked", "vtune_v", "peak_mv", "ripple_mvpp",
                                  "drift_mv")}
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PostError as e:
        print(f"post.py {sys.argv[1]}: error: {e}", file=sys.stderr)
        sys.exit(2)
