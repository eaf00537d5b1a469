"""Hound-ladder: state-space model of the gm-C ladder, built from block measurements at one corner.

States are the differential node voltages x_k = v(kp, kn), k = 1..5 (node 5 is the output); every
capacitance and conductance is per side (grounded equivalent: a floating capacitor counts twice, the
10 kOhm differential load is 200 uS), and a cell of transconductance G drives i_p - i_n = G v_in
into its node (half circuit: i_side = G v_in / 2), as in model/ladder_design.py.  Node k obeys

    C_k dx_k/dt = sum_j G_kj (x_j + a3_kj x_j^3 + tau_kj dx_j/dt) - g_k x_k + i_n,k

- G_kj: the cells from node j (or the input u) into node k, each of a measured type (gm_pair, gm_half,
  gm_in) with its sign from the netlist; a node's termination is such a cell with j = k;
- tau_kj: the type's phase lead (G(jw) = G (1 + jw tau), measured), a transcapacitance G tau;
- a3_kj: the type's cubic, i = G (v + a3 v^3), from a DC sweep;
- g_k: the node's own output conductance (loads, cascodes, cmfb sense), plus the load at node 5;
- C_k = (2 m_k + n_cmfb) C_unit + C_par,k + sum C_in + C_load: the integrating MIM (m_k floating units,
  parsed from cells/integK.spice), the cmfb's MIM units on each side (cells/cmfb.spice), the node's
  measured parasitic (devices and the wire estimate), the input capacitance of the cells in the other
  nodes that read node k, and the 2 pF load at node 5;
- i_n,k: the node's short-circuit noise current (its pairs, loads and cmfb), measured by .noise; the
  source's 2 x 1 kOhm and the load's 10 kOhm add their thermal noise.
Collected:  E dx/dt = M x + b u + b_t du/dt + N(x, u) + i_n,  with E = diag(C) - [G_kj tau_kj].

The structure (which node feeds which, how many half cells) is read from cells/ladder.spice and
cells/integ1..5.spice and checked against model/ladder_design.py's synthesis; no number of the
synthesis is repeated here.

    python3 model/hlmodel.py RUN_DIR     # the model's parameters from a finished model bench
"""
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ladder_design as ld  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
K_B = 1.380649e-23
R_SOURCE = 1e3          # Ohm per side, the specification's source
R_LOAD = 10e3           # Ohm differential, the specification's load
C_LOAD = ld.C_LOAD      # F per side
G_LOAD = 2 / R_LOAD     # S per side (equals ld.G_LOAD)
NOMINAL_G = {'gm_pair': ld.G, 'gm_half': ld.HALF, 'gm_in': ld.G}   # the cells' design values
GM_TYPES = tuple(NOMINAL_G)
MIM = 'sky130_fd_pr__cap_mim_m3_1'
N_NODES = 5
OUT = N_NODES - 1


# ---------------------------------------------------------------- the general gm-C network
@dataclass
class Cell:
    """One transconductor: from node j (or 'in', the source voltage u) into node k."""
    k: int
    j: object
    gain: float             # signed G (S)
    tau: float = 0.0        # phase lead (s): G(jw) = gain (1 + jw tau)
    a3: float = 0.0         # cubic (1/V^2): i = gain (v + a3 v^3)
    kind: str = ''


@dataclass
class GmC:
    """E dx/dt = M x + b u + b_t du/dt + N(x, u) + i_n over n nodes (per side, differential)."""
    cap: np.ndarray                      # C_k (F)
    g: np.ndarray                        # g_k (S), own loss of each node
    cells: list
    out: int = OUT
    node_noise: list = field(default_factory=list)   # per node: callable f -> S (A^2/Hz) or None
    input_noise: float = 0.0             # S_u of the source voltage (V^2/Hz)

    def __post_init__(self):
        n = len(self.cap)
        self.n = n
        self.E = np.diag(np.asarray(self.cap, float))
        self.M = -np.diag(np.asarray(self.g, float))
        self.b = np.zeros(n)
        self.bt = np.zeros(n)
        for c in self.cells:
            if c.j == 'in':
                self.b[c.k] += c.gain
                self.bt[c.k] += c.gain * c.tau
            else:
                self.M[c.k, c.j] += c.gain
                self.E[c.k, c.j] -= c.gain * c.tau
        self.Einv = np.linalg.inv(self.E)
        self.cubic = [(c.k, c.j, c.gain * c.a3) for c in self.cells if c.a3]

    # ------------------------------------------------------------ small signal
    def _solve(self, f, rhs):
        """x(jw) = (jw E - M)^-1 rhs(w) at each frequency; rhs: callable w -> (n, m) array."""
        out = []
        for fi in np.atleast_1d(f):
            w = 2 * np.pi * fi
            out.append(np.linalg.solve(1j * w * self.E - self.M, rhs(w)))
        return np.array(out)

    def response(self, f):
        """H(f) = x_out / u (complex)."""
        x = self._solve(f, lambda w: (self.b + 1j * w * self.bt)[:, None])
        return x[:, self.out, 0]

    def transimpedance(self, f):
        """Z[f, k] = x_out / i_k for a current i_p - i_n injected into node k (Ohm)."""
        x = self._solve(f, lambda w: np.eye(self.n))
        return x[:, self.out, :]

    def output_noise(self, f):
        """Output noise density (V/sqrt(Hz)) of x_out: every node's current and the source."""
        f = np.asarray(f, float)
        z = self.transimpedance(f)
        s = np.abs(self.response(f)) ** 2 * self.input_noise
        for k, sk in enumerate(self.node_noise):
            if sk is not None:
                s = s + np.abs(z[:, k]) ** 2 * sk(f)
        return np.sqrt(s)

    # ------------------------------------------------------------ large signal
    def derivative(self, x, u, du):
        """dx/dt for states x (n, m) and input u, du/dt (m,), with the cubic of every cell."""
        i = self.M @ x + np.outer(self.b, u) + np.outer(self.bt, du)
        for k, j, g3 in self.cubic:
            v = u if j == 'in' else x[j]
            i[k] += g3 * v ** 3
        return self.Einv @ i

    def transient(self, u, du, t_stop, dt, x0=None, m=1):
        """Fixed-step RK4 from x0 (n, m) over [0, t_stop]; u(t), du(t) return (m,) arrays.
        Returns t and the output x_out (len(t), m)."""
        nstep = int(round(t_stop / dt))
        x = np.zeros((self.n, m)) if x0 is None else np.array(x0, float)
        t = np.arange(nstep + 1) * dt
        y = np.empty((nstep + 1, m))
        y[0] = x[self.out]
        for s in range(nstep):
            ts = t[s]
            k1 = self.derivative(x, u(ts), du(ts))
            k2 = self.derivative(x + dt / 2 * k1, u(ts + dt / 2), du(ts + dt / 2))
            k3 = self.derivative(x + dt / 2 * k2, u(ts + dt / 2), du(ts + dt / 2))
            k4 = self.derivative(x + dt * k3, u(ts + dt), du(ts + dt))
            x = x + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            y[s + 1] = x[self.out]
        return t, y

    def two_tone(self, amps, tones=(1.0e6, 1.2e6), t_stop=110e-6, dt=5e-9):
        """Output waves for two equal input tones of each amplitude in amps (V peak, differential),
        started from the linear steady state so that the start transient is only the nonlinear one."""
        amps = np.asarray(amps, float)
        w = 2 * np.pi * np.asarray(tones)
        u = lambda t: amps * (np.sin(w[0] * t) + np.sin(w[1] * t))
        du = lambda t: amps * (w[0] * np.cos(w[0] * t) + w[1] * np.cos(w[1] * t))
        x0 = np.zeros((self.n, len(amps)))
        for wi in w:                               # sin(wt) at t = 0 is Im of the phasor
            xw = np.linalg.solve(1j * wi * self.E - self.M, self.b + 1j * wi * self.bt)
            x0 += np.outer(xw.imag, amps)
        return self.transient(u, du, t_stop, dt, x0=x0, m=len(amps))


# ---------------------------------------------------------------- the netlists
def _spice_number(s):
    m = re.fullmatch(r'([-+0-9.eE]+)(meg|[fpnumk])?[a-z]*', s.lower())
    if not m:
        raise ValueError(f'not a SPICE number: {s}')
    scale = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6}
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def read_subckts(path):
    """{name: (ports, [(instance, nodes, master, params)])} of a SPICE file (x and c lines)."""
    lines = []
    with open(path) as fh:
        for raw in fh:
            ln = raw.split(';')[0].rstrip()
            if not ln.strip() or ln.lstrip().startswith('*'):
                continue
            if ln.startswith('+') and lines:
                lines[-1] += ' ' + ln[1:]
            else:
                lines.append(ln)
    out, cur = {}, None
    for ln in lines:
        tok = ln.split()
        head = tok[0].lower()
        if head == '.subckt':
            cur = tok[1].lower()
            out[cur] = ([t.lower() for t in tok[2:] if '=' not in t], [])
        elif head == '.ends':
            cur = None
        elif cur and head[0] in 'xc':
            pos = [t.lower() for t in tok if '=' not in t]
            params = dict(t.lower().split('=', 1) for t in tok if '=' in t)
            if head[0] == 'x':
                out[cur][1].append((pos[0], pos[1:-1], pos[-1], params))
            else:
                out[cur][1].append((pos[0], pos[1:3], 'c', dict(params, value=pos[3])))
    return out


@dataclass
class Topology:
    cells: list            # Cell(k, j, sign x multiplicity, kind=type): one per instance, in node k's cell
    mim_units: list        # floating MIM units of each node's integrating capacitor
    cmfb_units: int        # MIM units of the cmfb on each side of its node (to AC grounds)
    wire_f: list           # the integ cells' wire-load estimate per side (F)


def read_topology(root=ROOT):
    """The ladder as built: every cell's source node, destination node, sign and type."""
    lad = read_subckts(os.path.join(root, 'cells', 'ladder.spice'))['ladder']
    _, cm_inst = read_subckts(os.path.join(root, 'cells', 'cmfb.spice'))['cmfb']
    cmfb_units = sum(int(p.get('m', 1)) for _, nodes, master, p in cm_inst
                     if master == MIM and 'outp' in nodes)
    integ = {}
    for name, nodes, master, _ in lad[1]:
        if not re.fullmatch(r'integ[1-5]', master):
            raise ValueError(f'cells/ladder.spice: unexpected instance {name} of {master}')
        ports, inst = read_subckts(os.path.join(root, 'cells', master + '.spice'))[master]
        integ[int(master[-1]) - 1] = (dict(zip(ports, nodes)), inst)
    if sorted(integ) != list(range(N_NODES)):
        raise ValueError('cells/ladder.spice does not hold integ1..5 once each')
    # nets of each node: the integ cell's op/on; the ladder's inp/inn are the input
    pol = {lad[0][2]: ('in', 1), lad[0][3]: ('in', -1)}
    for k, (pm, _) in integ.items():
        pol[pm['op']] = (k, 1)
        pol[pm['on']] = (k, -1)
    cells, mim, wire = [], [], []
    for k in range(N_NODES):
        pm, inst = integ[k]
        units = [int(p.get('m', 1)) for _, nodes, master, p in inst
                 if master == MIM and sorted(nodes) == ['on', 'op']]
        if len(units) != 1:
            raise ValueError(f'integ{k + 1}: expected one floating MIM between op and on')
        mim.append(units[0])
        wire.append(float(np.mean([_spice_number(p['value']) for _, nodes, master, p in inst
                             if master == 'c' and ('op' in nodes or 'on' in nodes)] or [0.0])))
        for name, nodes, master, p in inst:
            if master not in GM_TYPES:
                continue
            mult = int(p.get('n', 1))     # cells in parallel as one instance
            a, b, c, d = (pm.get(n, n) for n in nodes[1:5])
            (j, sa), (jb, sb) = pol[a], pol[b]
            (ko, sc), (kd, sd) = pol[c], pol[d]
            if j != jb or ko != kd or sa != -sb or sc != -sd or ko != k:
                raise ValueError(f'integ{k + 1}.{name}: inputs or outputs are not one node pair')
            cells.append(Cell(k, j, sa * sc * mult, kind=master))
    return Topology(cells, mim, cmfb_units, wire)


def check_against_design(topo, design=None):
    """Half-cell count and sign of every coupling as built, against ladder_design's synthesis.
    The input coupling is compared with its exact value (1.86 half cells: +-0.5 allowed)."""
    d = design or ld.design()
    built = {}
    for c in topo.cells:
        key = f"{c.k + 1}<-{'in' if c.j == 'in' else c.j + 1}"
        built[key] = built.get(key, 0) + c.gain * NOMINAL_G[c.kind] / ld.HALF
    errs = []
    for key, n in d['couplings_half_cells'].items():
        b = built.pop(key, 0)
        if key.endswith('<-in'):
            if abs(b - d['input_half_cells_exact']) > 0.5:
                errs.append(f'{key}: built {b:+g} half cells, exact {d["input_half_cells_exact"]:.3f}')
        elif abs(b - n) > 1e-9:
            errs.append(f'{key}: built {b:+g} half cells, designed {n:+d}')
    errs += [f'{key}: built {b:+g} half cells, not in the design' for key, b in built.items()]
    if errs:
        raise ValueError('cells differ from model/ladder_design.py: ' + '; '.join(errs))
    return True


# ---------------------------------------------------------------- the blocks, as measured
@dataclass
class Blocks:
    """Block parameters at one corner and vtune (the model bench's files, read by model/bench.py)."""
    G: dict                 # S, small-signal transconductance of each type
    tau: dict               # s, phase lead of each type
    a3: dict                # 1/V^2, cubic of each type
    c_in: dict              # F per side, input capacitance of each type (gm_pair, gm_half)
    y_node: list            # complex per-side admittance of each integ node at f_ref, inputs held
    f_ref: float            # Hz, where y_node was taken
    c_unit: float           # F, one MIM unit
    kT: float               # J
    noise: list             # per node: (f, S_i in A^2/Hz), short-circuit current of the integ cell


def decompose(blocks, topo=None):
    """C_k and g_k term by term (per side).  The node's admittance Y_k, measured with its inputs held,
    holds its MIM (2 m_k floating units and the cmfb's units at C_unit), its devices and wire
    estimate, and its termination cell if it has one (G (1 + jw tau), a conductance and a
    transcapacitance); what is neither MIM nor termination is the node's parasitic C_par and its own
    conductance g_out.  C_in: the inputs of the cells of the other nodes that read node k."""
    topo = topo or read_topology()
    w = 2 * np.pi * blocks.f_ref
    rows = []
    for k in range(N_NODES):
        term = [c for c in topo.cells if c.j == c.k == k]
        c_mim = (2 * topo.mim_units[k] + topo.cmfb_units) * blocks.c_unit
        c_own = blocks.y_node[k].imag / w - sum(blocks.G[c.kind] * blocks.tau[c.kind] for c in term)
        rows.append(dict(node=k + 1, c_mim=c_mim, c_par=c_own - c_mim, c_wire=topo.wire_f[k],
                         c_in=sum(blocks.c_in[c.kind] for c in topo.cells if c.j == k and c.k != k),
                         c_load=C_LOAD if k == OUT else 0.0,
                         g_out=blocks.y_node[k].real - sum(blocks.G[c.kind] for c in term),
                         g_load=G_LOAD if k == OUT else 0.0))
    return rows


def ladder(blocks, topo=None):
    """The ladder as built, with the measured blocks and the specification's source and load:
    C_k = C_mim + C_par + C_in + C_load, g_k = g_out + g_load, every cell a coupling of its type."""
    topo = topo or read_topology()
    rows = decompose(blocks, topo)
    cap = np.array([r['c_mim'] + r['c_par'] + r['c_in'] + r['c_load'] for r in rows])
    g = np.array([r['g_out'] + r['g_load'] for r in rows])
    cells = [Cell(c.k, c.j, c.gain * blocks.G[c.kind], blocks.tau[c.kind], blocks.a3[c.kind], c.kind)
             for c in topo.cells]
    noise = []
    for r, (f, s) in zip(rows, blocks.noise):   # the node's own, and the load's 4kT g (i_p - i_n: x2)
        noise.append(lambda x, s=_interp_psd(f, s), gl=r['g_load']: s(x) + 8 * blocks.kT * gl)
    return GmC(cap, g, cells, node_noise=noise, input_noise=2 * 4 * blocks.kT * R_SOURCE)


def _interp_psd(f, s):
    """S(f) interpolated log-log from measured points (extrapolated flat past the ends)."""
    lf, ls = np.log(np.asarray(f, float)), np.log(np.asarray(s, float))
    return lambda x: np.exp(np.interp(np.log(np.asarray(x, float)), lf, ls))


def ideal(design=None):
    """The synthesis itself: couplings and capacitors of ladder_design, infinite output resistance,
    the load's 200 uS alone at node 5 (its capacitance is inside C5)."""
    d = design or ld.design()
    cells = []
    for key, n in d['couplings_half_cells'].items():
        k, j = key.split('<-')
        n = d['input_half_cells_exact'] if j == 'in' else n
        cells.append(Cell(int(k) - 1, 'in' if j == 'in' else int(j) - 1, n * ld.HALF))
    g = np.zeros(N_NODES)
    g[OUT] = ld.G_LOAD
    return GmC(np.array(d['cap_per_side_F']), g, cells)


def main(argv):
    if len(argv) != 1:
        print(__doc__.split('\n\n')[-1].strip(), file=sys.stderr)
        return 2
    import bench
    try:
        blocks = bench.load_blocks(argv[0])
        topo = read_topology()
        check_against_design(topo)
    except (bench.PostError, ValueError, OSError) as e:
        print(f'model/hlmodel.py: error: {e}', file=sys.stderr)
        return 2
    print('type     G (uS)   lead tau (ps)  a3 (1/V^2)  C_in (fF)')
    for t in GM_TYPES:
        print(f'{t:8s} {blocks.G[t] * 1e6:8.3f} {blocks.tau[t] * 1e12:10.1f} {blocks.a3[t]:12.4f}'
              f' {blocks.c_in.get(t, float("nan")) * 1e15:10.2f}')
    m = ladder(blocks, topo)
    d = ld.design()
    print(f'C_unit {blocks.c_unit * 1e15:.2f} fF, T {blocks.kT / K_B:.1f} K, taken at {blocks.f_ref / 1e6:g} MHz')
    print('node  MIM  C_mim   C_par (wire)    C_in   C_k  design (pF)   g_out  g_k (uS)')
    for r, ck, gk, cd in zip(decompose(blocks, topo), m.cap, m.g, d['cap_per_side_F']):
        k = r['node'] - 1
        print(f"{r['node']:4d} {topo.mim_units[k]:4d} {r['c_mim'] * 1e12:6.3f} {r['c_par'] * 1e12:6.3f}"
              f" ({r['c_wire'] * 1e12:5.3f}) {r['c_in'] * 1e12:6.3f} {ck * 1e12:6.3f} {cd * 1e12:7.3f}"
              f"     {r['g_out'] * 1e6:6.3f} {gk * 1e6:8.3f}")
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
