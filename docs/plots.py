"""Datasheet plots from a finished sign-off run (its run folders keep each bench's data files).

    python3 docs/plots.py [SPEC_DIR]     # default build/signoff/hound-ladder/spec

Writes docs/plots/response.png (|H| at every corner, held), lock.png (vtune from enable, every
corner), powerup.png (the ladder's common modes from a supply ramp and vtune from en, every corner)
and im3_swing.png (two-tone IM3 against output swing at tt, the dr bench's runs).  A missing
folder or file stops the script with its name: no plot is drawn from nothing.
"""
import glob
import os
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), 'benches'))
import post  # noqa: E402

OUT = os.path.join(HERE, 'plots')
CORNERS = ['tt', 'ss_hot', 'ss_cold', 'ff_cold']


def need(path):
    if not os.path.exists(path):
        raise SystemExit(f'plots: {path} is missing')
    return path


def response(spec):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.6))
    for c in CORNERS:
        f, h = post.read_wrdata(need(os.path.join(spec, 'ac', c, 'ac.dat')), ncols=2)
        edge = post.band_edge(f, h)['edge_mhz']
        g = 20 * np.log10(h / h[0])
        a1.plot(f / 1e6, g, label=f'{c}: edge {edge:.3f} MHz')
        a2.plot(f / 1e6, g)
    a1.set_xscale('log')
    a1.set_ylim(-80, 3)
    a1.set_ylabel('gain relative to 10 kHz (dB)')
    a2.set_xlim(0, 3)
    a2.set_ylim(-3, 1)
    a2.set_title('passband', fontsize=9)
    for ax in (a1, a2):
        ax.set_xlabel('frequency (MHz)')
        ax.grid(True, which='both', alpha=0.3)
    a1.axvline(6, color='k', lw=0.5)
    a1.legend(fontsize=7, loc='lower left')
    fig.suptitle('hound-ladder: response with the tuning held at its locked value', fontsize=10)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, 'response.png'), dpi=90)


def lock(spec):
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for c in CORNERS:
        t, v = post.read_wrdata(need(os.path.join(spec, 'lock', c, 'lock.dat')), ncols=2)
        try:
            label = f'{c}: lock {post.lock_time(t, v)["lock_us"]:.1f} us'
        except post.PostError:
            label = f'{c}: lock undecided'
        ax.plot(t * 1e6, v, label=label)
    ax.axvline(1, color='k', lw=0.5)
    ax.set_xlabel('time (us); en rises at 1 us')
    ax.set_ylabel('vtune (V)')
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, 'lock.png'), dpi=90)


def powerup(spec):
    """The powerup bench: each ladder node's common mode from the supply ramp (en low), and vtune
    from en, at every corner."""
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.4))
    for c in CORNERS:
        d = os.path.join(spec, 'powerup', c)
        path = need(os.path.join(d, 'powerup_cm.dat'))
        names = open(path).readline().split()
        cm = np.loadtxt(path, skiprows=1)
        nodes = [k for k, n in enumerate(names) if n.startswith('(v(xdut.xlad.') or n.startswith('(v(outp)')]
        if len(nodes) != 5:
            raise SystemExit(f'plots: {path} holds {len(nodes)} ladder common modes, not 5')
        t_en = post.en_edge(*post.read_wrdata(need(os.path.join(d, 'powerup_en.dat')), ncols=2))
        pre = cm[:, 0] <= t_en
        line, = a1.plot(cm[pre, 0] * 1e6, cm[pre, nodes[0]], lw=0.8, label=c)
        for k in nodes[1:]:
            a1.plot(cm[pre, 0] * 1e6, cm[pre, k], lw=0.8, color=line.get_color())
        t, v = post.read_wrdata(need(os.path.join(d, 'powerup.dat')), ncols=2)
        after = t >= t_en
        a2.plot((t[after] - t_en) * 1e6, v[after], label=c)
    a1.set_xlabel('time from the supply ramp (us); en low')
    a1.set_ylabel('ladder nodes\' common mode (V)')
    a2.set_xlabel('time from en (us)')
    a2.set_ylabel('vtune (V)')
    for ax in (a1, a2):
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    fig.suptitle('hound-ladder: power-up, en raised after the bias and the ladder have settled', fontsize=10)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, 'powerup.png'), dpi=90)


def im3_swing(spec):
    runs = sorted(glob.glob(os.path.join(need(os.path.join(spec, 'dr', 'tt')), 'dr_*')))
    if not runs:
        raise SystemExit('plots: no dr_*.dat in the dr bench\'s tt folder')
    pts = []
    for p in runs:
        t, v = post.read_wrdata(p, ncols=2)
        r = post.im3_from_wave(t, v)
        pts.append((r['vppd'], r['im3_dbc']))
    pts.sort()
    x, y = zip(*pts)
    fig, ax = plt.subplots(figsize=(5, 3.4))
    ax.semilogx(x, y, 'o-', label='transistors, tt')
    ax.axhline(-40, color='k', lw=0.5)
    ax.set_xlabel('output swing, two tones (Vppd)')
    ax.set_ylabel('IM3 (dBc)')
    ax.grid(True, which='both', alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, 'im3_swing.png'), dpi=90)


def main(argv):
    spec = argv[1] if len(argv) > 1 else os.path.join('build', 'signoff', 'hound-ladder', 'spec')
    os.makedirs(OUT, exist_ok=True)
    response(spec)
    lock(spec)
    powerup(spec)
    im3_swing(spec)


if __name__ == '__main__':
    main(sys.argv)
