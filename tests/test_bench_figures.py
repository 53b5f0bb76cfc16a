"""Tests of the bench script's own measurements: the tuning figures (fmin, fmax, band
overlap) and the parsing of 'name = number' lines from a log."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import nepilo_bench as nb  # noqa: E402


def bands(span=0.04e9, step=0.02e9, top=3.5e9):
    """32 bands, code 0 the highest: low end top - span - k*step, high end top - k*step."""
    hi = top - step * np.arange(32)
    lo = hi - span
    return np.stack([lo, (lo + hi) / 2, hi], axis=1)


def test_overlap_of_regular_bands():
    fmin, fmax, least, pct = nb.tuning_figures(bands())
    assert fmin == pytest.approx(3.5e9 - 0.04e9 - 31 * 0.02e9, rel=1e-6, abs=1e-15)
    assert fmax == pytest.approx(3.5e9, rel=1e-6, abs=1e-15)
    assert least == pytest.approx(100.0, rel=1e-6, abs=1e-15)        # 0.02 GHz shared over a 0.02 GHz step
    assert len(pct) == 31


def test_overlap_halves_with_a_narrower_span():
    _, _, least, _ = nb.tuning_figures(bands(span=0.03e9))
    assert least == pytest.approx(50.0, rel=1e-6, abs=1e-15)         # 0.01 shared over 0.02: a factor of 2 shows


def test_a_gap_is_negative_overlap():
    _, _, least, _ = nb.tuning_figures(bands(span=0.015e9))
    assert least == pytest.approx(-25.0, rel=1e-6, abs=1e-15)


@pytest.mark.parametrize("worst", [3, 27])
def test_least_overlap_is_the_worst_pair_wherever_it_is(worst):
    f = bands()
    f[worst + 1:] -= 0.01e9                      # pair (worst, worst+1) a wider step
    _, _, least, pct = nb.tuning_figures(f)
    assert int(np.argmin(pct)) == worst
    assert least == pytest.approx(100.0 * 0.01 / 0.03, rel=1e-6, abs=1e-15)


def test_decreasing_tuning_is_handled_like_increasing():
    f = bands()[:, ::-1]                          # vtune up gives frequency down
    _, _, least, _ = nb.tuning_figures(f)
    assert least == pytest.approx(100.0, rel=1e-6, abs=1e-15)


@pytest.mark.parametrize("bad", [np.full((32, 3), np.nan), np.ones((31, 3)), -bands()])
def test_tuning_figures_refuse_garbled_input(bad):
    with pytest.raises(measure.MeasureError):
        nb.tuning_figures(bad)


def test_figures_parse_only_clean_lines_with_the_prefix():
    log = "osc_core_freq_ghz = 3.2\nosc_core_amp_v = 1.0e0\nnoise here = x\nfoo = 2\n" \
          "osc_core_bad = 3.2 GHz\n"
    got = nb.figures(log, "osc_core_")
    assert got == {"osc_core_freq_ghz": 3.2, "osc_core_amp_v": 1.0}


def test_figures_of_an_empty_log_are_empty():
    assert nb.figures("", "osc_core_") == {}


def pull_point(e, clk_ph):
    return {"pull_e_ps": e, "pull_clk_ph_ps": clk_ph}


def test_lock_states_156_ps_apart_differ_and_wrap_at_625():
    same = nb.model_params.same_state
    assert same(pull_point(0, 352.8), pull_point(0, 360.0))
    assert not same(pull_point(0, 352.8), pull_point(0, 199.7))    # the other lock point
    assert same(pull_point(0, 620.0), pull_point(0, 10.0))         # one clk1.6 period wraps


# ---- the detector's zero from the loop's reading and a pull point ----------------------
def _reading(code, e_ps, clk_ps):
    return {"code_mean": code, "e_s": e_ps * 1e-12, "clk_ph_s": clk_ps * 1e-12}


def test_detector_zero_secant():
    known = {142: {"pull_e_ps": -3.0, "pull_clk_ph_ps": 350.0},
             154: {"pull_e_ps": -10.0, "pull_clk_ph_ps": 200.0}}
    # the loop at 146 in 142's state (clk1.6 phase 352 ps): P - F -2 ps; the line through
    # (142, -3) and (146, -2) crosses 0 at 154
    code, used = nb.detector_zero(_reading(146.0, -2.0, 352.0), known)
    assert used == 142
    assert code == pytest.approx(154.0, abs=1e-9)
    # the same reading in the other state uses 154 (its nearest point in that state):
    # (154, -10) and (158, -2) cross 0 at 159
    code, used = nb.detector_zero(_reading(158.0, -2.0, 198.0), known)
    assert used == 154
    assert code == pytest.approx(159.0, abs=1e-9)


def test_detector_zero_refuses_other_state_or_wrong_slope():
    known = {142: {"pull_e_ps": -3.0, "pull_clk_ph_ps": 350.0}}
    assert nb.detector_zero(_reading(146.0, -2.0, 200.0), known) is None     # another state
    assert nb.detector_zero(_reading(146.0, -4.0, 350.0), known) is None     # falls with the code
    assert nb.detector_zero(None, known) is None
    assert nb.detector_zero(_reading(146.0, -2.0, 350.0), {}) is None


# ---- the start run's operating point as the loop run's guess ---------------------------
LOG = """
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                       1.26
refa                                         0
xnep.xbias.nn                         0.541
xnep.xbias.xr1.dt                      1e-05
xnep.outp                              0.925
vdd#branch                         -0.0102

 Reference value :  0.00000e+00
"""


def test_solution_nodeset_takes_the_ips_nodes():
    out = nb.solution_nodeset(LOG)
    assert out.splitlines() == [".nodeset v(xnep.xbias.nn)=0.541", ".nodeset v(xnep.outp)=0.925"]


def test_solution_nodeset_fails_without_a_table_or_with_nan():
    with pytest.raises(RuntimeError):
        nb.solution_nodeset("Circuit: x\nno solution printed\n")
    with pytest.raises(RuntimeError):
        nb.solution_nodeset(LOG.replace("0.925", "nan"))
    with pytest.raises(RuntimeError):
        nb.solution_nodeset(LOG.replace("xnep.", "top."))


def test_osc_core_view():
    import ngrun
    root = pathlib.Path(__file__).resolve().parents[1]
    schematic = (root / "circuits/osc_core.spice").read_text()
    assert ngrun.osc_core_view(schematic) == "schematic"
    extracted = ("* osc_core, extracted\n.subckt osc_core outp outn vtune inj b0 b1 b2 b3 b4 ibias vdd vss\n"
                 "X0 tail outn outp vss sg13_lv_nmos w=2u l=0.13u pre_layout=0\n"
                 "Cw0 outp outn 1.3e-15\n.ends\n")
    assert ngrun.osc_core_view(extracted) == "extracted"
    assert ngrun.osc_core_view(extracted.replace(" pre_layout=0", "")) == "extracted"
    assert ngrun.osc_core_view(extracted.replace("Cw0 outp outn 1.3e-15\n", "")) == "extracted"
    plain = extracted.replace(" pre_layout=0", "").replace("Cw0 outp outn 1.3e-15\n", "")
    assert ngrun.osc_core_view(plain) == "schematic"
    with pytest.raises(ValueError, match="no .subckt osc_core"):
        ngrun.osc_core_view(schematic.replace(".subckt osc_core", ".subckt osc_cor"))


def pwl_points(line):
    """(time, level) pairs of a PWL line from ref_pwl, '{vdd}' read as 1."""
    body = line.replace("\n+", " ").split("pwl(", 1)[1].rstrip().rstrip(")")
    vals = body.replace("{vdd}", "1").split()
    return np.array(vals, dtype=float).reshape(-1, 2)


def test_ref_pwl_rising_edges_carry_the_step_from_its_edge_on():
    pts = pwl_points(nb.ref_pwl(8, 5, 31.25e-12, 2e-9))
    t, v = pts[:, 0], pts[:, 1]
    assert np.all(np.diff(t) > 0)
    rise = measure.crossings(t, v, 0.5, "rise")
    fall = measure.crossings(t, v, 0.5, "fall")
    want = 2e-9 + 10e-9 * np.arange(8) + np.where(np.arange(8) >= 5, 31.25e-12, 0.0)
    assert rise == pytest.approx(want, abs=1e-16)
    assert fall == pytest.approx(want + 5e-9, abs=1e-16)
    # a step the other way, from edge 2 on
    rise2 = measure.crossings(*pwl_points(nb.ref_pwl(4, 2, -31.25e-12, 2e-9)).T, 0.5, "rise")
    assert rise2 == pytest.approx(2e-9 + 10e-9 * np.arange(4) - np.array([0, 0, 1, 1]) * 31.25e-12, abs=1e-16)


def test_ref_pwl_edges_are_50_ps():
    pts = pwl_points(nb.ref_pwl(2, 2, 0.0, 2e-9))
    assert pts[1:3, 0] == pytest.approx([1.975e-9, 2.025e-9], abs=1e-18)


def test_ref_pwl_refuses_impossible_trains():
    with pytest.raises(ValueError):
        nb.ref_pwl(0, 0, 0.0, 2e-9)
    with pytest.raises(ValueError):
        nb.ref_pwl(4, 5, 0.0, 2e-9)
    with pytest.raises(ValueError):
        nb.ref_pwl(4, 1, -6e-9, 2e-9)         # a step that runs an edge into the one before


def test_loop_deck_has_one_reference_source_for_the_run():
    preset = {"band": 14, "dac": 158, "vtune": 0.7}
    deck = nb.loop_deck(1.2, preset, n_ref=4, k_step=4, t_first=2.01e-9)
    assert deck.count("vref refs 0 pwl(") == 1 and "vref1" not in deck and "vref2" not in deck
    line = deck[deck.index("vref refs 0 pwl("):]
    line = line[:line.index(")\n") + 2]
    rise = measure.crossings(*pwl_points(line).T, 0.5, "rise")
    assert rise == pytest.approx(2.01e-9 + 10e-9 * np.arange(4), abs=1e-16)


# ---- the framing rule on a run's waveform (frame_code) ---------------------------------------
def framed_run(p_open, width=2538e-12, fp=2, with_post=True, dt=1e-12):
    """A start run's waveform: rising reference edge at 12 ns with its pulse 150 ps after it
    and the sampler clock 124 ps after the pulse; sel high from 7.04 to 17.04 ns; code fp's
    post window opening p_open after the edge, and code fp + 12's free window 7.5 ns later."""
    t = np.arange(0, 27e-9, dt)
    sel = np.where((t > 7.04e-9) & (t < 17.04e-9), 1.2, 0.0)
    win = np.zeros_like(t)
    o = 12e-9 + p_open
    if with_post:
        win[(t >= o) & (t < o + width)] = 1.2
    win[(t >= o + 7.5e-9) & (t < o + 7.5e-9 + width)] = 1.2
    pulse = 12.15e-9
    sck = np.where((t > pulse + 124e-12) & (t < pulse + 400e-12), 1.2, 0.0)
    return t, win, sel, sck, pulse


def test_frame_code_from_the_post_window():
    # code 2 opens 1.2 ns after the edge: 1.174 ns after the sample, so the codes that hold the
    # sample lie 2 to 5 cycles earlier (13, 14, 15, 0) and the rule takes 15
    t, win, sel, sck, pulse = framed_run(1.2e-9)
    r = nb.frame_code(t, win, sel, pulse, 2, 1.2, sck=sck, label="t")
    assert r["codes"] == [13, 14, 15, 0] and r["frame"] == 15 and r["window_post"]
    assert r["ts_s"] == pytest.approx(pulse + 124e-12, abs=1.5e-12)
    assert -1250e-12 <= r["open_s"] <= -625e-12


def test_frame_code_from_the_free_window_when_no_post_window_is_known():
    t, win, sel, sck, pulse = framed_run(1.2e-9, with_post=False)
    r = nb.frame_code(t, win, sel, pulse, 2, 1.2, sck=sck, label="t")
    assert not r["window_post"] and r["window_code"] == 14
    assert r["frame"] == 15                      # the same grid, the same code


def test_frame_code_fs_delay_stands_in_for_the_sampler_clock_and_missing_input_fails():
    t, win, sel, sck, pulse = framed_run(-0.9e-9)
    r = nb.frame_code(t, win, sel, pulse, 2, 1.2, fs_delay=124e-12, label="t")
    assert r["codes"] == [0, 1, 2, 3] and r["frame"] == 2
    with pytest.raises(RuntimeError):
        nb.frame_code(t, win, sel, pulse, 2, 1.2, label="t")          # no sample instant
    with pytest.raises(RuntimeError):
        nb.frame_code(t, np.zeros_like(t), sel, pulse, 2, 1.2, sck=sck, label="t")   # no window
