"""Known-answer tests of the state-space model (model/hlmodel.py) and its bench (model/bench.py)."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]
import bench  # noqa: E402
import hlmodel  # noqa: E402
import post  # noqa: E402
from hlmodel import Cell, GmC  # noqa: E402

F1, F2 = 1.0e6, 1.2e6


def sweep(per_decade=50, f1=10e3, f2=20e6):
    """The points of ngspice's `ac dec N f1 f2`."""
    return f1 * 10 ** (np.arange(int(round(np.log10(f2 / f1) * per_decade)) + 1) / per_decade)


def integrator(c=10e-12, g=20e-6, gm=100e-6, tau=0.0, a3=0.0):
    """One lossy node: C dx/dt = gm (u + a3 u^3 + tau du/dt) - g x."""
    return GmC(np.array([c]), np.array([g]), [Cell(0, 'in', gm, tau, a3)], out=0)


# ---------------------------------------------------------------- the ladder
def test_ideal_ladder_band_edge():
    """The synthesis with infinite output resistance and exact capacitors: the 0.5 dB Chebyshev."""
    f = sweep()
    r = post.band_edge(f, np.abs(hlmodel.ideal().response(f)))
    assert r["edge_mhz"] == pytest.approx(2.0, rel=2e-3)
    assert r["ripple_db"] == pytest.approx(0.5, abs=0.01)
    assert r["valleys"] == 2


def test_cells_match_the_synthesis():
    """The couplings parsed from cells/ladder.spice and integ1..5 are the synthesis's."""
    topo = hlmodel.read_topology()
    assert hlmodel.check_against_design(topo)
    assert {c.k for c in topo.cells if c.j == "in"} == {0}
    assert all(isinstance(m, int) and m > 0 for m in topo.mim_units) and topo.cmfb_units > 0


def test_a_changed_coupling_is_caught():
    topo = hlmodel.read_topology()
    topo.cells[2].gain = -topo.cells[2].gain          # node 1 <- node 2 with the wrong sign
    with pytest.raises(ValueError, match="differ from model/ladder_design.py"):
        hlmodel.check_against_design(topo)


# ---------------------------------------------------------------- one lossy integrator
@pytest.mark.parametrize("tau", [0.0, 2e-9])
def test_lossy_integrator_ac(tau):
    c, g, gm = 10e-12, 20e-6, 100e-6
    f = sweep()
    w = 2 * np.pi * f
    h = integrator(c, g, gm, tau).response(f)
    np.testing.assert_allclose(h, gm * (1 + 1j * w * tau) / (g + 1j * w * c), rtol=1e-12)


def test_lossy_integrator_step():
    """x(t) = (gm / g) (1 - exp(-t g / C)) for a unit step, by the fixed-step integrator."""
    c, g, gm = 10e-12, 20e-6, 100e-6
    m = integrator(c, g, gm)
    t, y = m.transient(lambda t: np.ones(1), lambda t: np.zeros(1), 3e-6, 5e-9)
    np.testing.assert_allclose(y[:, 0], gm / g * (1 - np.exp(-t * g / c)), rtol=1e-7, atol=1e-9)


def test_lossy_integrator_two_tone_is_linear_steady_state():
    """Started from the phasor solution, the two-tone output is the phasor sum at every instant."""
    c, g, gm, a = 10e-12, 20e-6, 100e-6, 0.1
    m = integrator(c, g, gm, tau=1e-9)
    t, y = m.two_tone([a], t_stop=5e-6, dt=5e-9)
    h = m.response([F1, F2])
    exact = sum(a * abs(hi) * np.sin(2 * np.pi * fi * t + np.angle(hi)) for fi, hi in zip((F1, F2), h))
    np.testing.assert_allclose(y[:, 0], exact, atol=1e-8 * a * gm / g)


# ---------------------------------------------------------------- IM3 of a cubic
@pytest.mark.parametrize("a3, amp", [(0.15, 0.05), (0.2, 0.2), (-0.5, 0.1)])
def test_memoryless_cubic_im3(a3, amp):
    """y = a1 v + a3 v^3 on two tones of amplitude A: the measurement code (post.im3_from_wave, as the
    model bench uses it) gives the products at (3/4) a3 A^3 against the fundamental a1 A + (9/4) a3 A^3,
    that is (3/4) a3 A^2 / a1 to first order."""
    a1 = 1.3
    t = np.arange(0, 30e-6 + 1e-12, 2.5e-9)
    v = amp * (np.sin(2 * np.pi * F1 * t) + np.sin(2 * np.pi * F2 * t))
    r = post.im3_from_wave(t, a1 * v + a3 * v ** 3, settle=10e-6)
    exact = 20 * np.log10(abs(0.75 * a3 * amp ** 3 / (a1 * amp + 2.25 * a3 * amp ** 3)))
    assert r["im3_dbc"] == pytest.approx(exact, abs=1e-3)
    first_order = 20 * np.log10(abs(0.75 * a3 * amp ** 2 / a1))
    assert r["im3_dbc"] == pytest.approx(first_order, abs=20 * np.log10(1 + 2.25 * abs(a3) * amp ** 2 / a1) + 1e-3)


def test_cubic_through_an_integrator():
    """A cubic input cell into one lossy node (pole at 0.8 MHz): the current's products are exact
    ((3/4) gm a3 A^3 at 2f1 - f2 and 2f2 - f1), the node filters them by H(f); the long transient of
    the nonlinear state equation must give that IM3."""
    c, g, gm, a3, amp = 10e-12, 2 * np.pi * 0.8e6 * 10e-12, 100e-6, 0.2, 0.15
    m = integrator(c, g, gm, a3=a3)
    t, y = m.two_tone([amp], t_stop=60e-6, dt=5e-9)
    r = post.im3_from_wave(t, y[:, 0], settle=10e-6)
    z = lambda f: abs(1 / (g + 2j * np.pi * f * c))
    fund = min(z(f) for f in (F1, F2)) * gm * (amp + 2.25 * a3 * amp ** 3)
    prod = max(z(f) for f in (0.8e6, 1.4e6)) * gm * 0.75 * a3 * amp ** 3
    assert r["im3_dbc"] == pytest.approx(20 * np.log10(prod / fund), abs=0.01)


def test_cubic_fit_recovers_its_coefficients():
    v = np.linspace(-0.3, 0.3, 121)
    g1, g3 = bench.cubic_fit(v, 85e-6 * v + 13e-6 * v ** 3)
    assert g1 == pytest.approx(85e-6, rel=1e-9) and g3 == pytest.approx(13e-6, rel=1e-9)


# ---------------------------------------------------------------- noise
def test_noise_integration_lossy_integrator():
    """White current noise S into C, g plus a white source S_u through gm: the output's rms over
    10 kHz..2 MHz is the closed form S' / (2 pi g C) [atan(2 pi f C / g)] from f1 to f2."""
    c, g, gm, s_i, s_u = 10e-12, 20e-6, 100e-6, 1e-22, 1.6e-17
    m = integrator(c, g, gm)
    m.node_noise = [lambda f: np.full(np.shape(f), s_i)]
    m.input_noise = s_u
    f = sweep(20, 10e3, 20e6)[:-1]                   # as ngspice's noise sweep: one step short
    rms = post.integrate_noise(f, m.output_noise(f))
    s = s_i + gm ** 2 * s_u
    at = lambda x: np.arctan(2 * np.pi * x * c / g)
    exact = np.sqrt(s / (2 * np.pi * g * c) * (at(2e6) - at(10e3)))
    assert rms == pytest.approx(exact, rel=2e-3)


# ---------------------------------------------------------------- the bench
def test_bench_without_inputs_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert p.stdout == ""
    assert "no such file" in p.stderr


def write_vtune(folder, v_of_t):
    t = np.linspace(0, 7e-6, 7001)
    np.savetxt(folder / "m_vtune.dat", np.column_stack([t, v_of_t(t)]), fmt="% .8e")


def test_master_vtune_mean_and_settling(tmp_path):
    """Mean of the last 2 us (a chopper ripple averages out); a run still moving is refused."""
    write_vtune(tmp_path, lambda t: 1.23 + 1e-3 * np.sin(2 * np.pi * t / 250e-9))
    assert bench.master_vtune(str(tmp_path)) == pytest.approx(1.23, abs=1e-6)
    write_vtune(tmp_path, lambda t: 1.23 - 0.1 * np.exp(-t / 2e-6))
    with pytest.raises(post.PostError, match="not settled"):
        bench.master_vtune(str(tmp_path))
