"""Hound-ladder: leapfrog synthesis of the fifth-order 0.5 dB Chebyshev gm-C ladder.

Generator of the ladder's numbers: the transconductor count into and out of every node (in half
cells, G/2 = 50 uS), the integrating MIM of every node (in unit cells), and the peak swing of every
node relative to the output.  The integ cells in cells/ carry these counts; rerun this script after
changing G, the MIM unit, the load or the scaling and copy its table into them.

    python3 model/ladder_design.py            # prints the table
    python3 model/ladder_design.py --json     # the same as JSON, for the model

The prototype (doubly terminated, source and load 1 Ohm, edge 1 rad/s):
    C1 dV1/dt = (Vs - V1) - I2        L2 dI2/dt = V1 - V3       C3 dV3/dt = I2 - I4
    L4 dI4/dt = V3 - V5               C5 dV5/dt = I4 - V5
Every state becomes one differential gm-C node k with voltage x_k = state_k / s_k (s_k: node scaling),
so that the coupling from node j into node k is G * s_j / s_k and C_k = g_k * G / wp (per side,
grounded equivalent; a floating MIM between the two sides counts twice).  The gains G * s_j / s_k are
then rounded to whole half cells and the capacitors recomputed so that every loop time constant of
the prototype is kept exactly: only the node swings move.
"""
import json
import sys

import numpy as np

G = 200e-6            # S, one full transconductor cell (half circuit), set by the tuning loop
HALF = G / 2          # S, one half cell
F_EDGE = 2.0e6        # Hz, end of the ripple band
WP = 2 * np.pi * F_EDGE
GK = [1.7058, 1.2296, 2.5408, 1.2296, 1.7058]   # 0.5 dB Chebyshev, n = 5, doubly terminated
G_LOAD = 200e-6       # S per side: 10 kOhm differential from the bench
C_LOAD = 2e-12        # F per side from the bench
IMP5 = 1.72           # node 5 impedance scaling before rounding: its termination (G_LOAD + its own
                      # cells) a whole number of half cells
C_UNIT = 0.2060e-12   # F, one 10 um x 10 um cap_mim_m3_1 at tt (measured in ngspice)
SWING_MAX = 1.1       # no node may swing more than this times the output
# admittance level of each node against the others: every coupling into node k and its C_k scale
# together (the loops and the swings stay); node 2 carries the largest share of the output noise
# (model/budget.py), so it is doubled: its noise voltage falls by sqrt 2 for 2 half cells more
ADMITTANCE = [1, 2, 1, 1, 1]


def state_space(gm, cap, g_out=None):
    """A, b, c of the ladder: C dx/dt = M x + b_in u, with gm[(k, j)] the coupling from node j
    into node k (signed) and cap[k] the per-side capacitance.  g_out adds a loss at each node."""
    n = 5
    m = np.zeros((n, n))
    for (k, j), g in gm.items():
        if j == 'in':
            continue
        m[k, j] += g
    if g_out is not None:
        m -= np.diag(g_out)
    b = np.zeros(n)
    b[0] = gm[(0, 'in')]
    cinv = np.diag(1.0 / np.asarray(cap))
    return cinv @ m, cinv @ b, np.eye(n)


def response(a, b, f):
    """Node transfer functions x_k / u at frequencies f (rows: nodes)."""
    out = np.empty((len(b), len(f)), dtype=complex)
    for i, fi in enumerate(f):
        out[:, i] = np.linalg.solve(2j * np.pi * fi * np.eye(len(b)) - a, b)
    return out


def ideal_couplings(s):
    """Signed couplings G * s_j / s_k of the scaled leapfrog, before rounding."""
    gm = {
        (0, 'in'): 2 * G / s[0],          # source conductance doubled: DC gain 1 (0 dB)
        (0, 0): -G,                       # node 1 termination
        (0, 1): -G * s[1] / s[0],
        (1, 0): G * s[0] / s[1],
        (1, 2): -G * s[2] / s[1],
        (2, 1): G * s[1] / s[2],
        (2, 3): -G * s[3] / s[2],
        (3, 2): G * s[2] / s[3],
        (3, 4): -G * s[4] / s[3],
        (4, 3): IMP5 * G * s[3] / s[4],   # node 5 impedance-scaled by IMP5
        (4, 4): -(IMP5 * G - G_LOAD),     # its own cell; the load adds G_LOAD
    }
    return gm


def design():
    f = np.logspace(4, np.log10(20e6), 2000)
    # 1. unscaled ladder: node peaks relative to the output
    s0 = np.ones(5)
    cap0 = [g * G / WP for g in GK]
    cap0[4] *= IMP5
    gm0 = ideal_couplings(s0)
    a, b, _ = state_space(gm0, cap0, g_out=[0, 0, 0, 0, G_LOAD])
    h = response(a, b, f)
    peak0 = np.abs(h).max(axis=1) / np.abs(h[4]).max()
    # 2. scale nodes 1..4 to at most SWING_MAX of the output, round couplings to half cells
    s = np.maximum(peak0 / SWING_MAX, 1.0)
    s[4] = 1.0
    gm_ideal = ideal_couplings(s)
    n_half = {k: max(1, int(round(abs(g) / HALF))) * ADMITTANCE[k[0]] for k, g in gm_ideal.items()}
    n_half[(4, 4)] = int(round((IMP5 * G - G_LOAD) / HALF))
    gm = {k: np.sign(gm_ideal[k]) * n_half[k] * HALF for k in gm_ideal}
    # 3. capacitors that keep every loop of the prototype: terminations fix C1 and C5, then each
    #    product of the couplings between adjacent nodes fixes the next capacitor.
    tau = [g / WP for g in GK]            # prototype element values in seconds (G = 1 normalised)
    cap = [0.0] * 5
    cap[0] = abs(gm[(0, 0)]) * tau[0]     # C1 / g11 = tau1 (termination)
    for k in range(1, 5):
        # (g_{k,k-1} g_{k-1,k}) / (C_k C_{k-1}) = 1 / (tau_k tau_{k-1})
        cap[k] = abs(gm[(k, k - 1)] * gm[(k - 1, k)]) * tau[k] * tau[k - 1] / cap[k - 1]
    # node 5's termination then follows from C5: g55 + G_LOAD = C5 / tau5.  The rounded couplings
    # must make that a whole number of half cells: node 5's impedance level is set by it.
    g5_term = cap[4] / tau[4]
    n55 = (g5_term - G_LOAD) / HALF
    if n55 < 0.5 or abs(n55 - round(n55)) > 1e-6:
        raise SystemExit(f'node 5 termination needs {n55:.3f} half cells: not a whole number')
    n_half[(4, 4)] = int(round(n55))
    gm[(4, 4)] = -n_half[(4, 4)] * HALF
    a, b, _ = state_space(gm, cap, g_out=[0, 0, 0, 0, G_LOAD])
    h = response(a, b, f)
    mag = np.abs(h)
    peak = mag.max(axis=1) / mag[4].max()
    dc = mag[:, 0]
    # input coupling: DC gain of node 5 to 1
    n_in_exact = n_half[(0, 'in')] / dc[4]   # the rounded input over the DC gain it gives
    return {
        'G_S': G, 'half_cell_S': HALF, 'f_edge_Hz': F_EDGE, 'g': GK,
        'peak_unscaled': peak0.tolist(), 'scaling': s.tolist(),
        'couplings_half_cells': {f'{k[0] + 1}<-{k[1] if k[1] == "in" else k[1] + 1}': n_half[k]
                                 * (1 if gm_ideal[k] > 0 else -1) for k in gm_ideal},
        'input_half_cells_exact': n_in_exact,
        'cap_per_side_F': cap, 'node5_term_needed_S': g5_term,
        'node5_term_built_S': abs(gm[(4, 4)]) + G_LOAD,
        'peak_scaled': peak.tolist(), 'dc_gain_nodes': dc.tolist(),
        'half_cells_total': sum(n_half.values()),
        'mim_units_floating': [
            (c - (C_LOAD if k == 4 else 0.0)) / 2 / C_UNIT for k, c in enumerate(cap)],
    }


def main():
    d = design()
    if '--json' in sys.argv:
        print(json.dumps(d, indent=1))
        return
    print('node scaling s_k:', ' '.join(f'{x:.3f}' for x in d['scaling']))
    print('unscaled peaks:  ', ' '.join(f'{x:.3f}' for x in d['peak_unscaled']))
    print('scaled peaks:    ', ' '.join(f'{x:.3f}' for x in d['peak_scaled']))
    print('couplings (half cells, signed, into<-from):')
    for k, v in d['couplings_half_cells'].items():
        print(f'  {k:6s} {v:+d}')
    print(f"input coupling exact: {d['input_half_cells_exact']:.3f} half cells")
    print('C per side (pF):', ' '.join(f'{c * 1e12:.3f}' for c in d['cap_per_side_F']))
    print('floating MIM units:', ' '.join(f'{u:.2f}' for u in d['mim_units_floating']))
    print(f"node 5 termination needed {d['node5_term_needed_S'] * 1e6:.1f} uS, built "
          f"{d['node5_term_built_S'] * 1e6:.1f} uS")
    print('half cells in all:', d['half_cells_total'])


if __name__ == '__main__':
    main()
