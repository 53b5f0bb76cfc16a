"""Tests of benches/measure.py on signals with known answers, and on bad inputs."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure as m  # noqa: E402

T0, TREF = m.T0, m.TREF


def sine(f, t_end, dt=1e-12, phase=0.0, t0=0.0):
    t = np.arange(t0, t_end, dt)
    return t, np.sin(2 * np.pi * f * t + phase)


def ref_edges(n, t0=1e-9, step_at=None, step=0.0):
    r = t0 + TREF * np.arange(n)
    if step_at is not None:
        r[r >= step_at] += step
    return r


def grid(ref, err=None, n_div=32, offset=50e-12):
    """Output crossings: n_div a reference period on a T0 grid from each reference edge."""
    out = []
    for k, r in enumerate(ref):
        e = np.zeros(n_div) if err is None else err(k)
        out.append(r + offset + T0 * np.arange(n_div) + e)
    return np.concatenate(out)


# ---- crossings and periods -----------------------------------------------------------
def test_crossings_rise_and_fall_of_a_sine():
    t, v = sine(1e9, 10e-9, dt=3e-12, phase=0.1)
    r = m.crossings(t, v, 0.0, "rise")
    f = m.crossings(t, v, 0.0, "fall")
    # a rising zero of sin(2 pi f t + 0.1) is at t = (k - 0.1/2pi)/f
    assert r[0] == pytest.approx((1 - 0.1 / (2 * np.pi)) / 1e9, abs=0.05e-12)
    assert f[0] == pytest.approx((0.5 - 0.1 / (2 * np.pi)) / 1e9, abs=0.05e-12)
    assert np.all(np.abs(f[: len(r)] - r[: len(f)] + 0.5e-9) < 0.1e-12)  # fall before rise


def test_crossings_level_and_ramp():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.2, 0.0])
    assert m.crossings(t, v, 0.6, "rise") == pytest.approx([0.5], rel=1e-6, abs=1e-15)
    assert m.crossings(t, v, 0.6, "fall") == pytest.approx([1.5], rel=1e-6, abs=1e-15)


def test_periods_of_a_sine():
    t, v = sine(3.2e9, 5e-9, dt=1e-12)
    p = m.periods(m.crossings(t, v))
    assert np.mean(p) == pytest.approx(T0, rel=1e-4, abs=1e-15)    # not 2 T0, not T0/2


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0]), np.array([0.0])),             # unequal lengths
    (np.array([0.0]), np.array([0.0])),                   # one sample
    (np.array([0.0, np.nan]), np.array([0.0, 1.0])),      # non-finite
    (np.array([1.0, 0.0]), np.array([0.0, 1.0])),         # time backwards
])
def test_crossings_refuses_garbled_input(bad):
    with pytest.raises(m.MeasureError):
        m.crossings(*bad)


def test_crossings_refuses_unknown_edge():
    with pytest.raises(m.MeasureError):
        m.crossings(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, "up")


def test_periods_needs_two_crossings():
    with pytest.raises(m.MeasureError):
        m.periods(np.array([1.0]))


# ---- cycle counts and lock ------------------------------------------------------------
def test_cycles_per_period_counts_32_and_a_slip():
    ref = ref_edges(6)
    out = grid(ref)
    assert list(m.cycles_per_period(out, ref)) == [32] * 5
    slipped = np.delete(out, 100)            # one output cycle lost in the fourth period
    assert list(m.cycles_per_period(slipped, ref)) == [32, 32, 32, 31, 32]


def test_lock_holds_for_a_clean_grid():
    ref = ref_edges(25)
    locked, counts, pp = m.lock(grid(ref), ref)
    assert locked == 1 and pp == pytest.approx(0.0, rel=1e-6, abs=1e-15) and len(counts) == 20


def test_lock_fails_on_phase_wander_over_tolerance():
    ref = ref_edges(25)
    # 0.35 ps a period: 7.0 ps over the 20 periods judged (21 edges, 20 steps)
    wander = lambda k: np.full(32, 0.35e-12 * k)
    locked, _, pp = m.lock(grid(ref, wander), ref)
    assert locked == 0 and pp == pytest.approx(20 * 0.35e-12, rel=1e-6, abs=1e-15)
    slow = lambda k: np.full(32, 0.15e-12 * k)     # 3.0 ps over 20 steps: locked
    assert m.lock(grid(ref, slow), ref)[0] == 1


def test_lock_fails_on_a_cycle_slip():
    ref = ref_edges(25)
    out = np.delete(grid(ref), 32 * 15 + 3)
    assert m.lock(out, ref)[0] == 0


def test_lock_judges_only_the_last_periods():
    ref = ref_edges(40, step_at=100e-9, step=31.25e-12)   # step in period 10, settled after
    out = grid(ref)
    assert m.lock(out, ref, n_last=20)[0] == 1
    assert m.lock(out, ref, n_last=35)[0] == 1              # grid follows the step exactly
    ref_bad = ref.copy()
    ref_bad[-5:] += 20e-12                                 # reference moves, output does not
    assert m.lock(out, ref_bad, n_last=20)[0] == 0


def test_lock_needs_enough_reference_edges():
    ref = ref_edges(10)
    with pytest.raises(m.MeasureError):
        m.lock(grid(ref), ref, n_last=20)


# ---- deterministic jitter -------------------------------------------------------------
def sawtooth(pp):
    """Phase error growing linearly through a period, corrected at the injection (cycle 6)."""
    def err(k):
        i = np.arange(32)
        return pp * (((i - 6) % 32) / 31.0)
    return err


def one_crossing(dt, at=6):
    """Every crossing on the grid but one a period, moved by dt (the injection's disturbance)."""
    def err(k):
        e = np.zeros(32)
        e[at] = dt
        return e
    return err


def test_dj_edges_of_a_sawtooth():
    ref = ref_edges(15)
    assert m.dj_pp_edges(grid(ref, sawtooth(2.0e-12)), ref) == pytest.approx(2.0e-12, rel=1e-6, abs=1e-15)
    # a factor of 2 in the error is a factor of 2 in the figure
    assert m.dj_pp_edges(grid(ref, sawtooth(4.0e-12)), ref) == pytest.approx(4.0e-12, rel=1e-6, abs=1e-15)


def test_dj_edges_picks_the_worst_period_in_either_order():
    ref = ref_edges(15)
    a = lambda k: sawtooth(1.0e-12 if k < 10 else 2.5e-12)(k)
    b = lambda k: sawtooth(2.5e-12 if k < 10 else 1.0e-12)(k)
    assert m.dj_pp_edges(grid(ref, a), ref, n_last=10) == pytest.approx(2.5e-12, rel=1e-6, abs=1e-15)
    # the worst of the last 10 periods: in b, periods 4..9 hold 2.5 ps
    assert m.dj_pp_edges(grid(ref, b), ref, n_last=10) == pytest.approx(2.5e-12, rel=1e-6, abs=1e-15)
    assert m.dj_pp_edges(grid(ref, b), ref, n_last=4) == pytest.approx(1.0e-12, rel=1e-6, abs=1e-15)


@pytest.mark.parametrize("rise_pp, fall_pp", [(2.0e-12, 0.8e-12), (0.8e-12, 2.0e-12)])
def test_dj_takes_the_worse_of_rising_and_falling_in_either_order(rise_pp, fall_pp):
    ref = ref_edges(15)
    rise = grid(ref, one_crossing(rise_pp), offset=50e-12)
    fall = grid(ref, one_crossing(fall_pp, at=20), offset=50e-12 + T0 / 2)
    worse, r, f = m.dj_pp(rise, fall, ref)
    assert r == pytest.approx(rise_pp, rel=1e-6, abs=1e-15) and f == pytest.approx(fall_pp, rel=1e-6, abs=1e-15)
    assert worse == pytest.approx(2.0e-12, rel=1e-6, abs=1e-15)


def half_sine_wave(ref, moved, d, dt=0.05e-12):
    """A 3.2 GHz wave made of half sines, starting with a rising crossing 50 ps after each
    reference edge; the crossing number `moved` of each period (even: rising, odd: falling)
    comes d early, the half cycle before it being short by d and the one after long by d."""
    s = []
    for r in ref[:-1]:
        c = r + 50e-12 + (T0 / 2) * np.arange(64)
        c[moved] -= d
        s.append(c)
    s = np.concatenate(s + [[ref[-1] + 50e-12, ref[-1] + 50e-12 + T0 / 2]])
    t = np.arange(s[0] + dt, s[-1], dt)
    j = np.searchsorted(s, t, side="right") - 1
    v = np.where(j % 2 == 0, 1.0, -1.0) * np.sin(np.pi * (t - s[j]) / (s[j + 1] - s[j]))
    return t, v


def test_dj_of_a_waveform_at_either_lock_point():
    """The injection's disturbance of one crossing a period (periods 310.6 and 314.4 ps: a
    crossing 1.9 ps early) falls on a rising crossing at one lock point and on a falling one at
    the other: the rising-only figure differs between the two, the specification's does not."""
    ref = ref_edges(9)
    got = {}
    for moved in (12, 13):                       # a rising crossing moved, then a falling one
        t, v = half_sine_wave(ref, moved, 1.9e-12)
        rise, fall = m.crossings(t, v, 0.0, "rise"), m.crossings(t, v, 0.0, "fall")
        got[moved] = m.dj_pp(rise, fall, ref, n_last=6)
    (w0, r0, f0), (w1, r1, f1) = got[12], got[13]
    assert r0 == pytest.approx(1.9e-12, abs=0.02e-12) and f0 == pytest.approx(0.0, abs=0.02e-12)
    assert r1 == pytest.approx(0.0, abs=0.02e-12) and f1 == pytest.approx(1.9e-12, abs=0.02e-12)
    assert w0 == pytest.approx(1.9e-12, abs=0.02e-12) and w1 == pytest.approx(w0, abs=0.02e-12)


def test_dj_does_not_mistake_a_swapped_edge():
    ref = ref_edges(15)
    rise = grid(ref, one_crossing(2.0e-12), offset=50e-12)
    fall = grid(ref, None, offset=50e-12 + T0 / 2)
    assert m.dj_pp(rise, fall, ref)[1:] == pytest.approx((2.0e-12, 0.0), abs=1e-18)
    assert m.dj_pp(fall, rise, ref)[1:] == pytest.approx((0.0, 2.0e-12), abs=1e-18)


def test_dj_refuses_a_period_without_32_crossings():
    ref = ref_edges(15)
    good = grid(ref, offset=50e-12 + T0 / 2)
    with pytest.raises(m.MeasureError):
        m.dj_pp_edges(np.delete(grid(ref), 32 * 12), ref)
    with pytest.raises(m.MeasureError):
        m.dj_pp(grid(ref), np.delete(good, 32 * 12), ref)       # a falling crossing missing


@pytest.mark.parametrize("garble", ["nan", "backwards", "short_ref", "2d"])
def test_dj_refuses_garbled_input(garble):
    ref = ref_edges(15)
    rise, fall = grid(ref), grid(ref, offset=50e-12 + T0 / 2)
    if garble == "nan":
        rise[40] = np.nan
    elif garble == "backwards":
        rise[40], rise[41] = rise[41], rise[40]
    elif garble == "short_ref":
        ref = ref[:5]
    else:
        rise = rise.reshape(-1, 2)
    with pytest.raises(m.MeasureError):
        m.dj_pp(rise, fall, ref)


# ---- lock point -----------------------------------------------------------------------
@pytest.mark.parametrize("ph, want, half", [(312.0e-12, 312.0e-12, 0), (156.0e-12, 156.0e-12, 1),
                                            (2.0e-12, 2.0e-12, 0), (-1.0e-12, 311.5e-12, 0),
                                            (470.0e-12, 157.5e-12, 1)])
def test_lock_point(ph, want, half):
    got, h = m.lock_point(ph + np.array([-0.5e-12, 0.0, 0.5e-12]))
    assert got == pytest.approx(want, rel=1e-6, abs=1e-15) and h == half


def test_lock_point_refuses_a_moving_or_missing_phase():
    with pytest.raises(m.MeasureError):
        m.lock_point(np.array([0.0, 100e-12]))
    with pytest.raises(m.MeasureError):
        m.lock_point(np.array([]))
    with pytest.raises(m.MeasureError):
        m.lock_point(np.array([1e-12, np.nan]))


# ---- spur --------------------------------------------------------------------------
def pm_signal(beta, n_periods=16, dt=0.5e-12):
    t = np.arange(0, n_periods * TREF + 2e-9, dt)
    return t, np.sin(2 * np.pi * 3.2e9 * t + beta * np.sin(2 * np.pi * 100e6 * t))


def test_spur_of_known_phase_modulation():
    from scipy.special import jv
    for beta in (0.02, 0.04):
        t, v = pm_signal(beta)
        want = 20 * np.log10(jv(1, beta) / jv(0, beta))     # -40.0 and -34.0 dBc
        got = m.spur_dbc(t, v, 1e-9, 16)
        assert got == pytest.approx(want, abs=0.2)


def test_spur_takes_the_larger_sideband():
    t = np.arange(0, 17e-9 * 10, 0.5e-12)
    c = np.sin(2 * np.pi * 3.2e9 * t)
    lo = 0.01 * np.sin(2 * np.pi * 3.1e9 * t)
    hi = 0.001 * np.sin(2 * np.pi * 3.3e9 * t)
    assert m.spur_dbc(t, c + lo + hi, 1e-9, 16) == pytest.approx(-40.0, abs=0.1)
    assert m.spur_dbc(t, c + 0.001 * np.sin(2 * np.pi * 3.1e9 * t) + 0.01 * np.sin(2 * np.pi * 3.3e9 * t),
                      1e-9, 16) == pytest.approx(-40.0, abs=0.1)


def test_spur_window_must_be_inside_the_run():
    t, v = pm_signal(0.02, n_periods=4)
    with pytest.raises(m.MeasureError):
        m.spur_dbc(t, v, 1e-9, 16)


# ---- power --------------------------------------------------------------------------
def test_mean_power_of_a_known_current():
    t = np.linspace(0, 20e-9, 2001)
    i = -(10e-3 + 2e-3 * np.sin(2 * np.pi * 100e6 * t))      # 10 mA drawn, ngspice sign
    assert m.mean_power(t, i, 1.2, 0.0, 20e-9) == pytest.approx(12e-3, rel=1e-4, abs=1e-15)
    assert m.mean_power(t, -i, 1.2, 0.0, 20e-9) == pytest.approx(-12e-3, rel=1e-4, abs=1e-15)   # sign kept


def test_mean_power_window_inside_run():
    t = np.linspace(0, 20e-9, 11)
    with pytest.raises(m.MeasureError):
        m.mean_power(t, np.zeros(11), 1.2, 5e-9, 30e-9)


# ---- settling after a phase step ------------------------------------------------------
def test_settling_of_a_geometric_response():
    ref = ref_edges(30)
    t_step = ref[10] - 1e-9
    step = 31.25e-12
    k = np.arange(30)
    # phase moves by the step, with error halving each period after the step
    phase = np.where(k < 10, 0.0, step * (1 - 0.5 ** (k - 9)))
    ts, shift = m.settling(ref, phase, t_step, step)
    assert shift == pytest.approx(step, rel=1e-3, abs=1e-15)
    # error at edge 10 is 0.5 step, at 11 0.25, 12 0.125, 13 0.0625: crosses 0.1 step
    # between edges 12 and 13 at x = (0.125-0.1)/(0.125-0.0625) = 0.4
    # (the settled phase is the mean of the last five edges, a few 1e-5 of the step short of
    # it, which moves the crossing by about 1 ps)
    assert ts == pytest.approx(ref[12] + 0.4 * TREF - t_step, rel=1e-3, abs=1e-15)
    ts_neg, shift_neg = m.settling(ref, -phase, t_step, -step)
    assert shift_neg == pytest.approx(-step, rel=1e-3, abs=1e-15) and ts_neg == pytest.approx(ts, rel=1e-9, abs=1e-15)


def test_settling_refuses_an_unsettled_run():
    ref = ref_edges(12)
    phase = np.concatenate((np.zeros(10), [20e-12, 40e-12]))
    for n in (1, 2):
        with pytest.raises(m.MeasureError):
            m.settling(ref, phase, ref[9] + 1e-9, 31.25e-12, n_settled=n)


# ---- files --------------------------------------------------------------------------
def test_read_wrdata_round_trip(tmp_path):
    p = tmp_path / "w.dat"
    p.write_text(" time v(a) i(vdd)\n 0 1 2\n 1e-12 3 4\n")
    d = m.read_wrdata(p)
    assert list(d) == ["time", "v(a)", "i(vdd)"] and d["v(a)"][1] == 3.0


@pytest.mark.parametrize("text", ["", "time v\n", "time v\n0 1\n1 x\n", "time v\n0 1 2\n",
                                  "time v\n1 0\n0 1\n", "time v\n0 nan\n"])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    p = tmp_path / "w.dat"
    p.write_text(text)
    with pytest.raises(m.MeasureError):
        m.read_wrdata(p)


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "none.dat")


def test_settling_counts_only_the_edges_asked_before_the_step():
    ref = np.arange(12) * 10e-9
    ph = np.array([50, 20, 10, 10, 10, 10, 40, 40, 40, 40, 40, 40], dtype=float) * 1e-12
    _, shift_all = m.settling(ref, ph, 55e-9, 30e-12, n_settled=5)
    _, shift_one = m.settling(ref, ph, 55e-9, 30e-12, n_settled=5, n_before=1)
    assert shift_one == pytest.approx(30e-12, rel=1e-6, abs=1e-15)
    assert shift_all == pytest.approx(40e-12 - np.mean([20, 10, 10, 10, 10]) * 1e-12, rel=1e-6, abs=1e-15)
    with pytest.raises(m.MeasureError):
        m.settling(ref, ph, 55e-9, 30e-12, n_before=0)


# ---- slow tail after a step -----------------------------------------------------------
@pytest.mark.parametrize("a, tau", [(-2.6e-12, 75e-9), (2.6e-12, 75e-9), (-5.2e-12, 150e-9)])
def test_slow_tail_of_a_known_exponential(a, tau):
    k = np.arange(20)
    ph = np.concatenate((np.full(7, 90e-12), 156e-12 + a * np.exp(-k * TREF / tau)))
    c, a_got, tau_got = m.slow_tail(ph, 7)
    assert c == pytest.approx(156e-12, abs=0.01e-12)
    assert a_got == pytest.approx(a, rel=0.01, abs=1e-15)                    # sign and size
    assert tau_got == pytest.approx(tau, rel=0.02, abs=1e-15)               # not 2 tau, not tau / 2


def test_slow_tail_refuses_a_flat_a_growing_or_a_garbled_phase():
    k = np.arange(20)
    with pytest.raises(m.MeasureError):
        m.slow_tail(np.full(20, 156e-12), 0)                      # no tail
    with pytest.raises(m.MeasureError):
        m.slow_tail(156e-12 + 0.1e-12 * k, 0)                      # a ramp: no decay
    with pytest.raises(m.MeasureError):
        m.slow_tail(156e-12 + 2e-12 * np.cos(np.pi * k), 0)        # not one exponential
    with pytest.raises(m.MeasureError):
        m.slow_tail(np.array([1.0, 2.0, np.nan, 3.0, 4.0, 5.0, 6.0]) * 1e-12, 0)
    with pytest.raises(m.MeasureError):
        m.slow_tail(np.ones(5) * 1e-12, 0)                         # too short



# ---- the detector's windows in the loop ------------------------------------------------
def windows(ref, widths, sels, t_open=1.5e-9, t_edge=20e-12, dt=2e-12, vdd=1.2):
    """win and sel: one window a reference period, opening t_open after its edge, with
    linear edges of t_edge (so the width at half swing is exact on any time grid)."""
    tb, vb, ts, vs = [0.0], [0.0], [0.0], [0.0]
    for r, w, s in zip(ref, widths, sels):
        a = r + t_open - t_edge / 2
        if w is not None:                      # None: no window in that period
            tb += [a, a + t_edge, a + w, a + w + t_edge]
            vb += [0.0, vdd, vdd, 0.0]
        ts += [r - TREF / 2, r - TREF / 2 + t_edge]
        vs += [vs[-1], vdd * s]
    t = np.arange(0, ref[-1] + TREF, dt)
    return t, np.interp(t, tb, vb), np.interp(t, ts, vs)


def test_window_pairs_known_widths():
    ref = 2e-9 + TREF * np.arange(6)
    w = [1900e-12, 1890e-12, 1910e-12, 1880e-12, 1905e-12, 1904e-12]
    t, win, sel = windows(ref, w, [1, 0, 1, 0, 1, 0])
    pairs = m.window_pairs(t, win, sel, ref, 0.6)
    assert [k for k, _, _ in pairs] == [0, 2]        # the pair (4, 5) needs edge 6
    assert pairs[0][1] - pairs[0][2] == pytest.approx(10e-12, abs=0.05e-12)
    assert pairs[1][1] - pairs[1][2] == pytest.approx(30e-12, abs=0.05e-12)


def test_window_pairs_order_p_then_f():
    # sel starting at 0: F, P, F, P; a pair is P then the F after it, not F then P
    ref = 2e-9 + TREF * np.arange(5)
    w = [1900e-12, 1920e-12, 1890e-12, 1930e-12, 1800e-12]
    t, win, sel = windows(ref, w, [0, 1, 0, 1, 0])
    pairs = m.window_pairs(t, win, sel, ref, 0.6)
    assert [k for k, _, _ in pairs] == [1]
    assert pairs[0][1] - pairs[0][2] == pytest.approx(+30e-12, abs=0.05e-12)


def test_window_pairs_missing_or_open_window_fails():
    ref = 2e-9 + TREF * np.arange(4)
    t, win, sel = windows(ref, [1900e-12, None, 1900e-12, 1900e-12], [1, 0, 1, 0])
    with pytest.raises(m.MeasureError):
        m.window_pairs(t, win, sel, ref, 0.6)
    t, win, sel = windows(ref, [1900e-12, 9.5e-9, 1900e-12, 1900e-12], [1, 0, 1, 0])
    with pytest.raises(m.MeasureError):
        m.window_pairs(t, win, sel, ref, 0.6)
    with pytest.raises(m.MeasureError):
        m.window_pairs(t[:10], win[:10], sel[:10], ref, 0.6)


def test_first_fall_after():
    t = np.arange(0, 20e-9, 1e-12)
    v = np.sin(2 * np.pi * 1.6e9 * t)          # falls through 0 at (k + 1/2) / 1.6 GHz
    d = m.first_fall_after(t, v, [1e-9, 2e-9], 0.0)
    assert d[0] == pytest.approx(2.5 / 1.6e9 - 1e-9, abs=0.01e-12)
    assert d[1] == pytest.approx(3.5 / 1.6e9 - 2e-9, abs=0.01e-12)
    with pytest.raises(m.MeasureError):
        m.first_fall_after(t, v, [19.9e-9], 0.0)


def realigned(ref, t_free, t_first_half=None, offset=50e-12):
    """Rising crossings of a tank realigned at each reference edge (the first `offset` after
    it), its period t_free; where t_first_half is given, the crossings before the period's
    middle run at that period instead (a recovery after the pulse)."""
    out = []
    for r in ref[:-1]:
        k = np.arange(m.N_DIV)
        c = r + offset + k * t_free
        if t_first_half is not None:
            mid = r + TREF / 2
            n_first = int(np.sum(c < mid))
            c[:n_first] = r + offset + k[:n_first] * t_first_half
        out.append(c)
    return np.concatenate(out)


@pytest.mark.parametrize("delta", [0.1e-12, -0.25e-12, 0.2e-12])
def test_period_err_of_a_realigned_tank(delta):
    ref = ref_edges(25)
    err, per = m.period_err(realigned(ref, T0 + delta), ref)
    assert err == pytest.approx(delta, abs=1e-16)
    assert per.size == 20 and np.allclose(per, delta, atol=1e-16)


def test_period_err_leaves_out_the_first_half():
    """The cycles of the first half (a recovery after the pulse, 313.5 ps) do not enter."""
    ref = ref_edges(25)
    err, _ = m.period_err(realigned(ref, T0 + 0.05e-12, t_first_half=T0 + 1e-12), ref)
    assert err == pytest.approx(0.05e-12, abs=1e-16)


def test_period_err_takes_the_last_periods_only():
    ref = ref_edges(25)
    early = realigned(ref[:5], T0 + 2e-12)
    late = realigned(ref[4:], T0 - 0.1e-12)
    err, _ = m.period_err(np.concatenate((early, late)), ref, n_last=20)
    assert err == pytest.approx(-0.1e-12, abs=1e-16)
    assert m.period_err(np.concatenate((early, late)), ref, n_last=24)[0] > 0


def test_period_err_refuses_bad_input():
    ref = ref_edges(25)
    good = realigned(ref, T0)
    with pytest.raises(m.MeasureError):
        m.period_err(good, ref[:10])                       # too few reference edges
    with pytest.raises(m.MeasureError):
        m.period_err(good[good < ref[3]], ref)             # crossings stop
    with pytest.raises(m.MeasureError):
        m.period_err(good[::-1], ref)                      # not increasing
    with pytest.raises(m.MeasureError):
        m.period_err(np.where(np.arange(good.size) == 7, np.nan, good), ref)


# ---- edge_gen_div's windows and the framing rule ------------------------------------------
def test_windows_whole_ones_only():
    t = np.arange(0, 10e-9, 1e-12)
    win = np.where(((t > 1e-9) & (t < 3.5e-9)) | ((t > 6e-9) & (t < 8.54e-9)) | (t > 9.5e-9), 1.2, 0.0)
    o, c = m.windows(t, win, 0.6)
    assert o.size == 2 and c.size == 2                     # the last one is still open
    assert c[0] - o[0] == pytest.approx(2.5e-9, abs=2e-12)
    assert c[1] - o[1] == pytest.approx(2.54e-9, abs=2e-12)
    with pytest.raises(m.MeasureError):
        m.windows(t[:1], win[:1], 0.6)


def test_window_sel_post_free_and_unknown():
    t = np.arange(0, 20e-9, 1e-12)
    sel = np.where((t > 5.04e-9) & (t < 15.04e-9), 1.2, 0.0)   # high from one falling edge to the next
    assert m.window_sel(t, sel, 11.2e-9, 0.6) == 1      # its match taken well inside sel = 1
    assert m.window_sel(t, sel, 17.0e-9, 0.6) == 0      # inside sel = 0
    assert m.window_sel(t, sel, 5.8e-9, 0.6) is None    # sel changed while its match was taken
    assert m.window_sel(t, sel, 15.6e-9, 0.6) is None
    assert m.window_sel(t, sel, 0.5e-9, 0.6) is None    # before the run


def test_frame_rule_four_codes_second_latest():
    # code 2's window opens 900 ps before the sample and closes 1640 ps after it:
    # codes 0..3 hold it (code 3 opens 275 ps before, code 4 350 after)
    r = m.frame_rule(-900e-12, 1640e-12, 0.0, 2)
    assert r["codes"] == [0, 1, 2, 3] and r["frame"] == 2 and r["k"] == 0
    assert r["open_s"] == pytest.approx(-900e-12) and r["close_s"] == pytest.approx(1640e-12)
    # the same grid seen through a window five codes earlier (code 13 on the far side of 0)
    r2 = m.frame_rule(-900e-12 - 5 * 625e-12, 1640e-12 - 5 * 625e-12, 0.0, 13)
    assert r2["codes"] == [0, 1, 2, 3] and r2["frame"] == 2 and r2["k"] == 5


def test_frame_rule_wraps_mod_16_and_takes_the_second_latest_of_five():
    # a window of 2530 ps whose code X opens 10 ps before the sample: codes X-4..X hold it
    r = m.frame_rule(-10e-12, 2520e-12, 0.0, 1)
    assert r["codes"] == [13, 14, 15, 0, 1] and r["frame"] == 0
    assert r["open_s"] == pytest.approx(-635e-12)
    # a later sample: the set moves to later codes, four of them
    r = m.frame_rule(-10e-12, 2520e-12, 700e-12, 1)
    assert r["codes"] == [15, 0, 1, 2] and r["frame"] == 1


@pytest.mark.parametrize("args", [(0.0, 1.0e-9, 0.0, 2), (0.0, 4.0e-9, 0.0, 2), (0.0, 2.5e-9, 0.0, 16),
                                  (float("nan"), 2.5e-9, 0.0, 2), (0.0, 2.5e-9, 0.0, 2.5)])
def test_frame_rule_refuses_a_garbled_window(args):
    with pytest.raises(m.MeasureError):
        m.frame_rule(*args)


def test_window_pairs_read_at_falling_edges():
    # P about each odd rising edge (opening 700 ps before it), F 6.6 ns after it; read at the
    # falling edges: each interval between two reads holds one window
    t = np.arange(0, 62e-9, 1e-12)
    rise = 2e-9 + TREF * np.arange(6)
    win = np.zeros_like(t)
    sel = np.zeros_like(t)
    widths = {1: (2560e-12, 2540e-12), 3: (2520e-12, 2550e-12)}
    for k, (wp, wf) in widths.items():
        r = rise[k]
        win[(t >= r - 0.7e-9) & (t < r - 0.7e-9 + wp)] = 1.2
        win[(t >= r + 6.6e-9) & (t < r + 6.6e-9 + wf)] = 1.2
        sel[(t >= r - 4.96e-9) & (t < r + 5.04e-9)] = 1.2
    reads = rise[:-1] + TREF / 2
    pairs = m.window_pairs(t, win, sel, reads[:5], 0.6)
    assert [k for k, _, _ in pairs] == [0, 2]
    assert pairs[0][1] - pairs[0][2] == pytest.approx(+20e-12, abs=2.1e-12)
    assert pairs[1][1] - pairs[1][2] == pytest.approx(-30e-12, abs=2.1e-12)


def test_code_wander_of_a_slow_sine_under_dither():
    """A code of 132 + 2 sin(2 pi t / 100 us) with a +-1 square dither every 0.1 us: the 10 us
    means spread about 4 codes over 200 us (the dither averages out); twice the amplitude gives
    twice the figure."""
    t = np.arange(0.0, 400.0, 0.1)
    dith = np.where(np.arange(t.size) % 2, 1.0, -1.0)
    one = m.code_wander(t, 132 + 2 * np.sin(2 * np.pi * t / 100) + dith, 150.0, 350.0, 10.0)
    two = m.code_wander(t, 132 + 4 * np.sin(2 * np.pi * t / 100) + dith, 150.0, 350.0, 10.0)
    assert 3.6 < one < 4.0
    assert two == pytest.approx(2 * one, rel=0.02)
    assert m.code_wander(t, 132 + dith, 150.0, 350.0, 10.0) < 0.05


def test_code_wander_refuses_a_short_window_or_a_gap():
    t = np.arange(0.0, 100.0, 0.1)
    with pytest.raises(m.MeasureError):
        m.code_wander(t, np.zeros_like(t), 0.0, 15.0, 10.0)
    gap = (t < 30) | (t > 50)
    with pytest.raises(m.MeasureError):
        m.code_wander(t[gap], np.zeros(gap.sum()), 0.0, 90.0, 10.0)
    with pytest.raises(m.MeasureError):
        m.code_wander(t, np.full_like(t, np.nan), 0.0, 90.0, 10.0)


def test_trace_codes_reads_and_refuses(tmp_path):
    import model_params as mp
    good = tmp_path / "trace.csv"
    good.write_text("time_us,mode,band,dac,dac_mean,locked\n0.1,1,8,130,130.0,0\n0.2,3,8,131,130.5,1\n")
    t, dac = mp.trace_codes(good)
    assert list(t) == [0.1, 0.2] and list(dac) == [130.0, 131.0]
    bad = tmp_path / "bad.csv"
    bad.write_text("time_us,mode,band\n0.1,1,8\n")
    with pytest.raises(m.MeasureError):
        mp.trace_codes(bad)
    with pytest.raises(m.MeasureError):
        mp.trace_codes(tmp_path / "missing.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("time_us,mode,band,dac,dac_mean,locked\n")
    with pytest.raises(m.MeasureError):
        mp.trace_codes(empty)


def test_clk_windows_on_a_known_grid():
    """clk1.6 edges every 625 ps from 0, each cycle from the 20th on 0.1 ps longer: the
    pulse at 10.15 ns, the sample 120 ps later; a window opens 390 ps after its edge. The
    latest opening before 10.27 ns is that of the edge at 9.375 ns (k = 15), so P opens at
    the edge k = 14 (8.75 ns, 1.01 ns before the pulse) and spans cycles 14..18, F 26..30:
    P - F = -0.4 ps (F's four cycles are each 0.1 ps longer)."""
    per = np.full(40, 625e-12)
    per[20:] += 0.1e-12
    c = np.concatenate(([0.0], np.cumsum(per)))
    e, p, f, o = m.clk_windows(c, 10.15e-9, 120e-12, 390e-12)
    assert e == pytest.approx(-0.4e-12, abs=1e-16)
    assert p == pytest.approx(2500e-12, abs=1e-16)
    assert o == pytest.approx(8.75e-9 + 390e-12 - 10.15e-9, abs=1e-16)
    # the longer cycles in P instead: the sign turns
    per2 = np.full(40, 625e-12)
    per2[:20] += 0.1e-12
    c2 = np.concatenate(([0.0], np.cumsum(per2)))
    e2, _, _, _ = m.clk_windows(c2, 10.15e-9, 120e-12, 390e-12)
    assert e2 == pytest.approx(+0.4e-12, abs=1e-16)
    # a sample one cycle later moves both windows one edge on
    _, _, _, o3 = m.clk_windows(c, 10.15e-9, 120e-12 + 625e-12, 390e-12)
    assert o3 == pytest.approx(o + 625e-12, abs=1e-16)


def test_clk_windows_refuses_short_or_garbled_edges():
    c = np.arange(0, 20) * 625e-12
    with pytest.raises(m.MeasureError):
        m.clk_windows(c, 9e-9, 120e-12, 390e-12)          # F runs past the last edge
    with pytest.raises(m.MeasureError):
        m.clk_windows(c, 0.1e-9, 120e-12, 390e-12)        # no edge before the sample
    with pytest.raises(m.MeasureError):
        m.clk_windows(c[::-1], 5e-9, 120e-12, 390e-12)
    with pytest.raises(m.MeasureError):
        m.clk_windows(c, float("nan"), 120e-12, 390e-12)


# ---- device voltages ----------------------------------------------------------------
def stress_waves(amp_a=0.5, amp_b=0.3, vdd=1.2):
    """A tank node a about vdd with amp_a, a node b about vdd with amp_b in antiphase, a
    static node c at 0.2 V: known peaks of every pair."""
    t = np.linspace(0, 4e-9, 4001)
    w = 2 * np.pi * 1e9 * t
    return t, {"a": vdd + amp_a * np.sin(w), "b": vdd - amp_b * np.sin(w),
               "c": np.full_like(t, 0.2), "vdd": np.full_like(t, vdd)}


def test_worst_vmargin_finds_the_known_device_and_pair():
    t, v = stress_waves()
    devs = [("m_gd", "a", "b", "c"),    # gate b, drain a: |Vgd| peak 0.8, |Vds| 1.5, |Vgs| 1.3
            ("m_gs", "c", "a", "0"),    # gate a, source ground: |Vgs| peak 1.7
            ("m_ok", "vdd", "c", "0")]  # static: 1.2 V at most
    worst, rows = m.worst_vmargin(t, v, devs, 0, 4e-9)
    assert worst[1] == "m_gs" and worst[2] == "gs"
    assert worst[3] == pytest.approx(1.7, abs=1e-4) and worst[0] == pytest.approx(-0.05, abs=1e-4)
    by = {r[1]: r for r in rows}
    assert by["m_gd"][2] == "ds" and by["m_gd"][3] == pytest.approx(1.5, abs=1e-4)
    assert by["m_ok"][3] == pytest.approx(1.2, abs=1e-9)
    # the peak's time: a at its top, a quarter of the period
    assert worst[4] % 1e-9 == pytest.approx(0.25e-9, abs=2e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_vmargin_picks_the_worst_in_either_order(order):
    t, v = stress_waves(amp_a=0.5, amp_b=0.3)
    devs = [("m_a", "c", "a", "0"), ("m_b", "c", "b", "0")]   # |Vgs| 1.7 and 1.5
    worst, _ = m.worst_vmargin(t, v, devs if order == 0 else devs[::-1], 0, 4e-9)
    assert worst[1] == "m_a" and worst[0] == pytest.approx(1.65 - 1.7, abs=1e-4)


def test_worst_vmargin_takes_the_sign_of_neither_order():
    # a node below ground: |Vgs| counts the source above the gate as much as below
    t, v = stress_waves()
    v["n"] = -0.4 + 0 * t
    worst, _ = m.worst_vmargin(t, v, [("m", "vdd", "n", "vdd")], 0, 4e-9)
    assert worst[2] == "gs" and worst[3] == pytest.approx(1.6, abs=1e-9)


def test_worst_vmargin_keeps_to_its_window():
    t, v = stress_waves()
    v["a"] = np.where(t < 1e-9, 2.0, 1.2)   # 2 V only before the window
    worst, _ = m.worst_vmargin(t, v, [("m", "c", "a", "0")], 1.5e-9, 4e-9)
    assert worst[3] == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("devs,t0,t1", [([("m", "c", "nowhere", "0")], 0, 4e-9),   # missing node
                                        ([], 0, 4e-9),                              # no device
                                        ([("m", "c", "a")], 0, 4e-9),               # garbled
                                        ([("m", "c", "a", "0")], 5e-9, 6e-9)])      # empty window
def test_worst_vmargin_refuses_what_it_cant_measure(devs, t0, t1):
    t, v = stress_waves()
    with pytest.raises(m.MeasureError):
        m.worst_vmargin(t, v, devs, t0, t1)


def test_worst_vmargin_refuses_a_non_finite_waveform():
    t, v = stress_waves()
    v["a"] = v["a"].copy()
    v["a"][10] = np.nan
    with pytest.raises(m.MeasureError):
        m.worst_vmargin(t, v, [("m", "c", "a", "0")], 0, 4e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_by_block_keeps_each_blocks_least_margin_in_either_order(order):
    t, v = stress_waves(amp_a=0.5, amp_b=0.3)
    devs = [("x1.m_a", "c", "a", "0"),       # |Vgs| 1.7: margin -0.05
            ("x1.m_b", "c", "b", "0"),       # |Vgs| 1.5: margin 0.15
            ("x2.m_c", "vdd", "c", "0")]     # 1.2 V: margin 0.45
    owners = {"x1.m_a": "core", "x1.m_b": "core", "x2.m_c": "buf"}
    _, rows = m.worst_vmargin(t, v, devs if order == 0 else devs[::-1], 0, 4e-9)
    got = m.worst_by_block(rows if order == 0 else rows[::-1], owners, ("core", "buf"))
    assert got["core"][1] == "x1.m_a" and got["core"][0] == pytest.approx(-0.05, abs=1e-4)
    assert got["buf"][1] == "x2.m_c" and got["buf"][0] == pytest.approx(0.45, abs=1e-9)


def test_worst_by_block_fails_on_a_device_or_block_it_cannot_place():
    row = (0.1, "x1.m", "gs", 1.55, 0.0)
    with pytest.raises(m.MeasureError):
        m.worst_by_block([row], {}, ("core",))                      # device of no block
    with pytest.raises(m.MeasureError):
        m.worst_by_block([row], {"x1.m": "core"}, ("core", "buf"))  # buf has no device
    with pytest.raises(m.MeasureError):
        m.worst_by_block([row], {"x1.m": "other"}, ("core",))       # a block not asked for


def test_half_cycle_peaks_of_a_known_swing():
    # 0.4 V peak at 3.2 GHz, its amplitude dipping to 0.3 V in one half-cycle
    t = np.linspace(0, 5e-9, 50001)
    a = 0.4 - 0.1 * ((t > 2.0e-9) & (t < 2.0e-9 + T0 / 2))
    v = a * np.sin(2 * np.pi * t / T0)
    mean, least, most = m.half_cycle_peaks(t, v, 0.5e-9, 4.5e-9)
    assert abs(most - 0.4) < 1e-3
    assert abs(least - 0.3) < 0.02
    assert 0.39 < mean < 0.4
    # a factor of 2 in the swing is seen
    assert abs(m.half_cycle_peaks(t, 2 * v, 0.5e-9, 4.5e-9)[2] - 0.8) < 2e-3


def test_half_cycle_peaks_refuses_a_short_window_a_glitch_or_garbled_input():
    t = np.linspace(0, 5e-9, 50001)
    v = 0.4 * np.sin(2 * np.pi * t / T0)
    with pytest.raises(m.MeasureError):
        m.half_cycle_peaks(t, v, 1e-9, 1.4e-9)          # two half-cycles
    with pytest.raises(m.MeasureError):
        m.half_cycle_peaks(t, v, 1e-9, 6e-9)            # outside the run
    g = v + 0.5 * ((t > 2.0e-9) & (t < 2.01e-9)) * np.sign(-v)  # a 10 ps glitch across zero
    with pytest.raises(m.MeasureError):
        m.half_cycle_peaks(t, g, 0.5e-9, 4.5e-9)
    with pytest.raises(m.MeasureError):
        m.half_cycle_peaks(t[:-1], v, 0.5e-9, 4.5e-9)


# ---- the reference edges moved away from the output's crossings ----------------------------
def test_mid_shift_puts_the_crossings_half_a_period_from_the_edges():
    ref = 2e-9 + 10e-9 * np.arange(12)
    for ph in (1e-12, 311e-12, 150e-12, 40e-12):        # crossings just after, just before, mid
        out = np.sort(np.concatenate([r + ph + m.T0 * np.arange(-1, 33) for r in ref]))
        out = np.unique(np.round(out, 15))
        d = m.mid_shift(out, ref, 10)
        moved = ref + d
        i = np.searchsorted(out, moved[-11:])
        gap = (out[i] - moved[-11:]) % m.T0
        assert gap == pytest.approx(np.full(11, m.T0 / 2), abs=1e-15)
        assert 0 <= d < m.T0
    # crossings that straddle the edge (a few fs either side) are averaged on the circle,
    # not to half a period
    jit = np.array([-2e-15 if k % 2 else 2e-15 for k in range(12)])
    out = np.sort(np.concatenate([r + j + m.T0 * np.arange(0, 33) for r, j in zip(ref, jit)]))
    d = m.mid_shift(out, ref, 10)
    assert d == pytest.approx(m.T0 / 2, abs=1e-14)
    with pytest.raises(m.MeasureError):
        m.mid_shift(out, ref[:5], 10)
    with pytest.raises(m.MeasureError):
        m.mid_shift(np.array([]), ref, 10)
    with pytest.raises(m.MeasureError):
        m.mid_shift(out, np.where(ref == ref[3], np.nan, ref), 10)
