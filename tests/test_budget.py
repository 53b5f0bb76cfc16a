"""Tests of the noise budget's equations (budget/model.py) and its readers (budget/sims.py):
signals with known answers, tight enough to catch a factor of 2 or a swapped sign, and
garbled inputs, which must fail."""
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from budget import model, sims  # noqa: E402
from budget.model import BudgetError  # noqa: E402

KT = 1.380649e-23 * 300.15


def approx(x, rel=1e-9):
    """pytest.approx with no absolute tolerance: these figures are picoseconds and smaller."""
    return pytest.approx(x, rel=rel, abs=0)


def same(a, b, rel=1e-9):
    """Arrays equal to within rel, with no absolute tolerance."""
    return np.allclose(a, b, rtol=rel, atol=0)


# ---- T_eff and integration ----------------------------------------------------------------
def test_t_eff_of_the_thesis_example():
    # 50 ps sampled at 100 MHz in a 10 kHz bandwidth: 0.71 ps
    assert model.t_eff(50e-12, 10e3, 100e6) == approx(0.7071e-12, rel=1e-3)
    assert model.t_eff(50e-12, 10e3, 100e6) * 1e12 == pytest.approx(0.71, abs=0.005)
    # twice the step or twice the bandwidth move it as the equation says, not by 2 both
    assert model.t_eff(100e-12, 10e3, 100e6) == approx(1.4142e-12, rel=1e-3)
    assert model.t_eff(50e-12, 20e3, 100e6) == approx(1.0e-12, rel=1e-3)


def test_flat_phase_noise_integrates_to_its_rms_jitter():
    f = model.freq_grid(1e3, 50e6, 300)
    l0 = 1e-13
    want = math.sqrt(2 * l0 * (50e6 - 10e3)) / (2 * math.pi * 3.2e9)
    got = model.jitter_rms(f, np.full(f.size, l0))
    assert got == approx(want, rel=1e-9)
    assert model.jitter_rms(f, np.full(f.size, 2 * l0)) == approx(math.sqrt(2) * want, rel=1e-9)
    # the band's ends count, whether or not they are points of the grid
    coarse = np.geomspace(3e3, 1e8, 9)
    assert model.jitter_rms(coarse, np.full(9, l0)) == approx(want, rel=1e-12)
    # a 1/f^2 slope: 2 L1 f1^2 (1/lo - 1/hi)
    l1 = 1e-10 * (1e6 / f) ** 2
    want2 = math.sqrt(2 * 1e-10 * 1e12 * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * 3.2e9)
    assert model.jitter_rms(f, l1) == approx(want2, rel=2e-3)


def test_tdc_part_is_t_eff_shaped_by_the_loop():
    f = model.freq_grid(1.0, 50e6, 4000)
    l = model.tdc_part(f, 50e-12, 5e3)
    s_t = 2 * l / (2 * math.pi * 3.2e9) ** 2
    # over all offsets, T_eff^2 times the first-order loop's noise bandwidth (pi/2 of its -3 dB)
    assert math.sqrt(np.trapezoid(s_t, f)) == approx(model.t_eff(50e-12, 5e3) * math.sqrt(math.pi / 2), rel=2e-3)
    # from 10 kHz: pi/2 - atan(10 kHz / 5 kHz) of it
    band = math.sqrt((math.pi / 2 - math.atan(2.0)) * 2 * (50e-12) ** 2 / 100e6 * 5e3)
    assert model.jitter_rms(f, l) == approx(band, rel=2e-3)
    # twice the bandwidth: from 10 kHz, pi/2 - atan(1) of twice the noise bandwidth
    band2 = math.sqrt((math.pi / 2 - math.atan(1.0)) * 2 * (50e-12) ** 2 / 100e6 * 10e3)
    assert model.jitter_rms(f, model.tdc_part(f, 50e-12, 10e3)) == approx(band2, rel=2e-3)


# ---- the ISF of a pure sine ---------------------------------------------------------------
def sine_with_kicks(n_kicks=24, cycles=6, dv=1e-4, f0=3.2e9, amp=1.0):
    """Crossings of an ideal LC oscillator, v = A sin(w t + phi), kicked by dv at n_kicks
    points a 1/n_kicks cycle apart (the state moves exactly: A sin psi + dv, A cos psi)."""
    w, t0 = 2 * math.pi * f0, 1 / f0
    kicks = 10 * t0 + np.arange(n_kicks) * (cycles + 1 / n_kicks) * t0
    phi, a, rise, fall, theta, amps = 0.0, amp, [], [], [], []
    edges = [0.0, *kicks, kicks[-1] + cycles * t0]
    for k in range(len(edges) - 1):
        lo, hi = edges[k], edges[k + 1]
        n = np.arange(math.floor((w * lo + phi) / (2 * math.pi)) - 1, math.ceil((w * hi + phi) / (2 * math.pi)) + 1)
        for c, off in ((rise, 0.0), (fall, math.pi)):
            t = (2 * math.pi * n + off - phi) / w
            c.extend(t[(t >= lo) & (t < hi)])
        if k < len(kicks):
            psi = w * kicks[k] + phi
            theta.append(psi % (2 * math.pi))
            amps.append(a)
            v, u = a * math.sin(psi) + dv, a * math.cos(psi)
            a, psi2 = math.hypot(v, u), math.atan2(v, u)
            phi = psi2 - w * kicks[k]
            phi -= 2 * math.pi * round((phi - (psi - w * kicks[k])) / (2 * math.pi))
    return np.array(rise), np.array(fall), kicks, np.array(theta), t0, np.array(amps)


def test_isf_of_a_pure_sine():
    rise, fall, kicks, theta, t0, amps = sine_with_kicks()
    period, dt, resid = model.kick_steps(rise, fall, kicks, 0.5 * t0)
    assert period == approx(t0, rel=1e-9)
    assert resid < 1e-18
    c, amp, dv = 1e-12, 1.0, 1e-4
    g = model.isf(dt, period, c * dv, c * amp)
    # v = A sin(theta): Gamma(theta) = cos(theta) (the ideal tank keeps what each kick did to
    # its amplitude: A / A_k); its rms 1/sqrt(2), its mean 0
    assert np.max(np.abs(g - np.cos(theta) * amp / amps)) < 2e-3
    g_rms, g_dc = model.gamma_stats(theta, g)
    assert g_rms == approx(1 / math.sqrt(2), rel=3e-3)
    assert abs(g_dc) < 2e-3
    # a kick just after the rising crossing advances the phase: Gamma > 0 there, < 0 half a cycle on
    i0 = int(np.argmin(np.abs(theta)))
    ih = int(np.argmin(np.abs(theta - math.pi)))
    assert g[i0] > 0.95 and g[ih] < -0.95
    # the charge's sign is the ISF's: a swapped kick reads -Gamma, twice the charge half of it
    assert same(model.isf(dt, period, -c * dv, c * amp), -g)
    assert model.gamma_stats(theta, model.isf(dt, period, 2 * c * dv, c * amp))[0] == approx(g_rms / 2, rel=1e-9)


def test_hajimiri_lee_for_a_stationary_white_source():
    theta = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    gamma = np.cos(theta)
    f = np.array([1e5, 1e6])
    q, s = 1e-12, 1e-22
    l = model.osc_free_running(f, theta, gamma, q, np.full(32, s))
    want = 0.5 * s / (8 * math.pi ** 2 * q ** 2 * f ** 2)
    assert same(l, want, rel=1e-9)
    # a flicker current, stationary: it only enters through Gamma_dc
    a = np.full((32, 2), 1e-11)
    assert np.allclose(model.osc_free_running(f, theta, gamma, q, np.zeros(32), [a]), 0, atol=1e-40)
    l_dc = model.osc_free_running(f, theta, gamma + 0.1, q, np.zeros(32), [a])
    assert same(l_dc, (0.1 * 1e-11) ** 2 / (8 * math.pi ** 2 * q ** 2 * f ** 2), rel=1e-9)


def test_cycle_weights():
    th = np.array([3.0, 0.5, 1.0, 5.0])
    w = model.cycle_weights(th)
    assert w.sum() == approx(1.0)
    # 0.5: half the gap to 5.0 (through 2 pi) and half the gap to 1.0
    assert w[1] == approx(0.5 * ((0.5 + 2 * math.pi - 5.0) + 0.5) / (2 * math.pi))


# ---- realignment, loop, DAC ---------------------------------------------------------------
def test_realignment_high_pass_and_low_pass():
    f = np.array([1e3, 1e4])
    for beta in (0.3, 0.93, 1.0):
        g = model.realign(f, beta)
        assert np.allclose(np.abs(g), 1.0, atol=1e-3)
        # the oscillator's share: j w T (2 - beta) / (2 beta) at low offsets
        want = 2 * math.pi * f * 1e-8 * (2 - beta) / (2 * beta)
        assert same(np.abs(1 - g), want, rel=2e-3)
    # a weaker realignment passes more of the oscillator's noise
    assert abs(1 - model.realign([1e6], 0.5)[0]) > abs(1 - model.realign([1e6], 0.93)[0])


def test_dac_part_of_white_noise_through_a_one_pole_filter():
    # An independent answer in closed form. White noise S0 (V^2/Hz) through a one-pole filter
    # at p gives vtune S0 / (1 + (f/p)^2); through Kv it is frequency noise, its phase noise
    # Kv^2 S_v / (2 f^2) (phase 2 pi Kv int v dt, one side). Between the loop's bandwidth B
    # and the reference rate the realignment's high-pass is its low-offset form
    # (pi f T (2 - beta) / beta)^2 (Techniques for Low Jitter Clock Multiplication, 3.6.1: the
    # phase error left after each pulse), and the first-order loop's 1 - G leaves
    # (f/B)^2 / (1 + (f/B)^2). The f^2 cancels, and
    #   int L df = Kv^2 S0 (pi T (2 - beta)/beta)^2 / 2 * p^2 / (p^2 - B^2)
    #              * [p (atan(b/p) - atan(a/p)) - B (atan(b/B) - atan(a/B))]
    kv, s0, p, bw, beta, t = 30e6, (25e-9) ** 2, 195e3, 4e3, 0.9, 1e-8
    lo, hi = 10e3, 2e6
    f = model.freq_grid(lo, hi, 6000)
    l = model.dac_part(f, s0 / (1 + (f / p) ** 2), kv, beta, bw)
    k = kv ** 2 * s0 * (math.pi * t * (2 - beta) / beta) ** 2 / 2
    integral = k * p ** 2 / (p ** 2 - bw ** 2) * (p * (math.atan(hi / p) - math.atan(lo / p))
                                                  - bw * (math.atan(hi / bw) - math.atan(lo / bw)))
    want = math.sqrt(2 * integral) / (2 * math.pi * 3.2e9)
    assert model.jitter_rms(f, l, lo=lo, hi=hi) == approx(want, rel=2e-3)
    # Kv enters once in the jitter, S0 as its root; the loop's 1 - G is a high-pass, so a
    # wider loop takes more away (here, with B = 8 kHz, the closed form again)
    assert model.jitter_rms(f, model.dac_part(f, s0 / (1 + (f / p) ** 2), 2 * kv, beta, bw),
                            lo=lo, hi=hi) == approx(2 * want, rel=2e-3)
    bw2 = 8e3
    integral2 = k * p ** 2 / (p ** 2 - bw2 ** 2) * (p * (math.atan(hi / p) - math.atan(lo / p))
                                                    - bw2 * (math.atan(hi / bw2) - math.atan(lo / bw2)))
    assert model.jitter_rms(f, model.dac_part(f, s0 / (1 + (f / p) ** 2), kv, beta, bw2), lo=lo, hi=hi) \
        == approx(math.sqrt(2 * integral2) / (2 * math.pi * 3.2e9), rel=2e-3)
    # at half the reference rate with a full realignment (beta = 1) G_ref = -j 2/pi, so
    # |1 - G_ref|^2 = 1 + 4/pi^2, and a 5 kHz loop's 1 - G is 1 to within 1e-8 there
    l50 = model.dac_part(np.array([50e6]), np.array([s0]), kv, 1.0, 5e3)
    assert l50[0] == approx(kv ** 2 * s0 / (2 * 50e6 ** 2) * (1 + 4 / math.pi ** 2), rel=1e-7)


def test_osc_part_known_answers():
    # Each factor by a known answer of its own. At half the reference rate with beta = 1 the
    # realignment's G_ref = -j 2/pi (the hold's sinc at pi/2, its half-period delay), so
    # |1 - G_ref|^2 = 1 + 4/pi^2 = 1.405, while the loop's 1 - G is 1 to within 1e-8
    f = np.array([50e6])
    assert model.osc_part(f, [1e-15], 1.0, 5e3)[0] == approx(1e-15 * (1 + 4 / math.pi ** 2), rel=1e-7)
    # Far below the reference rate the realignment leaves (omega T (2 - beta)/(2 beta))^2: the
    # phase error left after each pulse, (1 - beta) of the error before it, is held between
    # pulses. At the loop's bandwidth |1 - G|^2 = |j / (1 + j)|^2 = 1/2. So with beta = 1:
    # L_free (pi f T)^2 / 2 at f = BW
    got = model.osc_part(np.array([5e3]), [1e-9], 1.0, 5e3)[0]
    assert got == approx(1e-9 * (math.pi * 5e3 * 1e-8) ** 2 / 2, rel=1e-6)
    # beta = 0.5: (3 pi f T)^2, nine times the full realignment's
    got = model.osc_part(np.array([5e3]), [1e-9], 0.5, 5e3)[0]
    assert got == approx(1e-9 * (3 * math.pi * 5e3 * 1e-8) ** 2 / 2, rel=1e-6)
    # a 10 kHz loop at 5 kHz: |1 - G|^2 = (1/2)^2 / (1 + (1/2)^2) = 1/5
    got = model.osc_part(np.array([5e3]), [1e-9], 1.0, 10e3)[0]
    assert got == approx(1e-9 * (math.pi * 5e3 * 1e-8) ** 2 / 5, rel=1e-6)
    # far inside the loop both high-passes act: (pi f T)^2 (f / BW)^2 at f = 50 Hz, BW 5 kHz
    got = model.osc_part(np.array([50.0]), [1e-3], 1.0, 5e3)[0]
    assert got == approx(1e-3 * (math.pi * 50 * 1e-8) ** 2 * 1e-4 / (1 + 1e-4), rel=1e-6)


def test_osc_part_integrates_to_a_closed_form():
    # Free-running white phase noise L0 (f1/f)^2 through the realignment's low-offset form
    # (pi f T (2 - beta)/beta)^2 and the loop's (f/B)^2 / (1 + (f/B)^2): the f^2 cancels, and
    # from a to b the integral is L0 f1^2 (pi T (2 - beta)/beta)^2 (b - a - B (atan(b/B) - atan(a/B)))
    l0, f1, beta, bw, t = 1e-11, 1e6, 0.93, 4.6e3, 1e-8
    lo, hi = 1e3, 100e3
    f = model.freq_grid(lo, hi, 6000)
    l = model.osc_part(f, l0 * (f1 / f) ** 2, beta, bw)
    c = l0 * f1 ** 2 * (math.pi * t * (2 - beta) / beta) ** 2
    integral = c * (hi - lo - bw * (math.atan(hi / bw) - math.atan(lo / bw)))
    want = math.sqrt(2 * integral) / (2 * math.pi * 3.2e9)
    # the low-offset form is good to about (omega T)^2 / 12 relative: 3e-5 at 100 kHz
    assert model.jitter_rms(f, l, lo=lo, hi=hi) == approx(want, rel=1e-3)
    # without the loop's factor the band would hold c (b - a): 3 % more jitter; without the
    # realignment's, some 1e6 times more: both far outside the tolerance
    assert math.sqrt(2 * c * (hi - lo)) / (2 * math.pi * 3.2e9) > want * 1.02


def test_loop_bandwidth_of_the_logics_estimate():
    # the logic's estimate (rtl/nepilo_ctrl.sv): one fine count of 50 ps, a 1 MHz error gives
    # 3.125 ps = 0.0625 counts a reference period; L = 0.0625 Kdac[MHz a code] 2^gain / 4096;
    # bandwidth L / (2 pi 20 ns). With 0.16 MHz a code, gain 8: L = 6.25e-4, 4.97 kHz
    lg = model.loop_gain(0.16e6, 50e-12, 8)
    assert lg == approx(6.25e-4, rel=1e-12)
    bw = model.loop_bandwidth(0.16e6, 50e-12, 8)
    assert bw == approx(6.25e-4 / (2 * math.pi * 20e-9), rel=4e-4)          # 4.97 kHz
    assert bw == approx(-math.log(1 - 6.25e-4) * 1e8 / (4 * math.pi), rel=1e-12)
    # each figure moves it as the loop does: the DAC step in proportion, the TDC step
    # inversely, one more shift twice
    assert model.loop_bandwidth(0.32e6, 50e-12, 8) == approx(2 * bw, rel=4e-4)
    assert model.loop_bandwidth(0.16e6, 100e-12, 8) == approx(bw / 2, rel=4e-4)
    assert model.loop_bandwidth(0.16e6, 50e-12, 9) == approx(2 * bw, rel=4e-4)
    assert model.loop_bandwidth(0.16e6, 50e-12, 7) == approx(bw / 2, rel=4e-4)


def pulse_loop(beta, kdac, t_lsb, gain, df0, pairs, f0=3.2e9, fref=100e6):
    """The loop as the logic and the model run it, period by period, with no quantisation: a
    frequency error df drifts the output's time error by -df/(f0 fref) a period; each pulse
    cuts the error before it by beta; in the P period of each pair the correlator's P - F is
    minus the pulse's correction, in counts of t_lsb; the accumulator takes it shifted by gain,
    the DAC 12 bits above, each code kdac. Returns df after each pair."""
    y, df, out = 0.0, df0, []
    for _ in range(pairs):
        corr = 0.0
        for k in range(2):
            y -= df / (f0 * fref)         # a fast oscillator's edges come early
            c = beta * y                  # the pulse's correction
            y -= c
            if k == 0:
                corr = c                  # P holds the pulse: P - F = -c
        e = -corr / t_lsb
        df -= kdac * (e * 2.0 ** gain) / 2 ** 12     # acc <= acc - (e <<< gain)
        out.append(df)
    return np.array(out)


def test_loop_gain_is_the_pulse_loops_rate_whatever_the_injection_strength():
    # once the realignment has settled, each pulse corrects the whole drift of its period, so
    # the frequency error falls by (1 - L) a pair at any beta: the simulated rate over pairs
    # 200 to 2200 against loop_gain (a factor beta in L would miss by 2 at beta = 0.5)
    lg = model.loop_gain(0.135e6, 50e-12, 8)
    for beta in (0.5, 0.93, 1.0):
        df = pulse_loop(beta, 0.135e6, 50e-12, 8, 2e6, 2200)
        assert df[-1] > 0
        rate = 1 - (df[-1] / df[199]) ** (1 / 2000)
        assert rate == approx(lg, rel=1e-3)
    # a swapped sign in the detector runs away instead
    assert pulse_loop(1.0, -0.135e6, 50e-12, 8, 2e6, 200)[-1] > 2e6


def test_loop_bandwidth_refuses_garbled_figures():
    with pytest.raises(BudgetError, match="whole number"):
        model.loop_bandwidth(0.16e6, 50e-12, 8.5)
    with pytest.raises(BudgetError, match="outside"):
        model.loop_bandwidth(1e12, 50e-12, 8)
    with pytest.raises(BudgetError, match="positive"):
        model.loop_bandwidth(-0.16e6, 50e-12, 8)
    with pytest.raises(BudgetError, match="positive"):
        model.loop_bandwidth(0.16e6, 0.0, 8)
    with pytest.raises(BudgetError, match="missing"):
        model.loop_bandwidth(None, 50e-12, 8)
    with pytest.raises(BudgetError, match="missing"):
        model.loop_bandwidth(0.16e6, 50e-12, None)
    with pytest.raises(BudgetError, match="not a number"):
        model.loop_bandwidth(0.16e6, "50 ps", 8)
    with pytest.raises(BudgetError, match="outside"):
        model.loop_bandwidth(0.16e6, 50e-12, 256)


def test_every_part_needs_the_bandwidth():
    """No part falls back to the specification's 5 kHz: a missing bandwidth fails."""
    f = model.freq_grid(1e3, 50e6, 20)
    for call in (lambda: model.osc_part(f, np.ones(20), 0.9, None),
                 lambda: model.tdc_part(f, 50e-12, None),
                 lambda: model.dac_part(f, np.ones(20), 30e6, 0.9, None),
                 lambda: model.t_eff(50e-12, None),
                 lambda: model.loop_lowpass(f, None)):
        with pytest.raises(BudgetError, match="loop bandwidth: missing"):
            call()
    for call in (lambda: model.osc_part(f, np.ones(20), 0.9),
                 lambda: model.tdc_part(f, 50e-12),
                 lambda: model.dac_part(f, np.ones(20), 30e6, 0.9)):
        with pytest.raises(TypeError):
            call()
    with pytest.raises(BudgetError, match="free-running phase noise: missing"):
        model.osc_part(f, None, 0.9, 5e3)
    with pytest.raises(BudgetError, match="injection strength: missing"):
        model.osc_part(f, np.ones(20), None, 5e3)
    with pytest.raises(BudgetError, match="19 values, not 20"):
        model.osc_part(f, np.ones(19), 0.9, 5e3)
    with pytest.raises(BudgetError, match="not numeric"):
        model.dac_part(f, ["a"] * 20, 30e6, 0.9, 5e3)


# ---- the injection instant ------------------------------------------------------------------
def test_edge_white_is_kt_over_c_of_an_rc_ramp():
    r, c, slope = 21e3, 125e-15, 0.21e9
    tau_rc, tc = r * c, 5e-9
    tau = np.linspace(tc - 2 * tau_rc, tc, 2001)
    h = -1 / (c * slope) * np.exp((tau - tc) / tau_rc)
    s = np.full(tau.size, 4 * KT / r)
    var = model.edge_white(tau, h, s, tail=tau_rc)
    assert math.sqrt(var) == approx(math.sqrt(KT / c) / slope, rel=1e-4)
    # without the tail the window alone is short by exp(-4) of it
    assert model.edge_white(tau, h, s) == approx(var * (1 - math.exp(-4)), rel=1e-4)


def test_edge_flicker_and_inj_part():
    tau = np.linspace(0, 1e-9, 11)
    h = np.full(11, 2e4)
    a = np.full((11, 3), 1e-12)
    assert same(model.edge_flicker(tau, h, a), (2e4 * 1e-12 * 1e-9) ** 2)
    assert same(model.edge_flicker(tau, -h, a), (2e4 * 1e-12 * 1e-9) ** 2)
    # white pulses, full realignment: the band holds 2 * int_0^1/2 sinc^2 of the variance
    f = model.freq_grid(10e3, 50e6, 3000)
    sig = 1e-12
    l = model.inj_part(f, sig ** 2, np.zeros(f.size), 1.0)
    from scipy.integrate import quad
    frac = 2 * quad(lambda x: np.sinc(x) ** 2, 1e-4, 0.5)[0]
    assert model.jitter_rms(f, l) == approx(sig * math.sqrt(frac), rel=2e-3)


def test_inj_part_flicker_and_white_add():
    # a 1/f timing flicker S_fl = k / f (s^2/Hz, one side), full realignment: the band holds
    # int_lo^hi k/f sinc^2(f/F) df; with white pulses beside it the variances add
    from scipy.integrate import quad
    f = model.freq_grid(10e3, 50e6, 3000)
    k = 1e-24 * 1e4                       # 1e-24 s^2/Hz at 10 kHz
    # in u = ln f: int k sinc^2(e^u / F) du
    var_fl = quad(lambda u: k * np.sinc(np.exp(u) / model.FREF) ** 2, math.log(10e3), math.log(50e6))[0]
    l = model.inj_part(f, 0.0, k / f, 1.0)
    assert model.jitter_rms(f, l) == approx(math.sqrt(var_fl), rel=3e-3)
    sig = 1e-12
    frac = 2 * quad(lambda x: np.sinc(x) ** 2, 1e-4, 0.5)[0]
    l2 = model.inj_part(f, sig ** 2, k / f, 1.0)
    assert model.jitter_rms(f, l2) == approx(math.sqrt(var_fl + sig ** 2 * frac), rel=3e-3)


# ---- garbled inputs -------------------------------------------------------------------------
@pytest.mark.parametrize("bad, why", [(None, "missing"), ([], "empty"), ("abc", "not numeric"),
                                      (["a", "b"], "not numeric"), ([1.0, float("nan")], "not finite")])
def test_garbled_arrays_fail(bad, why):
    with pytest.raises(BudgetError, match=why):
        model.jitter_rms(bad, [1e-12, 1e-12])


@pytest.mark.parametrize("bad, why", [(None, "missing"), ("50", "not a number"), (float("inf"), "not finite"),
                                      (-5e-12, "positive"), ([1, 2], "not a number")])
def test_garbled_numbers_fail(bad, why):
    with pytest.raises(BudgetError, match=why):
        model.t_eff(bad, 5e3)


def test_mis_sized_inputs_fail():
    f = model.freq_grid(1e3, 50e6, 50)
    with pytest.raises(BudgetError, match="49 values, not 50"):
        model.jitter_rms(f, np.ones(49))
    with pytest.raises(BudgetError, match="values, not"):
        model.dac_part(f, np.ones(10), 30e6, 0.9, 5e3)
    with pytest.raises(BudgetError, match="offsets"):
        model.osc_free_running(f, [0, 1, 2], [1, 0, -1], 1e-12, [1, 1, 1], [np.ones((3, 4))])
    with pytest.raises(BudgetError, match="do not span"):
        model.jitter_rms(model.freq_grid(1e5, 50e6, 50), np.ones(50))
    with pytest.raises(BudgetError, match="outside"):
        model.realign(f, 1.5)
    with pytest.raises(BudgetError, match="fewer than two crossings"):
        rise, fall, kicks, _, t0, _ = sine_with_kicks(n_kicks=4, cycles=1)
        model.kick_steps(rise, fall, kicks, 2 * t0)


# ---- readers ---------------------------------------------------------------------------------
RAW = """Title: t
Date: d
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.xa.nsg13_lv_nmos\tvoltage-density
\t2\tonoise_n.xa.nsg13_lv_nmos_flicker\tvoltage-density
\t3\tonoise_n.xa.nsg13_lv_nmos_idid\tvoltage-density
\t4\tonoise_n.xb.nr1_body 1/f noise\tvoltage-density
Values:
 0\t1.000000e+04
\t3.0e-12
\t2.0e-12
\t1.0e-12
\t0.0
 1\t1.000000e+05
\t2.0e-12
\t1.0e-12
\t1.5e-12
\t0.0
"""


def test_raw_reader_and_device_noise(tmp_path):
    p = tmp_path / "n.raw"
    p.write_text(RAW)
    names, d = sims.read_raw(p)
    assert names[4] == "onoise_n.xb.nr1_body 1/f noise" and d.shape == (2, 5)
    dev = sims.device_noise(names, d, "onoise_n.")
    assert list(dev) == ["xa.nsg13_lv_nmos"]
    tot, fl = dev["xa.nsg13_lv_nmos"]
    assert same(tot, [9e-24, 4e-24]) and same(fl, [4e-24, 1e-24])
    p.write_text(RAW.replace("\t1.5e-12\n", ""))
    with pytest.raises(BudgetError, match="values, not"):
        sims.read_raw(p)
    with pytest.raises(BudgetError, match="can't read"):
        sims.read_raw(tmp_path / "none.raw")


def test_loglog():
    fx = [1e4, 1e5, 1e6]
    y = [1e-18, 1e-19, 1e-20]
    assert same(sims.loglog(fx, y, [3e4, 1e7, 1e3]), [1e-18 / 3, 1e-21, 1e-17], rel=1e-9)


OSC_SCHEMATIC = """.subckt osc_core outp outn vtune inj b0 b1 b2 b3 b4 ibias vdd vss
xm1 outp outn tail vss sg13_lv_nmos w=60u l=0.13u ng=30
xm2 outn outp tail vss sg13_lv_nmos w=60u l=0.13u ng=30
xmd ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmt tail tg vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=36
xv1 vtune outp vtune vss sg13_lv_nmos w=20u l=0.25u ng=10 rfmode=1
.ends osc_core
"""
# an extraction's form: one device a finger, drain and source either way round, upper case
OSC_EXTRACTED = """.subckt osc_core outp outn vtune inj b0 b1 b2 b3 b4 ibias vdd vss
X7 outp outn tail vss sg13_lv_nmos w=2u l=0.13u
X8 tail outn outp vss sg13_lv_nmos w=2u l=0.13u
X9 outn outp tail vss sg13_lv_nmos w=2u l=0.13u
X10 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u
X11 vss tg tail vss sg13_lv_nmos w=2u l=0.5u
X12 tail tg vss vss sg13_lv_nmos w=2u l=0.5u
X13 outn tail outp vss sg13_lv_nmos w=2u l=0.13u
.ends
"""


def test_osc_fingers_finds_each_followed_device():
    assert sims.osc_fingers(OSC_SCHEMATIC) == {"xm1": ["xosc.xm1"], "xm2": ["xosc.xm2"],
                                               "xmt": ["xosc.xmt"], "xmd": ["xosc.xmd"]}
    # X13 has its gate on tail: none of the followed devices
    assert sims.osc_fingers(OSC_EXTRACTED) == {"xm1": ["xosc.x7", "xosc.x8"], "xm2": ["xosc.x9"],
                                               "xmt": ["xosc.x11", "xosc.x12"], "xmd": ["xosc.x10"]}
    with pytest.raises(BudgetError, match="no instance of xm2"):
        sims.osc_fingers(OSC_EXTRACTED.replace("X9 outn outp", "X9 outn vdd"))
    with pytest.raises(BudgetError, match="no .subckt osc_core"):
        sims.osc_fingers(OSC_SCHEMATIC.replace("osc_core", "osc_cor"))
    with pytest.raises(BudgetError, match="no .subckt osc_core"):
        sims.osc_fingers("")


def test_the_run_refuses_missing_or_garbled_figures(tmp_path):
    """budget.run.budget checks this run's figures before it simulates anything."""
    import types
    from budget import run
    bench = types.SimpleNamespace(RUN=tmp_path, VDD=1.2, CORNER="tt", GAIN=8)
    par = {"inj_strength": 0.93, "vtune_lo_v": 0.1, "vtune_hi_v": 1.1}
    good = dict(blk={"gro_tdc": {"gro_tdc_fit_lsb_ps": 50.0}, "dac_r2r8": {"dac_r2r8_noise_nv": 25.7}},
                preset={"band": 14, "dac": 168, "vtune": 0.7875}, params=par, kvco=33e6)
    for change, why in [({"blk": {"dac_r2r8": {"dac_r2r8_noise_nv": 25.7}}}, "gro_tdc_fit_lsb_ps.*missing"),
                        ({"params": {**par, "inj_strength": "strong"}}, "inj_strength.*not a number"),
                        ({"params": {**par, "inj_strength": 1.7}}, "inj_strength.*outside"),
                        ({"params": {"inj_strength": 0.93, "vtune_hi_v": 1.1}}, "vtune_lo_v.*missing"),
                        ({"params": {**par, "vtune_hi_v": 0.05}}, "not above"),
                        ({"kvco": None}, "budget_kvco_mhz_per_v.*missing"),
                        ({"blk": {"gro_tdc": {"gro_tdc_fit_lsb_ps": 50.0}, "dac_r2r8": {}}}, "dac_r2r8_noise_nv.*missing")]:
        args = {**good, **change}
        with pytest.raises(BudgetError, match=why):
            run.budget(bench, **args)
    with pytest.raises(BudgetError, match="GAIN.*missing"):
        run.budget(types.SimpleNamespace(RUN=tmp_path, VDD=1.2, CORNER="tt"), **good)


# ---- part 4's netlist, node and grid readers -------------------------------------------------
PULSE_BLOCK = """* a header line
.subckt inj_pulse_edge ref en pulse vdd vss
* a comment
xn1 s1 ref vss vss sg13_lv_nmos w=2u l=0.13u
xp1 s1 ref vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xrg s1 s1r vss rppd w=4.9u l=0.5u b=0
xc s1r s1r s1r vss sg13_lv_nmos w=1u l=1u
xn2 pulse s1r vss vss sg13_lv_nmos w=1u l=0.13u
cw_s1 s1 vss 3f
.ends inj_pulse_edge
"""
PULSE_DECK = "v1 a 0 0\nxdut ref en pulse vddd 0 inj_pulse_edge\n.end\n"


def test_spice_numbers():
    assert sims.spice_num("4.9u") == approx(4.9e-6)
    assert sims.spice_num("2meg") == approx(2e6)
    assert sims.spice_num("3f") == approx(3e-15)
    assert sims.spice_num("1.5e-3") == approx(1.5e-3)
    assert sims.spice_num("10k") == approx(1e4)
    for bad in ("abc", "", "u3"):
        with pytest.raises(BudgetError, match="not a SPICE number"):
            sims.spice_num(bad)


def test_inj_netlist_reads_the_block_and_its_deck():
    devs, ports, port_node, wires = sims.inj_netlist(PULSE_BLOCK, PULSE_DECK)
    assert ports == ["ref", "en", "pulse", "vdd", "vss"]
    assert port_node == {"ref": "ref", "en": "en", "pulse": "pulse", "vdd": "vddd", "vss": "0"}
    assert [d[0] for d in devs] == ["xn1", "xp1", "xrg", "xc", "xn2"]
    assert devs[2] == ("xrg", ["s1", "s1r", "vss"], "rppd", "w=4.9u l=0.5u b=0")
    assert wires == [("cw_s1", "s1", "vss", pytest.approx(3e-15))]
    # the earlier block's name (inj_pulse, the RC-delay design, no longer in circuits/) is taken
    # for no block: the helper reads inj_pulse_edge only
    with pytest.raises(BudgetError, match="no .subckt inj_pulse_edge"):
        sims.inj_netlist(PULSE_BLOCK.replace(".subckt inj_pulse_edge", ".subckt inj_pulse"), PULSE_DECK)
    with pytest.raises(BudgetError, match="no known device model"):
        sims.inj_netlist(PULSE_BLOCK.replace("sg13_lv_pmos", "sg13_lv_pmosx"), PULSE_DECK)
    with pytest.raises(BudgetError, match="no xdut line"):
        sims.inj_netlist(PULSE_BLOCK, PULSE_DECK.replace(" vddd 0 ", " vddd "))
    with pytest.raises(BudgetError, match="no xdut line"):
        sims.inj_netlist(PULSE_BLOCK, PULSE_DECK.replace("inj_pulse_edge", "inj_pulse"))


def test_inj_topology_capacitances_and_rc_nodes():
    devs, _, _, wires = sims.inj_netlist(PULSE_BLOCK, PULSE_DECK)
    cap, drives, rc = sims.inj_topology(devs, wires)
    # a gate: 12.5 fF/um2 of channel plus 0.3 fF/um of overlap a side; a drain 1 fF/um
    gate = lambda w, l: w * l * 12.5e-3 + 2 * w * 0.3e-9
    assert cap["ref"] == approx(gate(2e-6, 0.13e-6) + gate(4e-6, 0.13e-6))
    assert cap["s1"] == approx(2e-6 * 1e-9 + 4e-6 * 1e-9 + 3e-15)
    # s1r: the MOS capacitor's gate (drain tied to source adds no drain) and xn2's gate
    assert cap["s1r"] == approx(gate(1e-6, 1e-6) + gate(1e-6, 0.13e-6))
    assert "vdd" not in cap and "vss" not in cap
    assert drives["ref"] == {"s1"} and drives["s1r"] == {"pulse"}
    # the resistor's far end holds the MOS capacitor: an RC node; its near end does not
    assert rc == ["s1r"]
    with pytest.raises(BudgetError, match="four nodes, w and l"):
        sims.inj_topology([("xm", ["a", "b", "c", "d"], "sg13_lv_nmos", "l=0.13u")], [])


def ramp(t, t0, dur, up, vdd=1.2):
    """A linear edge from t0 over dur, rising (up) or falling."""
    x = np.clip((t - t0) / dur, 0, 1)
    return vdd * (x if up else 1 - x)


def test_inj_grids_follow_each_node_until_the_nodes_it_drives_arrive():
    t = np.arange(0, 3e-9, 1e-12)
    v = {"s1": ramp(t, 1.02e-9, 40e-12, False), "s2": ramp(t, 1.05e-9, 40e-12, True),
         "pulse": ramp(t, 1.10e-9, 20e-12, True) - ramp(t, 1.15e-9, 20e-12, True),
         "quiet": np.full(t.size, 1.2)}
    grids, tc = sims.inj_grids(t, v, 1.2, 1.0e-9, 1.16e-9, {"s1": {"s2"}}, [])
    assert "quiet" not in grids
    # s1 departs (2 % of vdd) at about 1.0208 ns, starts PRE before; ends when s2 is within 10 %
    # of vdd of its rail (1.05 ns + 0.9 x 40 ps), 3 points at least
    g = grids["s1"]
    assert g[0] == pytest.approx(1.0208e-9 - 20e-12, abs=1.5e-12)
    assert g[-1] == pytest.approx(1.086e-9, abs=1.5e-12)
    assert len(g) == 3 and np.all(np.diff(g) > 0)
    assert tc["s1"] == pytest.approx(1.04e-9, abs=1e-13) and tc["s2"] == pytest.approx(1.07e-9, abs=1e-13)
    # the pulse's own grid: from PRE before it departs (1.1004 ns) until it is back within 10 %
    # of vdd of 0 after its fall (1.168 ns, the first point after it; POST after the fall would
    # be 1.17 ns), not just after its rise
    assert grids["pulse"][0] == pytest.approx(1.1004e-9 - 20e-12, abs=1.5e-12)
    assert grids["pulse"][-1] == pytest.approx(1.169e-9, abs=1e-15)
    assert tc["pulse"] == pytest.approx(1.11e-9, abs=1e-13)
    # an RC node that never crosses vdd/2 in its window is refused
    v["s1"] = 1.2 - 0.3 * ramp(t, 1.02e-9, 40e-12, True)
    with pytest.raises(BudgetError, match="RC node s1"):
        sims.inj_grids(t, v, 1.2, 1.0e-9, 1.16e-9, {}, ["s1"])


def test_rc_tail_of_an_exponential():
    tau = 0.8e-9
    times = np.array([1e-9, 1.3e-9])
    h = -2e4 * np.exp((times - 2e-9) / tau)
    assert sims.rc_tail(times, h, "rc") == approx(tau, rel=1e-12)
    for bad in ([-2e4, 1e4], [-2e4, -1e4], [0.0, 1e4]):
        with pytest.raises(BudgetError, match="does not grow"):
            sims.rc_tail(times, np.array(bad), "rc")


def test_ideal_bias_takes_the_runs_own_currents_and_refuses_a_missing_one():
    text = sims.ideal_bias({"osc": 42.3, "div": 99.6, "buf": 98.1})
    assert "iref vdd ibias 42.3u" in text and "ibd vdd ibd 99.6u" in text and "ibb vdd ibb 98.1u" in text
    for bad in (None, {"osc": 42.3, "div": 99.6}, {"osc": "x", "div": 99.6, "buf": 98.1},
                {"osc": -1.0, "div": 99.6, "buf": 98.1}):
        with pytest.raises(BudgetError):
            sims.ideal_bias(bad)


def test_gain_register_mantissa_and_shift():
    # 8: the plain shift (e * 256); 0x74: mantissa 7, shift 4 (e * 112); 0x08 and 0x18 alike
    assert model.gain_factor(8) == 256.0 and model.gain_factor(0x18) == 256.0
    assert model.gain_factor(0x74) == 112.0 and model.gain_factor(0x47) == 4 * 128.0
    lg8 = model.loop_gain(0.16e6, 50e-12, 8)
    assert model.loop_gain(0.16e6, 50e-12, 0x74) == approx(lg8 * 112 / 256, rel=1e-12)
    assert model.loop_gain(0.16e6, 50e-12, 0xF4) == approx(lg8 * 240 / 256, rel=1e-12)
    for bad in (-1, 256, 7.5, None, "8"):
        with pytest.raises(BudgetError):
            model.gain_factor(bad)
