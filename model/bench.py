"""Post-processing of benches/model.sp: the state-space model against the transistor ladder.

Run from the project root with SIGNOFF_DIR = the deck's run folder:

    python3 model/bench.py

Reads the deck's files (m_*.dat, two-column wrdata), builds model/hlmodel.py's ladder from them,
applies the band-edge rule of benches/post.py to the model's and the transistors' |H| on the same
sweep, and runs the model's two-tone transients and noise for its dynamic range (the dr row's rule:
swing where IM3 reaches -40 dBc, noise over 10 kHz to 2 MHz).  Prints

    edge_error_pct   abs(model / transistors - 1) x 100 (the specification's model agreement)
    model_edge_mhz, tr_edge_mhz, model_ripple_db, model_dr_db

and writes the model's curves (model_h.dat, model_noise.dat, model_im3.dat) beside the inputs for
model/plots.py.  Any missing or unparsable input, or a rule that gives no figure, exits 2 with a
message on stderr and prints no figure.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), 'benches'))
import hlmodel  # noqa: E402
import post  # noqa: E402
from post import PostError  # noqa: E402

F_REF = hlmodel.ld.F_EDGE          # node admittances and phase leads are taken at the band edge
V_FIT = 0.3                        # V: the cubic is fitted on |v_id| <= V_FIT (the DC sweep's span)
SETTLE_TOL = 1e-3                  # V: vtune's mean over the master run's last 1 us against the 1 us two before
T_RUN, T_SETTLE, DT = 110e-6, 10e-6, 5e-9       # two-tone runs: 20 whole 5 us periods after 10 us
SWING_START = (0.1, 1.25, 16)      # output Vppd aimed at first, step ratio, runs (a bounded ladder)
SWING_MORE = 3                     # extra runs, each 1.25x, if none of those reaches -40 dBc
IM3_LIMIT = -40.0


def _read(run, name):
    return post.read_wrdata(os.path.join(run, name), ncols=2)


def _complex(run, stem):
    f, re_ = _read(run, stem + '_re.dat')
    f2, im = _read(run, stem + '_im.dat')
    if len(f) != len(f2) or np.any(np.abs(f / f2 - 1) > 1e-9):
        raise PostError(f'{stem}_re.dat and {stem}_im.dat have different sweeps')
    return f, re_ + 1j * im


def _at(f, y, f0):
    """y at f0, interpolated in log f (real and imaginary parts)."""
    if not f[0] <= f0 <= f[-1]:
        raise PostError(f'AC sweep {f[0]:.4g}..{f[-1]:.4g} Hz does not hold {f0:.4g} Hz')
    lf = np.log(f)
    return np.interp(np.log(f0), lf, np.real(y)) + 1j * np.interp(np.log(f0), lf, np.imag(y))


def cubic_fit(v, i, span=V_FIT):
    """g1, g3 of i = g1 v + g3 v^3, least squares on |v| <= span."""
    m = np.abs(v) <= span * (1 + 1e-9)
    if m.sum() < 5 or v[m].min() > -span * 0.99 or v[m].max() < span * 0.99:
        raise PostError(f'DC sweep does not span +-{span:g} V')
    (g1, g3), *_ = np.linalg.lstsq(np.column_stack([v[m], v[m] ** 3]), i[m], rcond=None)
    return g1, g3


def master_vtune(run):
    """vtune of the master's closed-loop run: mean over its last 2 us, and its drift."""
    t, v = _read(run, 'm_vtune.dat')

    def mean(a, b):                                  # time-weighted, the window's ends interpolated
        m = (t > a) & (t < b)
        tw = np.concatenate(([a], t[m], [b]))
        return np.trapezoid(np.interp(tw, t, v), tw) / (b - a)

    if t[-1] < 7e-6 * (1 - 1e-6):
        raise PostError(f'm_vtune.dat ends at {t[-1] * 1e6:.3g} us, before 7 us')
    te = t[-1]
    vt, drift = mean(te - 2e-6, te), mean(te - 1e-6, te) - mean(te - 3e-6, te - 2e-6)
    if abs(drift) > SETTLE_TOL:
        raise PostError(f'the master has not settled: vtune moved {drift * 1e3:.2f} mV over its last 3 us')
    return vt


def load_blocks(run):
    """hlmodel.Blocks from a finished model bench's folder."""
    G, tau, a3, c_in = {}, {}, {}, {}
    w = 2 * np.pi * F_REF
    for kind, stem in (('gm_pair', 'pair'), ('gm_half', 'half'), ('gm_in', 'in')):
        f, g = _complex(run, f'm_g{stem}')
        G[kind] = g.real[0]                          # small signal, at the sweep's first point
        if G[kind] <= 0:
            raise PostError(f'm_g{stem}: G = {G[kind]:.4g} S is not positive (sign of the cell?)')
        gr = _at(f, g, F_REF)
        tau[kind] = gr.imag / gr.real / w
        v, i = _read(run, f'm_dc_{stem}.dat')
        g1, g3 = cubic_fit(v, i)
        a3[kind] = g3 / g1
        if kind != 'gm_in':
            fi, yi = _read(run, f'm_yin{stem}_im.dat')
            c_in[kind] = np.interp(np.log(F_REF), np.log(fi), yi) / w
    y = []
    for k in range(1, hlmodel.N_NODES + 1):
        f, yk = _complex(run, f'm_y{k}')
        y.append(_at(f, yk, F_REF))
        if y[-1].real <= 0 or y[-1].imag <= 0:
            raise PostError(f'm_y{k}: node admittance {y[-1]:.4g} S is not a lossy capacitance')
    fu, yu = _read(run, 'm_cunit_im.dat')
    c_unit = np.interp(np.log(F_REF), np.log(fu), yu) / w
    fk, dk = _read(run, 'm_noise_1k.dat')
    kT = np.median(dk ** 2) / 4 / 1e3
    noise = []
    for k in range(1, hlmodel.N_NODES + 1):
        fn, dn = _read(run, f'm_noise{k}.dat')
        if np.any(dn <= 0):
            raise PostError(f'm_noise{k}.dat: a density <= 0')
        noise.append((fn, dn ** 2))
    if not 0.1e-12 < c_unit < 0.4e-12:
        raise PostError(f'm_cunit_im.dat: one MIM unit reads {c_unit * 1e15:.4g} fF')
    if not 200 < kT / hlmodel.K_B < 400:
        raise PostError(f'm_noise_1k.dat: 4kT R gives T = {kT / hlmodel.K_B:.4g} K')
    return hlmodel.Blocks(G, tau, a3, c_in, y, F_REF, c_unit, kT, noise)


def dynamic_range(model, f_noise):
    """noise (V rms, 10 kHz..2 MHz), runs [(vppd, im3_dbc)], swing (Vppd), DR (dB)."""
    noise = post.integrate_noise(f_noise, model.output_noise(f_noise))
    h1 = abs(model.response([1.0e6])[0])
    amps = SWING_START[0] / 4 / h1 * SWING_START[1] ** np.arange(SWING_START[2])
    runs = []
    for attempt in range(1 + SWING_MORE):
        t, y = model.two_tone(amps, t_stop=T_RUN, dt=DT)
        for col in range(len(amps)):
            r = post.im3_from_wave(t, y[:, col], settle=T_SETTLE)
            runs.append((r['vppd'], r['im3_dbc']))
        if max(m for _, m in runs) >= IM3_LIMIT:
            break
        amps = amps[-1:] * SWING_START[1]
    swing, bounded = post.swing_search(runs, IM3_LIMIT)
    if bounded:
        raise PostError(f'the model reaches no {IM3_LIMIT:g} dBc up to {swing:.3g} Vppd')
    return noise, sorted(runs), swing, 20 * np.log10(swing / 2 / np.sqrt(2) / noise)


def run(run_dir):
    blocks = load_blocks(run_dir)
    master_vtune(run_dir)
    topo = hlmodel.read_topology()
    hlmodel.check_against_design(topo)
    model = hlmodel.ladder(blocks, topo)
    f, h_tr = _read(run_dir, 'm_ladder.dat')
    h_mod = np.abs(model.response(f))
    tr, mod = post.band_edge(f, h_tr), post.band_edge(f, h_mod)
    f_noise = blocks.noise[hlmodel.OUT][0]
    noise, runs, swing, dr = dynamic_range(model, f_noise)
    np.savetxt(os.path.join(run_dir, 'model_h.dat'), np.column_stack([f, h_mod]), fmt='% .8e')
    np.savetxt(os.path.join(run_dir, 'model_noise.dat'),
               np.column_stack([f_noise, model.output_noise(f_noise)]), fmt='% .8e')
    np.savetxt(os.path.join(run_dir, 'model_im3.dat'), np.array(runs), fmt='% .8e')
    return dict(edge_error_pct=abs(mod['edge_mhz'] / tr['edge_mhz'] - 1) * 100,
                model_edge_mhz=mod['edge_mhz'], tr_edge_mhz=tr['edge_mhz'],
                model_ripple_db=mod['ripple_db'], model_dr_db=dr)


def main():
    run_dir = os.environ.get('SIGNOFF_DIR', '.')
    try:
        figs = run(run_dir)
    except (PostError, ValueError, OSError, np.linalg.LinAlgError) as e:
        print(f'model/bench.py: error: {e}', file=sys.stderr)
        return 2
    for k, v in figs.items():
        print(f'{k} = {v:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
