"""Hound-ladder: the integrating MIMs of the five nodes from the design equations and the measured blocks.

    python3 model/predistort.py RUN_DIR [G]  # RUN_DIR: a finished model bench (benches/model.sp) at tt
                                             # G: the cells' G (S) the loop sets, if the model
                                             # bench's master did not reach it (every type scaled)

The design equations (model/ladder_design.py) give each node's total capacitance per side for
G = 100 uS.  At the measured G of the cells (the master's balance in the model bench) the totals
scale with G; each node's MIM is then its total less what the node already holds (its parasitic
C_par, the inputs of the cells that read it, the cmfb's units, and the load at node 5), read from
the model bench's measured node admittances (model/hlmodel.py decompose).  That is the first
guess.  The predistortion then moves the five whole-unit counts, one unit at a time, on the model
with the measured losses (A0, phase lead of every cell type) until the model's band edge is nearest
2.0 MHz and its ripple nearest the design's 0.5 dB (the rule of benches/post.py), so the losses
are answered in the capacitors and never by a search on the transistor circuit.  Prints the counts
for cells/integ1..5.spice and the model's edge and ripple with them.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), 'benches'))
import bench  # noqa: E402  (the model bench's readers)
import hlmodel  # noqa: E402
import ladder_design as ld  # noqa: E402
import post  # noqa: E402

EDGE_MHZ = ld.F_EDGE / 1e6
RIPPLE_DB = 0.5                  # the prototype's ripple (0.5 dB Chebyshev)
W_RIPPLE = 0.02                  # weight of the ripple term: 0.1 dB of ripple counts as 0.7 % of edge
F_SWEEP = np.logspace(4, np.log10(20e6), 50 * 4 + 1)   # the ac bench's sweep: dec 50, 10 kHz..20 MHz


def build(blocks, topo, rows, units):
    """hlmodel.ladder with other MIM units: each node's parasitic, inputs and load as measured with
    the units built (rows: hlmodel.decompose of the built topology)."""
    cap = np.array([(2 * m + topo.cmfb_units) * blocks.c_unit + r['c_par'] + r['c_in'] + r['c_load']
                    for m, r in zip(units, rows)])
    g = np.array([r['g_out'] + r['g_load'] for r in rows])
    cells = [hlmodel.Cell(c.k, c.j, c.gain * blocks.G[c.kind], blocks.tau[c.kind], blocks.a3[c.kind],
                          c.kind) for c in topo.cells]
    return hlmodel.GmC(cap, g, cells)


def response_rule(blocks, topo, rows, units):
    """The ac bench's rule on the model with the given MIM units: edge (MHz), ripple (dB)."""
    model = build(blocks, topo, rows, units)
    r = post.band_edge(F_SWEEP, np.abs(model.response(F_SWEEP)))
    return r['edge_mhz'], r['ripple_db']


def cost(edge, ripple):
    return (edge / EDGE_MHZ - 1) ** 2 + W_RIPPLE * (ripple - RIPPLE_DB) ** 2


def first_guess(blocks, topo, rows):
    """MIM units from the design equations at the measured G, less what each node already holds."""
    d = ld.design()
    scale = blocks.G['gm_pair'] / ld.G
    units = []
    for k, r in enumerate(rows):
        total = d['cap_per_side_F'][k] * scale
        own = r['c_par'] + r['c_in'] + r['c_load'] + topo.cmfb_units * blocks.c_unit
        units.append(max(1, int(round((total - own) / (2 * blocks.c_unit)))))
    return units


def predistort(blocks, topo, rows, units, max_rounds=40):
    """Whole-unit coordinate descent on the model; returns the counts, edge and ripple."""
    best = list(units)
    e, rp = response_rule(blocks, topo, rows, best)
    c = cost(e, rp)
    for _ in range(max_rounds):
        moved = False
        for k in range(len(best)):
            for step in (-1, 1):
                trial = list(best)
                trial[k] += step
                if trial[k] < 1:
                    continue
                et, rt = response_rule(blocks, topo, rows, trial)
                ct = cost(et, rt)
                if ct < c - 1e-12:
                    best, e, rp, c, moved = trial, et, rt, ct, True
        if not moved:
            break
    return best, e, rp


def main(argv):
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    run = argv[0]
    try:
        blocks = bench.load_blocks(run)
        if len(argv) == 2:
            # G of every cell type scaled to the G the tuning loop sets (S), the rest as measured
            k = float(argv[1]) / blocks.G['gm_pair']
            blocks.G = {kind: g * k for kind, g in blocks.G.items()}
        topo = hlmodel.read_topology()
        rows = hlmodel.decompose(blocks, topo)
        built = list(topo.mim_units)
        e0, r0 = response_rule(blocks, topo, rows, built)
        guess = first_guess(blocks, topo, rows)
        eg, rg = response_rule(blocks, topo, rows, guess)
        units, e, rp = predistort(blocks, topo, rows, guess)
    except (post.PostError, ValueError, OSError) as err:
        print(f'predistort: {err}', file=sys.stderr)
        return 2
    print(f'G (gm_pair) measured: {blocks.G["gm_pair"] * 1e6:.2f} uS')
    print(f'as built   {built}: edge {e0:.4f} MHz, ripple {r0:.3f} dB')
    print(f'design     {guess}: edge {eg:.4f} MHz, ripple {rg:.3f} dB')
    print(f'predistort {units}: edge {e:.4f} MHz, ripple {rp:.3f} dB')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
