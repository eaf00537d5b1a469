"""Post-processing of the hound-ladder benches: specification part 2, row by row.

Run from the project root after a deck, with SIGNOFF_DIR set to the deck's run folder:

    python3 benches/post.py ac   [--sat sat_op.txt] [--sat-list LIST] [ac.dat]
    python3 benches/post.py im3  [--settle-us 10] [--sat sat_tr.raw] [--sat-list LIST]
                                 im3_a.dat:im3_dbc im3_b.dat:im3_1vpp_dbc
    python3 benches/post.py dr   [--settle-us 10] [--devices noise_dev.raw] noise.dat dr_*.dat
    python3 benches/post.py lock [--t-en-us 1 | --en EN.dat] [--run-us 40] [lock.dat]

Figures go to stdout as `name = value` lines, only once every figure of the subcommand is known;
a saturation margin's device follows on a line of its own (`sat_margin_mv at xn5.xga.xs1`).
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

Three more files, written by the decks through the device list benches/ladder_devices.inc (LIST,
whose devices the two saturation files must hold, each once):
  - sat_op.txt (ac): a line `NAME VDS VDSAT` a device at the held operating point, `*` lines skipped;
  - sat_tr.raw (im3): ngspice's binary raw file (`write`) of the 0.5 Vppd transient, vectors
    @NAME[vds] and @NAME[vdsat] of every device, time first;
  - noise_dev.raw (dr): the binary raw file of the .noise plot run with a summary (`noise ... 1`),
    which holds each device's contribution onoise.NAME / onoise_NAME beside onoise_spectrum.
"""
import glob
import os
import re
import sys

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal import find_peaks
from scipy.signal.windows import flattop

T_IM3 = 5e-6                      # common period of the 1.0 and 1.2 MHz tones
F_TONES = (1.0e6, 1.2e6)          # fundamentals
F_PRODUCTS = (0.8e6, 1.4e6)       # 2f1-f2 and 2f2-f1
DT_RESAMPLE = 5e-9                # uniform grid for the DFT: 1000 points a period
DT_SPUR = 1e-9                    # uniform grid for the spur search: 500 MHz Nyquist
F_SPUR = 10e6                     # spurs: output components above this
F_SPUR_TOP = 100e6                # the transient must resolve at least this (4 points a period)
SAT_LIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "ladder_devices.inc")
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


def read_raw(path):
    """(names, data) of an ngspice binary raw file of real vectors; data is points x vectors."""
    if not os.path.isfile(path):
        raise PostError(f"{path}: no such file (did the deck run and write it?)")
    with open(path, "rb") as fh:
        blob = fh.read()
    if not blob:
        raise PostError(f"{path}: empty")
    k = blob.find(b"Binary:\n")
    if k < 0:
        raise PostError(f"{path}: no 'Binary:' section (write it with filetype=binary)")
    head = blob[:k].decode("ascii", "replace").splitlines()
    field = {ln.split(":", 1)[0].strip(): ln.split(":", 1)[1].strip() for ln in head if ":" in ln}
    try:
        nv, npt = int(field["No. Variables"]), int(field["No. Points"])
        flags = field["Flags"]
        i = head.index("Variables:")
        names = [head[i + 1 + j].split()[1] for j in range(nv)]
    except (KeyError, ValueError, IndexError) as e:
        raise PostError(f"{path}: unreadable header ({e})") from None
    if flags.split()[0] != "real":
        raise PostError(f"{path}: flags '{flags}': real vectors expected")
    body = blob[k + len(b"Binary:\n"):]
    if len(body) != 8 * nv * npt or npt < 1:
        raise PostError(f"{path}: {len(body)} bytes of data where {nv} vectors of {npt} points "
                        f"take {8 * nv * npt} (cut short?)")
    data = np.frombuffer(body, dtype="<f8").reshape(npt, nv)
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: non-finite values")
    return names, data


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
def im3_from_wave(t, v, settle=10e-6, period=T_IM3, dt=DT_RESAMPLE, spur=False):
    """IM3 (dBc) and peak-to-peak of a two-tone transient, over whole periods ending at its end.

    The window is the largest number of whole 5 us periods that ends at the last point and starts
    no earlier than `settle`. The wave is resampled on a uniform `dt` grid by a cubic spline and
    each tone's amplitude taken by an exact-bin DFT (no window: the bins fall on whole periods).
    With spur=True, also the largest component above 10 MHz in the same window (hf_spur_dbc,
    against the smaller fundamental; hf_spur_mhz its frequency): the same spline resampled on a
    1 ns grid, FFT with a flat-top window (amplitude within 0.02 dB between bins), searched up to
    f_top = 1 / (4 x the largest time step in the window), which must reach 100 MHz.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    t, keep = np.unique(t[::-1], return_index=True)      # drop repeated times, keep the last value
    v = v[::-1][keep]
    if len(t) < 4:
        raise PostError("transient has fewer than four points")
    t0, n = _window(t, settle, period)
    npts = int(round(n * period / dt))
    tu = t0 + np.arange(npts) * (n * period / npts)
    lo = max(np.searchsorted(t, t0) - 4, 0)
    spline = CubicSpline(t[lo:], v[lo:])
    vu = spline(tu)
    amp = {fr: 2 / npts * abs(np.sum(vu * np.exp(-2j * np.pi * fr * (tu - t0))))
           for fr in F_TONES + F_PRODUCTS}
    fund = min(amp[fr] for fr in F_TONES)
    prod = max(amp[fr] for fr in F_PRODUCTS)
    if fund <= 0:
        raise PostError("no fundamental in the window")
    if prod <= 0:
        raise PostError("products are exactly zero: IM3 undefined")
    out = dict(im3_dbc=20 * np.log10(prod / fund), vppd=vu.max() - vu.min(), periods=n, amps=amp)
    if spur:
        out.update(_hf_spur(t, spline, t0, n * period, fund))
    return out


def _window(t, settle, period):
    """Start and count of the whole periods that end at t[-1] and start no earlier than settle."""
    n = int(np.floor((t[-1] - settle) / period + REL))
    if n < 1:
        raise PostError(f"transient ends at {t[-1] * 1e6:.4g} us: no whole {period * 1e6:g} us period "
                        f"after the {settle * 1e6:g} us settle time")
    t0 = t[-1] - n * period
    if t0 < t[0] - REL * period:
        raise PostError(f"transient starts at {t[0] * 1e6:.4g} us, after the window start {t0 * 1e6:.4g} us")
    return t0, n


def _hf_spur(t, spline, t0, span, fund):
    """Largest component above F_SPUR in [t0, t0 + span] against `fund` (see im3_from_wave)."""
    inside = t[t >= t0 - REL * span]
    h = np.diff(inside).max()
    f_top = 1 / (4 * h)
    if f_top < F_SPUR_TOP:
        raise PostError(f"the transient's largest step in the window is {h * 1e9:.3g} ns: it resolves "
                        f"{f_top / 1e6:.4g} MHz (4 points a period), not {F_SPUR_TOP / 1e6:g} MHz; "
                        f"give the tran a smaller max step")
    m = int(round(span / DT_SPUR))
    w = flattop(m, sym=False)
    vs = spline(t0 + np.arange(m) * (span / m))
    a = 2 * np.abs(np.fft.rfft((vs - vs.mean()) * w)) / w.sum()
    fr = np.fft.rfftfreq(m, span / m)
    band = (fr > F_SPUR * (1 + REL)) & (fr <= f_top)
    k = np.argmax(a[band])
    if a[band][k] <= 0:
        raise PostError(f"no output at all above {F_SPUR / 1e6:g} MHz: spur undefined")
    return dict(hf_spur_dbc=20 * np.log10(a[band][k] / fund), hf_spur_mhz=fr[band][k] / 1e6,
                f_top_mhz=f_top / 1e6)


# ---------------------------------------------------------------- saturation margins
SAT_NAME = re.compile(r"^(?:v\()?@(.+)\[(vds|vdsat)\]\)?$")


def short_name(dev):
    """ngspice's MOS name in the ladder, read as the netlist's path: m.xdut.xlad.xn1.xgi.xm1.msky130..
    gives xn1.xgi.xm1."""
    p = dev.split(".")
    if len(p) > 2 and p[0] == "m" and p[-1].startswith("msky130"):
        p = p[1:-1]
    if p[:2] == ["xdut", "xlad"]:
        p = p[2:]
    return ".".join(p)


def sat_margin(rows):
    """Smallest Vds - Vdsat (V) over (name, vds, vdsat) rows, and that device's name.

    This kit's MOS report vds and vdsat both positive, pfets too (read at tt on the ladder's
    xn5.xga.xs1, an nfet, and xn5.xl.xp1, a pfet): a vdsat at or below zero means another
    convention and stops the figure.
    """
    rows = list(rows)
    if not rows:
        raise PostError("no devices for the saturation margin")
    for name, vds, vdsat in rows:
        if not (np.isfinite(vds) and np.isfinite(vdsat)):
            raise PostError(f"{name}: non-finite vds or vdsat")
        if vdsat <= 0:
            raise PostError(f"{name}: vdsat {vdsat:.4g} V is not positive (this kit reports it positive, "
                            f"pfets too): sign convention changed?")
    name, vds, vdsat = min(rows, key=lambda r: r[1] - r[2])
    return vds - vdsat, name


def read_sat_op(path):
    """(name, vds, vdsat) rows of the deck's sat_op.txt."""
    if not os.path.isfile(path):
        raise PostError(f"{path}: no such file (did the deck run and write it?)")
    rows = []
    with open(path) as fh:
        for ln in fh:
            tok = ln.split()
            if not tok or tok[0].startswith("*"):
                continue
            if len(tok) != 3:
                raise PostError(f"{path}: '{ln.strip()}': expected NAME VDS VDSAT")
            try:
                rows.append((tok[0], float(tok[1]), float(tok[2])))
            except ValueError:
                raise PostError(f"{path}: '{ln.strip()}': unparsable") from None
    if not rows:
        raise PostError(f"{path}: empty")
    return rows


def read_sat_list(path):
    """The device names of benches/ladder_devices.inc's `set sat_devs` lines."""
    if not os.path.isfile(path):
        raise PostError(f"{path}: no such file (run benches/ladder_devices.py)")
    out = []
    with open(path) as fh:
        for ln in fh:
            tok = ln.split()
            if tok[:3] == ["set", "sat_devs", "="]:
                out += [x for x in tok[3:] if x not in ("(", ")", "$sat_devs")]
    if not out:
        raise PostError(f"{path}: no sat_devs")
    return out


def check_devices(found, listed):
    """The devices that a deck wrote must be the list's, each once."""
    found, listed = list(found), list(listed)
    if len(set(found)) != len(found):
        raise PostError("a device is written twice")
    miss, extra = set(listed) - set(found), set(found) - set(listed)
    if miss or extra:
        raise PostError(f"the deck's devices differ from the list: {len(miss)} missing "
                        f"{sorted(miss)[:3]}, {len(extra)} not listed {sorted(extra)[:3]}")


def sat_margin_wave(names, data, settle=10e-6, period=T_IM3):
    """Smallest Vds - Vdsat (V) over devices and over the settled window of a transient, with its
    device, its time (s) and the devices read. The window is im3_from_wave's (whole periods that
    end at the end, after `settle`); names and data as read_raw gives them: time first, then
    @NAME[vds] and @NAME[vdsat]."""
    if not names or names[0] != "time":
        raise PostError("saturation transient: the first vector is not time")
    t = data[:, 0]
    if len(t) < 4 or np.any(np.diff(t) < 0):
        raise PostError("saturation transient: fewer than four points or time not increasing")
    cols = {}
    for j, nm in enumerate(names[1:], 1):
        m = SAT_NAME.match(nm)
        if not m:
            raise PostError(f"saturation transient: vector '{nm}' is not @NAME[vds] or @NAME[vdsat]")
        cols.setdefault(m.group(1), {})[m.group(2)] = j
    if not cols:
        raise PostError("saturation transient: no device vectors")
    t0, _ = _window(t, settle, period)
    w = t >= t0 - REL * period
    rows = []
    for dev, c in cols.items():
        if set(c) != {"vds", "vdsat"}:
            raise PostError(f"saturation transient: {dev} lacks vds or vdsat")
        vds, vdsat = data[w, c["vds"]], data[w, c["vdsat"]]
        k = np.argmin(vds - vdsat)
        rows.append((dev, vds[k], vdsat[k], t[w][k]))
    margin, dev = sat_margin([r[:3] for r in rows])
    return margin, dev, next(r[3] for r in rows if r[0] == dev), list(cols)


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


NOISE_CLASSES = ("triodes", "pairs", "sinks", "loads", "cascodes", "cmfb", "bias", "gm_in", "other")
CLASS_CELLS = ("gm_pair", "gm_half", "gm_in", "gm_load", "cmfb", "bias")


def device_totals(names):
    """The .noise plot's per-device totals: onoise.NAME or onoise_NAME, less onoise_spectrum and
    the generators that extend a listed device's name (onoise.NAME.id, onoise_NAME_thermal)."""
    have = set(names)
    out = []
    for n in names:
        if len(n) < 8 or not n.startswith("onoise") or n[6] not in "._" or n == "onoise_spectrum":
            continue
        if any(n[j] in "._" and n[:j] in have for j in range(8, len(n))):
            continue
        out.append(n)
    return out


def noise_class(dev, cells, role):
    """Class of a noise contributor, from its ngspice name (m.xdut.xlad.xn1.xgi.xm1.msky130.., rl).

    cells: {instance path: subcircuit} (ladder_devices.cell_paths); the outermost instance on the
    device's path whose cell is a gm cell, gm_load, cmfb or bias sets the class: gm_in whole, cmfb
    and bias whole, and in gm_pair, gm_half and gm_load the device's role (role(cell, device)).
    Anything else is other (the master, the logic's drivers, the bench's resistors and switch).
    """
    comps = dev.split(".")[1:] if "." in dev else [dev]
    for k in range(1, len(comps)):
        cell = cells.get(".".join(comps[:k]))
        if cell in CLASS_CELLS:
            if cell in ("gm_in", "cmfb", "bias"):
                return cell
            try:
                return role(cell, comps[k])
            except ValueError as e:
                raise PostError(f"{dev}: {e}") from None
    return "other"


def noise_split(names, data, cells, role, f1=10e3, f2=2e6, tol_pct=1.0):
    """Output noise over f1..f2 by device class (V rms each) from the .noise plot with a summary.

    Each class's density is the power sum of its devices' totals, integrated as integrate_noise
    does; the classes' powers must add up to the total's (onoise_spectrum) within tol_pct, and
    every class must hold at least one device (else the names or the netlist changed).
    Returns ({class: V rms}, sum of the classes' powers in % of the total's, total V rms).
    """
    for need in ("frequency", "onoise_spectrum"):
        if need not in names:
            raise PostError(f"noise plot has no {need}")
    f = data[:, names.index("frequency")]
    total = integrate_noise(f, data[:, names.index("onoise_spectrum")])
    devs = device_totals(names)
    if not devs:
        raise PostError("noise plot has no per-device contributions: run .noise with a summary "
                        "(noise ... 1)")
    col = {n: j for j, n in enumerate(names)}
    power = {c: np.zeros(len(f)) for c in NOISE_CLASSES}
    count = dict.fromkeys(NOISE_CLASSES, 0)
    for n in devs:
        c = noise_class(n[7:], cells, role)
        power[c] += data[:, col[n]] ** 2
        count[c] += 1
    empty = [c for c in NOISE_CLASSES if not count[c]]
    if empty:
        raise PostError(f"no device falls in class {', '.join(empty)}: names or netlist changed")
    out = {}
    for c in NOISE_CLASSES:
        if np.any(power[c] <= 0):
            raise PostError(f"class {c} has a zero noise density")
        out[c] = integrate_noise(f, np.sqrt(power[c]), f1, f2)
    pct = 100 * sum(v * v for v in out.values()) / total ** 2
    if abs(pct - 100) > tol_pct:
        raise PostError(f"the classes' noise powers add up to {pct:.4g} % of the total, not 100 "
                        f"+- {tol_pct:g} %: a device counted twice or missed")
    return out, pct, total


def _ladder_cells():
    """{instance path: subcircuit} of the project's cells under the fixture's top instance, and
    the role rule, from benches/ladder_devices.py (which reads cells/*.spice)."""
    import ladder_devices as ld
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        cells = ld.read_cells(sorted(glob.glob(os.path.join(root, "cells", "*.spice"))))
        top = ld.top_instance(os.path.join(root, "benches", "fixture.inc"))
    except (ld.NetlistError, OSError) as e:
        raise PostError(f"the cells' hierarchy: {e}") from None
    return ld.cell_paths(cells, "hound_ladder", top), ld.role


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


def en_edge(t, v):
    """en's one rising edge: the instant (interpolated) it first crosses half its final level.
    en must start low, end high, and cross once."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) < 2:
        raise PostError("en's waveform has fewer than two points")
    half = v[-1] / 2
    if not (v[0] < half < v[-1]):
        raise PostError(f"en starts at {v[0]:.4g} V and ends at {v[-1]:.4g} V: no rising edge")
    above = v > half
    ups = np.nonzero(~above[:-1] & above[1:])[0]
    downs = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(ups) != 1 or len(downs):
        raise PostError(f"en crosses half its level {len(ups)} times up and {len(downs)} down: one edge expected")
    k = ups[0]
    return _cross(t[k], v[k], t[k + 1], v[k + 1], half)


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
    p = sub.add_parser("ac")
    p.add_argument("--sat", default="sat_op.txt")
    p.add_argument("--sat-list", default=SAT_LIST)
    p.add_argument("file", nargs="?", default="ac.dat")
    p = sub.add_parser("im3")
    p.add_argument("--settle-us", type=float, default=10.0)
    p.add_argument("--sat", default="sat_tr.raw")
    p.add_argument("--sat-list", default=SAT_LIST)
    p.add_argument("runs", nargs="+", metavar="FILE:NAME_dbc")
    p = sub.add_parser("dr")
    p.add_argument("--settle-us", type=float, default=10.0)
    p.add_argument("--devices", default="noise_dev.raw")
    p.add_argument("noise")
    p.add_argument("waves", nargs="+")
    p = sub.add_parser("lock")
    g = p.add_mutually_exclusive_group()
    g.add_argument("--t-en-us", type=float, default=1.0)
    g.add_argument("--en", metavar="EN.dat", help="en's waveform: en's edge is read from it")
    p.add_argument("--run-us", type=float, default=40.0, help="the run after en that the file must hold")
    p.add_argument("file", nargs="?", default="lock.dat")
    a = ap.parse_args(argv)

    figs, notes = {}, []
    if a.cmd == "ac":
        r = band_edge(*read_wrdata(_path(a.file), ncols=2))
        figs = {k: r[k] for k in ("edge_mhz", "ripple_db", "atten_6m_db", "dc_gain_db")}
        rows = read_sat_op(_path(a.sat))
        check_devices([r[0] for r in rows], read_sat_list(a.sat_list))
        margin, dev = sat_margin(rows)
        figs["sat_margin_mv"] = margin * 1e3
        notes.append(f"sat_margin_mv at {short_name(dev)}")
    elif a.cmd == "im3":
        for spec in a.runs:
            fname, _, name = spec.rpartition(":")
            if not fname or not name.endswith("_dbc") or not name.startswith("im3"):
                raise PostError(f"'{spec}': expected FILE:NAME with NAME im3..._dbc")
            r = im3_from_wave(*read_wrdata(_path(fname)), settle=a.settle_us * 1e-6, spur=True)
            figs[name] = r["im3_dbc"]
            figs[name[:-4] + "_vppd"] = r["vppd"]
            figs["hf_spur" + name[3:]] = r["hf_spur_dbc"]
            figs["hf_spur" + name[3:-4] + "_mhz"] = r["hf_spur_mhz"]
        margin, dev, t_min, devs = sat_margin_wave(*read_raw(_path(a.sat)), settle=a.settle_us * 1e-6)
        check_devices(devs, read_sat_list(a.sat_list))
        figs["sat_margin_peak_mv"] = margin * 1e3
        notes.append(f"sat_margin_peak_mv at {short_name(dev)}, {t_min * 1e6:.4g} us")
    elif a.cmd == "dr":
        names, data = read_raw(_path(a.devices))
        cls, pct, total = noise_split(names, data, *_ladder_cells())
        for c in NOISE_CLASSES:
            figs[f"noise_{c}_uv"] = cls[c] * 1e6
        figs["noise_sinkload_pct"] = 100 * (cls["sinks"] ** 2 + cls["loads"] ** 2) / total ** 2
        figs["noise_sum_pct"] = pct
        noise = integrate_noise(*read_wrdata(_path(a.noise)))
        runs = []
        for w in _waves(a.waves):
            r = im3_from_wave(*read_wrdata(w), settle=a.settle_us * 1e-6)
            runs.append((r["vppd"], r["im3_dbc"]))
        swing, bounded = swing_search(runs)
        figs.update(dr_db=20 * np.log10(swing / 2 / np.sqrt(2) / noise), noise_uvrms=noise * 1e6,
                    swing_vppd=swing, swing_bounded=int(bounded))
    elif a.cmd == "lock":
        t_en = en_edge(*read_wrdata(_path(a.en))) if a.en else a.t_en_us * 1e-6
        r = lock_time(*read_wrdata(_path(a.file)), t_en=t_en, run=a.run_us * 1e-6)
        figs = {k: r[k] for k in ("lock_us", "never_locked", "vtune_v", "peak_mv", "ripple_mvpp",
                                  "drift_mv")}
        figs["t_en_us"] = t_en * 1e6
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    for n in notes:
        print(n)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PostError as e:
        print(f"post.py {sys.argv[1]}: error: {e}", file=sys.stderr)
        sys.exit(2)
