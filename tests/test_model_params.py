"""Tests of the model's parameter hand-over (benches/model_params.py): the correction rule's
fit, the injection slope at the lock point, the pull, the oscillator gain, the params file and
the model-against-transistors agreement."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model_params as mp  # noqa: E402

ps = 1e-12


# ---- correction rule ---------------------------------------------------------------------
def test_correction_finds_an_offset():
    fs = np.array([2.92e9, 3.05e9, 3.2e9, 3.35e9, 3.48e9])
    c = mp.fit_correction(fs, fs + 1.7e6)
    assert c["rule"] == "offset"
    assert c["offset_hz"] == pytest.approx(1.7e6, rel=1e-6, abs=1e-15)
    assert c["resid_hz"] == pytest.approx(0, abs=1e-3)
    assert c["resid_ratio_hz"] > 1e4            # a ratio can't follow a pure offset
    assert mp.apply_correction(c, 3.0e9) == pytest.approx(3.0017e9, rel=1e-6, abs=1e-15)


def test_correction_finds_a_ratio():
    fs = np.array([2.92e9, 3.05e9, 3.2e9, 3.35e9, 3.48e9])
    c = mp.fit_correction(fs, fs * 1.0006)
    assert c["rule"] == "ratio"
    assert c["ratio"] == pytest.approx(1.0006, abs=1e-9)
    assert c["resid_hz"] == pytest.approx(0, abs=1)
    assert mp.apply_correction(c, 3.0e9) == pytest.approx(3.0018e9, rel=1e-6, abs=1e-15)


def test_correction_residual_is_the_scatter_and_its_sign_follows_the_data():
    fs = np.array([3.0e9, 3.1e9, 3.2e9, 3.3e9])
    noise = np.array([+1e4, -1e4, +1e4, -1e4])
    c = mp.fit_correction(fs, fs - 2e6 + noise)
    assert c["rule"] == "offset"
    assert c["offset_hz"] == pytest.approx(-2e6, rel=1e-6, abs=1e-15)          # the sweep read high: negative offset
    assert c["resid_hz"] == pytest.approx(1e4, rel=1e-6, abs=1e-15)
    assert c["resid_max_hz"] == pytest.approx(1e4, rel=1e-6, abs=1e-15)


@pytest.mark.parametrize("fs, fr", [([3e9, 3.1e9], [3e9, 3.1e9]),           # too few points
                                    ([3e9, 3.1e9, np.nan], [3e9, 3.1e9, 3.2e9]),
                                    ([3e9, 3.1e9, 3.2e9], [3e9, 3.1e9]),    # unequal lengths
                                    ([3e9, -3.1e9, 3.2e9], [3e9, 3.1e9, 3.2e9])])
def test_correction_rejects_bad_input(fs, fr):
    with pytest.raises(measure.MeasureError):
        mp.fit_correction(fs, fr)


# ---- injection slope at the lock point ---------------------------------------------------
def sawtooth(pos, slope, zero, half=156 * ps, lo=-25 * ps):
    """A phase step of period half in the position: rising with slope, zero at zero, dropping
    back to lo at each ramp's end."""
    ramp_start = zero + lo / slope
    return lo + slope * ((pos - ramp_start) % half)


@pytest.mark.parametrize("slope", [0.83, 0.42])
@pytest.mark.parametrize("reverse", [False, True])
def test_slope_of_a_known_sawtooth_either_order(slope, reverse):
    pos = 139 * ps + np.array([-30, -18, -6, 6, 18, 30, 75]) * ps
    sh = sawtooth(pos, slope, 139 * ps)
    if reverse:
        pos, sh = pos[::-1], sh[::-1]
    s, x0 = mp.inj_slope(pos, sh)
    assert s == pytest.approx(slope, rel=1e-6, abs=1e-15)
    assert x0 == pytest.approx(139 * ps, abs=1e-3 * ps)


def test_slope_ignores_the_drop_at_the_ramp_end():
    # positions spanning the drop: the falling zero (at the drop) is not a lock point
    pos = np.array([60, 80, 100, 120, 140, 160, 180]) * ps
    sh = sawtooth(pos, 0.8, 140 * ps)
    s, x0 = mp.inj_slope(pos, sh)
    assert s == pytest.approx(0.8, rel=1e-6, abs=1e-15)
    assert x0 == pytest.approx(140 * ps, abs=1e-3 * ps)


def test_slope_at_the_zero_of_a_curved_ramp():
    # step = 0.9 x - 2 x^2/ns near its zero at 140 ps: the slope there is 0.9, not the chord's
    x0 = 140 * ps
    pos = x0 + np.array([-27, -18, -9, 0, 9, 18, 27]) * ps
    d = pos - x0
    s, z = mp.inj_slope(pos, 0.9 * d - 2e9 * d * d)
    assert s == pytest.approx(0.9, rel=1e-6, abs=1e-15)
    assert z == pytest.approx(x0, abs=1e-3 * ps)


def test_a_falling_step_has_no_lock_point():
    pos = np.array([100, 115, 130, 145, 160]) * ps
    with pytest.raises(measure.MeasureError):
        mp.inj_slope(pos, -0.8 * (pos - 130 * ps))


def test_a_sweep_without_a_rising_zero_fails():
    pos = np.array([100, 115, 130, 145, 160]) * ps
    with pytest.raises(measure.MeasureError):
        mp.inj_slope(pos, 0.8 * (pos - 50 * ps))      # all positive: the zero lies outside


@pytest.mark.parametrize("pos, sh", [([1 * ps, 2 * ps], [-1 * ps, 1 * ps]),
                                     ([1 * ps, 1 * ps, 2 * ps], [-1 * ps, 0, 1 * ps]),
                                     ([1 * ps, 2 * ps, 3 * ps], [-1 * ps, np.nan, 1 * ps])])
def test_slope_rejects_garbled_sweeps(pos, sh):
    with pytest.raises(measure.MeasureError):
        mp.inj_slope(pos, sh)


# ---- oscillator curve, pull ---------------------------------------------------------------
def test_gain_and_vtune_of_a_known_curve():
    # three sweep points and two dense ones at codes 51 and 204 (0.24 and 0.96 V on 0..1.2 V)
    vts = [0.0, 0.6, 1.2]
    f = [3.10e9, 3.20e9, 3.22e9]
    pts = mp.curve(vts, f, {204: 3.215e9, 51: 3.11e9})
    assert list(pts[0]) == pytest.approx([0.0, 0.24, 0.6, 0.96, 1.2])
    assert mp.curve_at(pts, 0.12) == pytest.approx(3.105e9, abs=1.0)
    assert mp.curve_at(pts, 0.42) == pytest.approx(3.155e9, abs=1.0)
    assert mp.curve_at(pts, -0.1) == 3.10e9 and mp.curve_at(pts, 1.3) == 3.22e9   # flat past the ends
    # the slope of the segment that holds v: steep in the middle, flat near the top
    assert mp.gain_hz_per_v(pts, 0.42) == pytest.approx(0.09e9 / 0.36, rel=1e-9)
    assert mp.gain_hz_per_v(pts, 1.0) == pytest.approx(0.005e9 / 0.24, rel=1e-9)
    assert mp.gain_hz_per_v(pts, 1.3) == 0.0
    assert mp.vtune_for(pts, 3.155e9) == pytest.approx(0.42, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        mp.vtune_for(pts, 3.3e9)                      # outside the band
    with pytest.raises(measure.MeasureError):
        mp.curve(vts, f, {300: 3.2e9})                # no such code
    with pytest.raises(measure.MeasureError):
        mp.curve(vts, f, {100: float("nan")})


def test_pull_from_p_minus_f():
    # P - F = 32 (T0 - Tb): +10 ps means the tank runs faster between injections
    tb = 1 / 3.2e9 - 10 * ps / 32
    assert mp.inj_pull_hz(10 * ps, 3.2e9) == pytest.approx(1 / tb - 3.2e9, rel=1e-6, abs=1e-15)
    assert mp.inj_pull_hz(10 * ps, 3.2e9) == pytest.approx(3.2e9 * 10 / 32 / 312.5, rel=2e-3, abs=1e-15)
    assert mp.inj_pull_hz(-10 * ps, 3.2e9) < 0
    # a free-running code off 3.2 GHz: the pull is against that code's own frequency
    assert mp.inj_pull_hz(0.0, 3.201e9) == pytest.approx(-1e6, rel=1e-6, abs=1e-15)
    with pytest.raises(measure.MeasureError):
        mp.inj_pull_hz(float("nan"), 3.2e9)


# ---- params file -----------------------------------------------------------------------------
def full_params():
    return {k: 1.0 for k in mp.KEYS}


def test_params_text_has_every_key_once():
    text = mp.params_text(full_params())
    keys = [ln.split("=")[0].strip() for ln in text.splitlines() if not ln.startswith("#")]
    assert keys == mp.KEYS and len(set(keys)) == len(keys) == 3 * 32 + 22


@pytest.mark.parametrize("change", ["missing", "unknown", "nan"])
def test_params_text_fails_on_a_bad_set(change):
    p = full_params()
    if change == "missing":
        del p["inj_strength"]
    elif change == "unknown":
        p["inj_strenght"] = 0.8
    else:
        p["tdc_lsb_s"] = float("nan")
    with pytest.raises(measure.MeasureError):
        mp.params_text(p)


# ---- agreement: model against transistors --------------------------------------------------
def test_agreement_known_answers():
    assert mp.agreement(110, 100) == pytest.approx(10.0, rel=1e-6, abs=1e-15)
    assert mp.agreement(90, 100) == pytest.approx(10.0, rel=1e-6, abs=1e-15)
    assert mp.agreement(200, 100) == pytest.approx(100.0, rel=1e-6, abs=1e-15)       # a factor of 2
    assert mp.agreement(50, 100) == pytest.approx(50.0, rel=1e-6, abs=1e-15)
    assert mp.agreement(-100, 100) == pytest.approx(200.0, rel=1e-6, abs=1e-15)      # a wrong sign is a miss
    assert mp.agreement(-30, -31.25) == pytest.approx(4.0, rel=1e-6, abs=1e-15)


@pytest.mark.parametrize("m, t", [(1.0, 0.0), (1.0, None), (None, 1.0), (1.0, float("nan"))])
def test_agreement_fails_without_a_transistor_figure(m, t):
    with pytest.raises(measure.MeasureError):
        mp.agreement(m, t)


def test_compare_step_from_loop_json():
    loop = {"settle_s": 40e-9, "out_shift_s": 31.0e-12}
    r = mp.compare_step({"model_settle_ns": 44.0, "model_shift_ps": 31.25}, loop)
    assert r["settle_err_pct"] == pytest.approx(10.0, rel=1e-6, abs=1e-15)
    assert r["phase_err_pct"] == pytest.approx(0.25 / 31 * 100, rel=1e-6, abs=1e-15)
    assert r["loop_settle_ns"] == pytest.approx(40.0, rel=1e-6, abs=1e-15)
    with pytest.raises(measure.MeasureError):
        mp.compare_step({"model_settle_ns": 44.0, "model_shift_ps": 31.25}, {"locked": 0})
    with pytest.raises(measure.MeasureError):
        mp.compare_step({"model_settle_ns": 44.0}, loop)


# ---- the window keys from edge_gen_div's block deck -----------------------------------------
EGD = {"edge_gen_div_diff_ps": -0.133, "edge_gen_div_width0_ps": 2538.08,
       "edge_gen_div_open1_clk_ps": 388.2, "edge_gen_div_fs_delay_ps": 124.1}


def test_window_params_from_the_block_deck():
    w = mp.window_params(EGD)
    assert w["det_offset_s"] == pytest.approx(-0.133e-12, abs=1e-18)
    # four cycles, not three: the extra is 38 ps, not 663 ps
    assert w["win_extra_s"] == pytest.approx(38.08e-12, abs=1e-17)
    assert w["frame_open_s"] == pytest.approx(388.2e-12, abs=1e-17)
    assert w["fs_delay_s"] == pytest.approx(124.1e-12, abs=1e-17)
    assert set(w) <= set(mp.KEYS)


@pytest.mark.parametrize("drop", sorted(EGD))
def test_window_params_fail_without_a_figure(drop):
    figs = {k: v for k, v in EGD.items() if k != drop}
    with pytest.raises(mp.measure.MeasureError):
        mp.window_params(figs)
    with pytest.raises(mp.measure.MeasureError):
        mp.window_params(dict(EGD, **{drop: float("nan")}))


def test_compare_step_fails_on_an_unlocked_transistor_run():
    # the slow corner's baseline loop run did not lock: no settling, so no model row
    import json
    loop = json.loads((pathlib.Path(__file__).parent / "cases/loop_slow_unlocked.json").read_text())
    assert loop["locked"] == 0
    with pytest.raises(measure.MeasureError):
        mp.compare_step({"model_settle_ns": 14.7, "model_shift_ps": 31.1}, loop)


def test_pull_slope_known_line_both_orders():
    # pull 1.5 MHz at 3.2000 GHz, 1.0 MHz at 3.2020 GHz: -0.25 Hz of pull a Hz, either order
    assert mp.pull_slope(3.2e9, 1.5e6, 3.202e9, 1.0e6) == pytest.approx(-0.25, rel=1e-6, abs=1e-15)
    assert mp.pull_slope(3.202e9, 1.0e6, 3.2e9, 1.5e6) == pytest.approx(-0.25, rel=1e-6, abs=1e-15)
    # a factor of 2 or a swapped sign shows
    assert mp.pull_slope(3.2e9, 1.5e6, 3.202e9, 0.5e6) == pytest.approx(-0.5, rel=1e-6, abs=1e-15)
    assert mp.pull_slope(3.2e9, 1.0e6, 3.202e9, 1.5e6) == pytest.approx(+0.25, rel=1e-6, abs=1e-15)


def test_pull_slope_bad_input_fails():
    with pytest.raises(mp.measure.MeasureError):
        mp.pull_slope(3.2e9, 1e6, 3.2e9, 2e6)
    with pytest.raises(mp.measure.MeasureError):
        mp.pull_slope(3.2e9, float("nan"), 3.201e9, 2e6)


def test_same_state_by_clk_phase_both_orders():
    a = {"pull_clk_ph_ps": 195.0}
    assert mp.same_state(a, {"pull_clk_ph_ps": 190.0}) and mp.same_state({"pull_clk_ph_ps": 190.0}, a)
    # 156 ps apart (the other lock point) is another state, either order
    assert not mp.same_state(a, {"pull_clk_ph_ps": 39.0})
    assert not mp.same_state({"pull_clk_ph_ps": 39.0}, a)
    # modulo one clk1.6 period (625 ps)
    assert mp.same_state({"pull_clk_ph_ps": 5.0}, {"pull_clk_ph_ps": 620.0})
    with pytest.raises(mp.measure.MeasureError):
        mp.same_state({}, a)


def test_pull_points_only_of_the_band():
    extra = {"op": {"band": 8, "dac": 147, "pull": {"pull_e_ps": -1.8}},
             "op2": {"dac": 159, "pull": {"pull_e_ps": 2.0}}}
    assert mp.pull_points(extra, 8) == {147: {"pull_e_ps": -1.8}, 159: {"pull_e_ps": 2.0}}
    assert mp.pull_points(extra, 9) == {}


def _pull_wave(f_p=3.2e9, f_f=3.2e9, npair=3, vdd=1.2, late=0.0):
    """A pull deck's waveform: the tank a sine whose frequency is f_p for 2.5 ns from 0.6 ns
    before each pulse and f_f elsewhere, clk1.6 a square wave from the tank's rising crossings
    (every second one), the pulse 0.15 ns after each rising reference edge (plus late)."""
    dt = 1e-12
    t = np.arange(0.0, (2 + 10 * npair) * 1e-9 + 10.6e-9, dt)
    pulses = np.array([(2 + 10 * k) * 1e-9 + 0.15e-9 + late for k in range(1, npair + 2)])
    f = np.full_like(t, f_f)
    for p in pulses:
        f[(t > p - 0.6e-9) & (t < p + 1.9e-9)] = f_p
    ph = 2 * np.pi * np.cumsum(f) * dt
    tank = 0.5 * np.sin(ph)
    clk = np.where(np.floor(ph / (2 * np.pi)) % 2 < 1, vdd, 0.0)
    inj = np.zeros_like(t)
    for p in pulses:
        inj[(t >= p) & (t < p + 0.2e-9)] = vdd
    return {"time": t, "v(outp)": vdd + tank / 2, "v(outn)": vdd - tank / 2, "v(clk16)": clk,
            "v(injg)": inj}


WIN = {"fs_delay_s": 120e-12, "frame_open_s": 390e-12, "det_offset_s": -0.1e-12}


def test_pull_figures_of_a_known_wave():
    """Equal frequencies: P - F of the spans near zero, pull_e_ps the det_offset; the tank
    faster around the pulse gives a shorter P, so P - F goes negative, by about the part of P
    that the fast stretch covers; the tank's free period is 312.5 ps."""
    eq = mp.pull_figures(_pull_wave(), 1.2, 3, WIN)
    assert abs(eq["pull_span_e_ps"]) < 0.05
    assert eq["pull_e_ps"] == pytest.approx(eq["pull_span_e_ps"] - 0.1, abs=1e-9)
    assert eq["pull_tfree_ps"] == pytest.approx(312.5, abs=0.05)
    assert abs(eq["pull_drift_ps"]) < 0.5
    assert -1.3e3 < eq["pull_p_open_inj_ps"] < -0.3e3
    fast = mp.pull_figures(_pull_wave(f_p=3.2e9 * 1.001), 1.2, 3, WIN)
    # P lies inside the fast stretch for most of its 2.5 ns: about 2.5 ns x 0.001 shorter
    assert -2.6 < fast["pull_span_e_ps"] < -1.5
    slow = mp.pull_figures(_pull_wave(f_p=3.2e9 / 1.001), 1.2, 3, WIN)
    assert slow["pull_span_e_ps"] == pytest.approx(-fast["pull_span_e_ps"], rel=0.05)
    # the tank's last rising crossing before the pulse: the phase where the pulse meets it,
    # less than a period before the pulse (0.15 ns after the edge), and one period earlier
    # when the pulse comes a period later
    pre = eq["pull_pre_ph_ps"]
    assert 150 - 312.6 < pre < 150
    later = mp.pull_figures(_pull_wave(late=312.5e-12), 1.2, 3, WIN)
    assert later["pull_pre_ph_ps"] == pytest.approx(pre + 312.5, abs=1.0)


def test_pull_figures_refuse_a_missing_pulse_or_signal():
    d = _pull_wave()
    d["v(injg)"] = np.zeros_like(d["time"])
    with pytest.raises(mp.measure.MeasureError):
        mp.pull_figures(d, 1.2, 3, WIN)
    d = _pull_wave()
    del d["v(clk16)"]
    with pytest.raises(mp.measure.MeasureError):
        mp.pull_figures(d, 1.2, 3, WIN)


def test_the_correction_takes_the_tuning_sweeps_own_deck():
    # correction_runs takes the sweep's frequency at the sweep's points from the tuning sweep:
    # valid only while the two decks are the same text
    import nepilo_bench as nb
    for band, vt in ((0, 1.1953125), (8, 0.0), (31, 0.597656)):
        assert mp.sweep_deck_same(nb, band, vt)
    # a sweep whose deck differs (another stop time) is not taken
    other = type("Other", (), {"ROOT": nb.ROOT, "set_params": staticmethod(nb.set_params),
                               "sweep_deck": staticmethod(lambda b, v: nb.sweep_deck(b, v).replace(
                                   ".param tstop=4.0n", ".param tstop=5.0n"))})
    assert nb.sweep_deck(8, 0.0) != other.sweep_deck(8, 0.0)
    assert not mp.sweep_deck_same(other, 8, 0.0)


def test_trace_mean_weights_each_code_by_its_time():
    t = np.array([0.0, 10.0, 30.0, 40.0])
    code = np.array([100.0, 110.0, 90.0, 90.0])
    # 100 for 10, 110 for 20, 90 for 10 over 0..40
    assert mp.trace_mean(t, code, 0.0, 40.0) == pytest.approx((1000 + 2200 + 900) / 40)
    assert mp.trace_mean(t, code, 10.0, 40.0) == pytest.approx((2200 + 900) / 30)
    with pytest.raises(measure.MeasureError):
        mp.trace_mean(t, code, 35.0, 40.0)                 # one row in the window
    with pytest.raises(measure.MeasureError):
        mp.trace_mean(t, code[:3], 0.0, 40.0)              # unequal lengths


def test_first_lock_is_the_first_row_with_the_flag(tmp_path):
    p = tmp_path / "t.csv"
    p.write_text("time_us,mode,band,dac,dac_mean,locked\n1,1,9,128,128,0\n64.5,3,9,125,125,1\n"
                 "75,2,9,127,127,0\n80,3,9,131,130,1\n")
    assert mp.first_lock_us(p) == 64.5
    p.write_text("time_us,mode,band,dac,dac_mean,locked\n1,1,9,128,128,0\n")
    with pytest.raises(measure.MeasureError):
        mp.first_lock_us(p)
    with pytest.raises(measure.MeasureError):
        mp.first_lock_us(tmp_path / "none.csv")


# ---- the accumulator's preset: code and fraction, as the logic and the model start ----------
def test_acc_preset_keeps_the_fraction():
    # code 138 + 0.20: 138 << 12 = 565248, 0.20 x 4096 = 819.2 -> 819
    assert mp.acc_preset({"dac": 138, "frac": 0.20}) == 565248 + 819
    # the fraction is the low 12 bits; the code the high 8 (not swapped)
    acc = mp.acc_preset({"dac": 1, "frac": 0.5})
    assert acc >> 12 == 1 and acc & 4095 == 2048
    # no fraction: the code alone; a fraction just under 1 stays under the next code
    assert mp.acc_preset({"dac": 128}) == 128 << 12
    assert mp.acc_preset({"dac": 7, "frac": 0.99999}) == (7 << 12) + 4095


@pytest.mark.parametrize("bad", [{"dac": 256, "frac": 0.0}, {"dac": -1, "frac": 0.0},
                                 {"dac": 10, "frac": 1.0}, {"dac": 10, "frac": -0.1},
                                 {"dac": 10.5, "frac": 0.0}, {"dac": "x"}, {"frac": 0.2}])
def test_acc_preset_refuses_garbled_codes(bad):
    with pytest.raises((ValueError, KeyError)):
        mp.acc_preset(bad)


# ---- the coupling capacitors' memory (the model's (3a)) -----------------------------------
S_SLOW, C_SLOW = 0.839, 0.562    # the injection's law at slow (the loop bench's sweep, 2026-12-21)


@pytest.mark.parametrize("tau, gain, self_, c_ss", [(123e-9, 0.079, 1.47, 0.048), (89e-9, 0.09, 0.0, 0.0),
                                                    (60e-9, -0.05, 0.5, 0.02)])
def test_memory_fit_finds_a_known_recursion(tau, gain, self_, c_ss):
    """The recursion's own response to a 0.1-cycle step (pulses at 10 ns) gives back its time
    constant, gain (its sign with it) and self share."""
    x_ss = mp.steady_error(c_ss, S_SLOW, C_SLOW)
    x = mp.memory_response(0.1, 7, tau, gain, self_, S_SLOW, C_SLOW, x_ss)
    f = mp.memory_fit(x, 0.1, S_SLOW, C_SLOW, c_ss)
    assert f["tau_s"] == pytest.approx(tau, rel=0.02)
    assert f["gain"] == pytest.approx(gain, rel=0.02)
    assert f["self"] == pytest.approx(self_, abs=0.03)
    assert f["rms"] < 1e-6
    assert f["x_ss"] == pytest.approx(x_ss, rel=1e-9, abs=1e-15)


def test_steady_error_corrects_the_steady_correction():
    x = mp.steady_error(0.048, S_SLOW, C_SLOW)
    assert S_SLOW * x + C_SLOW * x * x == pytest.approx(0.048, rel=1e-9)
    assert mp.steady_error(0.05, 0.8, 0.0) == pytest.approx(0.0625, rel=1e-12)


def test_memory_response_tail_follows_its_gain():
    """The memory holds the lock point off after the step: the tail before the third pulse is
    about gain x the step's correction, decayed; twice the gain, about twice the tail; the
    other sign, the other side; no gain, only the law's fast part."""
    tails = {g: mp.memory_response(0.1, 6, 100e-9, g, 0.0, 0.9)[3] for g in (0.0, 0.04, 0.08, -0.04)}
    assert abs(tails[0.0]) < 2e-4                  # 0.1 x 0.1^3
    assert 1.8 < tails[0.08] / tails[0.04] < 2.2
    assert -1.2 < tails[-0.04] / tails[0.04] < -0.8
    a = np.exp(-0.1)
    assert tails[0.04] == pytest.approx(0.04 * 0.1 * a ** 3, rel=0.3)
    # the self share: the first pulse leaves more of the step, c = 0.9 x / (1 + 0.9 self gain)
    x = mp.memory_response(0.1, 2, 100e-9, 0.08, 1.5, 0.9)
    assert x[1] == pytest.approx(0.1 - 0.09 / (1 + 0.9 * 1.5 * 0.08), rel=1e-9)


def test_memory_fit_refuses_a_garbled_response():
    x = mp.memory_response(0.1, 7, 123e-9, 0.079, 1.47, S_SLOW, C_SLOW)
    with pytest.raises(measure.MeasureError):
        mp.memory_fit(x[:5], 0.1, S_SLOW, C_SLOW)         # too few points
    bad = x.copy()
    bad[3] = np.nan
    with pytest.raises(measure.MeasureError):
        mp.memory_fit(bad, 0.1, S_SLOW, C_SLOW)
    with pytest.raises(measure.MeasureError):
        mp.memory_fit(x, 0.05, S_SLOW, C_SLOW)            # not the deck's step
    with pytest.raises(measure.MeasureError):
        mp.memory_fit(x + 0.004 * np.cos(np.arange(x.size) * 2.0) * (np.arange(x.size) > 0), 0.1,
                      S_SLOW, C_SLOW)                     # not the recursion
    with pytest.raises(measure.MeasureError):
        mp.memory_fit(x, 0.1, 0.0, C_SLOW)                # no injection strength


def memory_waves(move_pre, move_post, k_step, step, n=10, t0=1 / 3.2e9, pulses=None):
    """A pull run and a pull-step run as waveforms: the tank a sine at 1/t0, pulses on injg
    0.15 ns after each reference edge from edge 1 (2 ns + 10 ns k; the step run's from edge
    k_step on later by step); in the step run the tank moved later by move_pre[j] just before
    pulse j and move_post[j] just after it (linear between pulses)."""
    t = np.arange(0, (2 + 10 * n + 0.6) * 1e-9, 1e-12)
    p_b = np.array([(2 + 10 * k + 0.15) * 1e-9 for k in range(1, n + 1)])
    p_s = p_b + np.array([step if k >= k_step else 0.0 for k in range(1, n + 1)])
    if pulses is not None:
        p_s = p_s[:pulses]
    # the move: move_pre[j] over the 0.5 ns before pulse j, move_post[j] over the 1 ns after
    # it, a ramp between (the crossings read lie within those spans)
    m = p_s.size
    d = np.interp(t, (p_s[:, None] + np.array([-0.5e-9, -1e-13, 1e-13, 1e-9])).ravel(),
                  np.column_stack((move_pre[:m], move_pre[:m], move_post[:m], move_post[:m])).ravel())

    def injg(ps_):
        v = np.zeros_like(t)
        for p in ps_:
            v[(t >= p - 27e-12) & (t <= p + 28e-12)] = 1.2
        return v
    base = {"time": t, "v(outp)": 0.5 * np.sin(2 * np.pi * t / t0), "v(outn)": -0.5 * np.sin(2 * np.pi * t / t0),
            "v(injg)": injg(p_b)}
    stp = {"time": t, "v(outp)": 0.5 * np.sin(2 * np.pi * (t - d) / t0),
           "v(outn)": -0.5 * np.sin(2 * np.pi * (t - d) / t0), "v(injg)": injg(p_s)}
    return base, stp


def test_memory_figures_of_known_waves():
    """The output's move before and after each pulse, read from the tank's crossings of the
    two runs, gives back the errors (step - move) / t0 from the step's pulse on."""
    k, step, t0 = 3, 31.25e-12, 1 / 3.2e9
    x = mp.memory_response(step / t0, 8, 93e-9, 0.09, 1.0, 0.9)
    y = 0.9 * x[:-1] + 0.01                       # any values after the pulses
    y = np.append(y, y[-1])
    pre = np.concatenate(([0.0, 0.0], step - x * t0))
    post = np.concatenate(([0.0, 0.0], step - y * t0))
    base, stp = memory_waves(pre, post, k, step)
    f = mp.memory_figures(base, stp, 1.2, k_step=k, step_s=step, t0=t0)
    assert f["pre_max_s"] < 0.01e-12
    assert np.allclose(f["x"], x[:len(f["x"])], atol=0.005e-12 / t0)
    assert np.allclose(f["y"], y[:len(f["y"])], atol=0.005e-12 / t0)
    assert len(f["x"]) >= 7


def test_memory_figures_refuse_a_missing_node_or_other_runs():
    k, step = 3, 31.25e-12
    pre = np.array([0.0] * 2 + [0.0] + [20e-12] * 7)
    base, stp = memory_waves(pre, pre + 5e-12 * (np.arange(10) >= 2), k, step)
    with pytest.raises(measure.MeasureError):
        mp.memory_figures(base, {k_: v for k_, v in stp.items() if k_ != "v(injg)"}, 1.2, k_step=k)
    # the runs differ before the step: not the same circuit and start
    bad = pre.copy()
    bad[1] = 1e-12
    base, stp = memory_waves(bad, bad, k, step)
    with pytest.raises(measure.MeasureError, match="before the step"):
        mp.memory_figures(base, stp, 1.2, k_step=k)
    # a pulse missing in the step run
    base, stp = memory_waves(pre, pre, k, step, pulses=8)
    with pytest.raises(measure.MeasureError, match="pulses"):
        mp.memory_figures(base, stp, 1.2, k_step=k)


def test_memory_fit_without_self_share_takes_the_tail():
    """With the self share held at 0 the first pulse's residue is the law's own, and the fit
    takes the errors from the second on: a response with no self share gives its tau and gain
    back even with its first residue moved."""
    x = mp.memory_response(0.1, 7, 89e-9, 0.09, 0.0, S_SLOW, C_SLOW)
    x[1] += 0.01
    f = mp.memory_fit(x, 0.1, S_SLOW, C_SLOW, self_max=0.0)
    assert f["self"] == 0.0
    assert f["tau_s"] == pytest.approx(89e-9, rel=0.02)
    assert f["gain"] == pytest.approx(0.09, rel=0.02)


# ---- the band the logic tunes in after its search (the rail rule's one step) ---------------
def test_tuning_band_keeps_a_band_that_holds_3g2_and_steps_towards_it_otherwise():
    import numpy as np
    fm = np.array([[3.2300e9, 3.2400e9, 3.2600e9],     # 0: all above 3.2 GHz
                   [3.2007e9, 3.2083e9, 3.2321e9],     # 1: its bottom 0.7 MHz too fast
                   [3.1855e9, 3.1929e9, 3.2164e9],     # 2: holds 3.2 GHz
                   [3.1700e9, 3.1770e9, 3.1990e9]])    # 3: its top 1 MHz too slow
    assert mp.tuning_band(fm, 2) == 2
    assert mp.tuning_band(fm, 1) == 2       # too fast even at the bottom: one band slower
    assert mp.tuning_band(fm, 3) == 2       # too slow even at the top: one band faster
    assert mp.tuning_band(fm, 0) == 2       # two rail steps: band 1 does not hold it either
    with pytest.raises(measure.MeasureError):
        mp.tuning_band(fm, 4)
    # the steps reach an end band that does not hold 3.2 GHz
    with pytest.raises(measure.MeasureError):
        mp.tuning_band(fm[:2], 0)
    with pytest.raises(measure.MeasureError):
        mp.tuning_band(fm[3:], 0)
    # a gap: band 1 too fast at its bottom, band 2 too slow at its top; the steps turn back
    gap = fm.copy()
    gap[2] = [3.1800e9, 3.1870e9, 3.1990e9]
    with pytest.raises(measure.MeasureError):
        mp.tuning_band(gap, 1)
    with pytest.raises(measure.MeasureError):
        mp.tuning_band(gap, 2)
    with pytest.raises(measure.MeasureError):
        mp.tuning_band(fm[:, :2], 2)
    bad = fm.copy()
    bad[2, 1] = float("nan")
    with pytest.raises(measure.MeasureError):
        mp.tuning_band(bad, 2)


# ---- the model's gain: the slope of its band's line ------------------------------------
def test_model_gain_is_the_band_line_slope_with_its_dense_points():
    par = {"vtune_lo_v": 0.0, "vtune_hi_v": 1.2}
    for b, k in ((3, 1.0), (4, 2.0)):
        for p, v in (("lo", 0.0), ("mid", 0.6), ("hi", 1.2)):
            par[f"f_{p}_hz.{b}"] = 3.1e9 + k * 1e8 * v
    assert mp.model_gain(par, 3, 0.5) == pytest.approx(1e8, rel=1e-9)
    assert mp.model_gain(par, 4, 0.5) == pytest.approx(2e8, rel=1e-9)   # the band asked for
    # a dense point of band 3 at code 85 (0.4 V) bends its line there
    par["f_code_hz.3.85"] = 3.1e9 + 0.2e8
    assert mp.model_gain(par, 3, 0.2) == pytest.approx(0.5e8, rel=1e-9)
    assert mp.model_gain(par, 3, 0.5) == pytest.approx(0.4e8 / 0.2, rel=1e-9)
    assert mp.model_gain(par, 4, 0.5) == pytest.approx(2e8, rel=1e-9)   # not band 4's
    with pytest.raises(KeyError):
        mp.model_gain(par, 5, 0.5)


def test_params_text_takes_the_dense_keys_in_order_and_refuses_others():
    par = {k: 1.0 for k in mp.KEYS}
    par["f_code_hz.13.160"] = 3.2e9
    par["f_code_hz.13.32"] = 3.19e9
    text = mp.params_text(par)
    assert text.index("f_code_hz.13.32 ") < text.index("f_code_hz.13.160 ")
    for bad in ("f_code_hz.32.10", "f_code_hz.3.256", "f_code_hz.3"):
        with pytest.raises(measure.MeasureError):
            mp.params_text(dict(par, **{bad: 3.2e9}))


# ---- no band holds 3.2 GHz: the logic's end band and code, the cold start without a lock ----
def test_vtune_or_rail_is_vtune_for_with_a_crossing_and_the_rail_without():
    vts = [0.0, 0.6, 1.2]
    pts = mp.curve(vts, [3.10e9, 3.13e9, 3.16e9])
    t = 3.145e9
    assert mp.vtune_or_rail(pts, t) == (mp.vtune_for(pts, t), None)
    assert mp.vtune_or_rail(pts, 3.05e9) == (0.0, "fast")    # above it everywhere: code 0
    assert mp.vtune_or_rail(pts, 3.2e9) == (1.2, "slow")     # below it everywhere: code 255
    with pytest.raises(measure.MeasureError):
        mp.vtune_for(pts, 3.05e9)                            # vtune_for itself still refuses
    bowl = mp.curve(vts, [3.21e9, 3.19e9, 3.21e9])            # crosses 3.2 GHz twice
    with pytest.raises(measure.MeasureError):
        mp.vtune_or_rail(bowl, 3.2e9)
    with pytest.raises(measure.MeasureError):
        mp.curve(vts, [3.1e9, float("nan"), 3.2e9])


def bands(lo, step=-15e6):
    """32 bands whose bottoms fall by step a band from lo, each 60 and 120 MHz wide to mid and top."""
    return np.array([[lo + k * step, lo + k * step + 60e6, lo + k * step + 120e6] for k in range(32)])


def test_rail_preset_only_where_no_band_holds_3g2():
    vts = [0.0, 0.6, 1.195]
    assert mp.rail_preset(bands(3.5e9), vts) is None              # band 20's range holds 3.2 GHz
    fast = mp.rail_preset(bands(3.7e9), vts)                      # band 31's bottom 3.235 GHz
    assert fast == {"band": 31, "dac": 0, "vtune": 0.0, "rail": "fast"}
    slow = mp.rail_preset(bands(3.0e9, step=-1e6), vts)           # band 0's top 3.12 GHz
    assert slow == {"band": 0, "dac": 255, "vtune": pytest.approx(1.195), "rail": "slow"}
    gap = bands(3.51e9, step=-150e6)                              # bands on both sides, none holds it
    with pytest.raises(measure.MeasureError):
        mp.rail_preset(gap, vts)
    with pytest.raises(measure.MeasureError):
        mp.rail_preset(bands(3.7e9)[:31], vts)


def test_search_result_takes_cal_fail_only_where_the_sweep_says_so():
    # the band with which FRAME was entered (the DAC search's band step taken), not the last
    assert mp.search_result({"cal_fail": 0, "cal_fast": 0, "final_band": 13, "frame_in_band": 12}) == 12
    assert mp.search_result({"cal_fail": 0, "final_band": 13, "frame_in_band": 13}, "fast") == 13
    with pytest.raises(measure.MeasureError):
        mp.search_result({"cal_fail": 0, "final_band": 13, "frame_in_band": -1})   # still searching
    end = {"cal_fail": 1, "cal_fast": 1, "final_band": 31}
    assert mp.search_result(end, "fast") == 31
    for figs, rail in ((end, None), (end, "slow"), (dict(end, cal_fast=0), "fast"),
                       (dict(end, final_band=30), "fast"), ({"cal_fail": 1}, "fast"), ({}, "fast")):
        with pytest.raises(measure.MeasureError):
            mp.search_result(figs, rail)


# the output of the model's cold start with every band 15 % fast (tests/cases/model_tt.params
# scaled, the work tree's model, 2026-12-22), shortened: its search figures left out
NO_LOCK_LOG = """\
nepilo_model: case coldstart, parameters /tmp/cs_fast/model.params
nepilo_model: oscillator started at 32.000 ns (edge 0); mode 1, band 31, DAC 128 after edge 1
cal_fail_seen = 1
cal_fast_seen = 1
lock_rises_seen = 0
frame_fail_seen = 0
frame_in_dac = -1
frame_in_band = -1
search_steps = 5
searched_band = -1
nepilo_model: no lock within 600.0 us (mode 1, band 31, DAC 128)
[600037001000] %Fatal: model_top.sv:179: Assertion failed in model_top.fail: nepilo_model: the case could not run to its end
%Error: /work/model/model_top.sv:179: Verilog $stop
Aborting...
"""


def test_no_lock_stop_reads_a_cold_start_that_ended_in_cal_fail():
    got = mp.no_lock_stop(NO_LOCK_LOG, 600.0)
    assert got == {"wait_us": 600.0, "fail": "cal", "cal_fast": 1, "mode": 1, "band": 31, "dac": 128,
                   "frame_in_dac": -1, "frame_in_band": -1}
    slow = NO_LOCK_LOG.replace("cal_fast_seen = 1", "cal_fast_seen = 0")
    assert mp.no_lock_stop(slow, 600.0)["cal_fast"] == 0


# the same with the framing's failure: band 13 taken, no DAC code of the framing's tries locked
NO_FRAME_LOG = (NO_LOCK_LOG.replace("cal_fail_seen = 1", "cal_fail_seen = 0")
                .replace("frame_fail_seen = 0", "frame_fail_seen = 1")
                .replace("frame_in_dac = -1", "frame_in_dac = 128")
                .replace("frame_in_band = -1", "frame_in_band = 13")
                .replace("(mode 1, band 31, DAC 128)", "(mode 5, band 13, DAC 255)"))


def test_no_lock_stop_reads_a_cold_start_that_ended_in_frame_fail():
    got = mp.no_lock_stop(NO_FRAME_LOG, 600.0)
    assert got["fail"] == "frame" and got["mode"] == 5 and (got["band"], got["dac"]) == (13, 255)
    assert (got["frame_in_band"], got["frame_in_dac"]) == (13, 128)
    # the flag that does not match the mode, or both flags, or none
    for edit in (lambda t: t.replace("(mode 5,", "(mode 1,"),
                 lambda t: t.replace("cal_fail_seen = 0", "cal_fail_seen = 1"),
                 lambda t: t.replace("frame_fail_seen = 1", "frame_fail_seen = 0"),
                 lambda t: t.replace("frame_in_dac = 128\n", "")):
        with pytest.raises(measure.MeasureError):
            mp.no_lock_stop(edit(NO_FRAME_LOG), 600.0)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("cal_fail_seen = 1", "cal_fail_seen = 0"),          # no cal_fail
    lambda t: t.replace("lock_rises_seen = 0", "lock_rises_seen = 2"),      # the flag rose
    lambda t: t.replace("cal_fail_seen = 1\n", ""),                         # a figure missing
    lambda t: t.replace("lock_rises_seen = 0\n", ""),
    lambda t: t.replace("cal_fast_seen = 1\n", "cal_fast_seen = x\n"),      # garbled
    lambda t: t.replace("cal_fail_seen = 1\n", "cal_fail_seen = 1\ncal_fail_seen = 1\n"),
    lambda t: t.replace("within 600.0 us", "within 300.0 us"),              # another wait
    lambda t: t.replace("(mode 1, band 31", "(mode 2, band 31"),            # not idle in BAND
    lambda t: t.replace("nepilo_model: no lock within", "nepilo_model: no lock in"),
    lambda t: t.replace("%Fatal", "%Warning"),                              # no stop of the case
    lambda t: t.replace("searched_band = -1\n", "searched_band = -1\nnepilo_model: assertion "
                        "failed: a window open at the TDC read at 98760000000 fs\n"),
    lambda t: t.replace("nepilo_model: no lock within 600.0 us (mode 1, band 31, DAC 128)",
                        "nepilo_model: no steady lock of 400.0 us within 1200.0 us (the flag rose 22 times)"),
    lambda t: t.split("cal_fail_seen")[0],                                  # cut short
    lambda t: "",
])
def test_no_lock_stop_refuses_any_other_output(edit):
    with pytest.raises(measure.MeasureError):
        mp.no_lock_stop(edit(NO_LOCK_LOG), 600.0)


def test_the_cold_starts_wait_fails_the_cold_start_row():
    import tomllib
    rows = tomllib.loads((mp.pathlib.Path(__file__).resolve().parents[1]
                          / "signoff/nepilo.limits.toml").read_text())["spec"]
    row = [r for r in rows if r["name"] == "cold_start"]
    assert len(row) == 1 and row[0]["figure"] == "blocks.coldstart_us"
    assert mp.COLDSTART_MAX_US > row[0]["max"]


def test_cold_start_never_reads_an_earlier_log(tmp_path):
    import model_run
    (tmp_path / "model.log").write_text(NO_LOCK_LOG)        # an earlier run's no-lock stop
    with pytest.raises(model_run.ModelError):
        mp.coldstart(tmp_path / "no_binary", {"a": 1.0}, tmp_path, tmp_path / "t.csv")


# ---- the injection's law in lock: the single pulse's largest steps, the strength in lock ----
def test_step_extremes_take_each_sides_largest_step_of_its_own_sign():
    x0 = 146 * ps
    pos = np.array([61, 74, 91, 100, 121, 146, 170, 200, 215]) * ps
    sh = np.array([53.2, 31.7, -24.6, -27.2, -18.6, 0.0, 20.2, 45.5, -20.0]) * ps
    late, early = mp.step_extremes(pos, sh, x0)
    # 61 and 74 ps lie before x0 but with a positive step (the other branch): not early's
    assert late == pytest.approx(45.5 * ps) and early == pytest.approx(27.2 * ps)
    # the order of the points does not matter, and the two sides are not swapped
    late2, early2 = mp.step_extremes(pos[::-1], sh[::-1], x0)
    assert (late2, early2) == (late, early)
    with pytest.raises(measure.MeasureError):
        mp.step_extremes(pos[pos > x0], sh[pos > x0], x0)        # no pulse before x0
    with pytest.raises(measure.MeasureError):
        mp.step_extremes(pos, np.abs(sh), x0)                    # no negative step
    with pytest.raises(measure.MeasureError):
        mp.step_extremes(pos, np.where(pos == 100 * ps, np.nan, sh), x0)


def pull_point(e, ph, clk=135.0, drift=0.1):
    return {"pull_span_e_ps": e, "pull_pre_ph_ps": ph, "pull_drift_ps": drift, "pull_clk_ph_ps": clk}


def test_lock_strength_from_two_locked_codes():
    # tt, band 13 (hand runs): code 152 corrects 1.94 ps at 28.41 ps, code 160 11.17 ps at 9.38 ps
    a, b = pull_point(1.94, 28.41), pull_point(11.17, 9.38)
    s = mp.lock_strength(a, b)
    assert s == pytest.approx(9.23 / 19.03, rel=1e-6)
    assert mp.lock_strength(b, a) == pytest.approx(s, rel=1e-12)          # either order
    # the sign: a correction that grows as the phase comes later is no lock
    with pytest.raises(measure.MeasureError):
        mp.lock_strength(pull_point(1.94, 9.38), pull_point(11.17, 28.41))
    for bad in (pull_point(11.17, 9.38, drift=-300.0),                    # slipped
                pull_point(11.17, 9.38, clk=135.0 + 312.5),               # another lock state
                pull_point(11.17, 28.0),                                   # phases too close
                pull_point(float("nan"), 9.38),
                {"pull_span_e_ps": 11.17, "pull_pre_ph_ps": 9.38, "pull_clk_ph_ps": 135.0}):
        with pytest.raises(measure.MeasureError):
            mp.lock_strength(a, bad)
    with pytest.raises(measure.MeasureError):
        mp.lock_strength(pull_point(0.0, 20.0), pull_point(30.0, 10.0))   # strength 3 > 1
