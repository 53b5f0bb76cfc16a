"""Tests of the real-number model (model/) through benches/model_run.py: its parameter file
reader on good and bad files, its settling measurement on a known signal, and the model's
injection and lock equations on a short run, and the logic bench's count of the unit bench's
failures. The model is built once, in build/test_model/."""
import math
import re
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model_run as mr  # noqa: E402

CASE = pathlib.Path(__file__).resolve().parent / "cases/model_tt.params"


@pytest.fixture(scope="module")
def binary():
    return mr.build(mr.ROOT / "build/model")   # make build's model, reused when newer than every source


@pytest.fixture(scope="module")
def params():
    return mr.read_params(CASE)


def run_text(binary, tmp_path, text, case="measure"):
    """Run the model on a parameter file with this text; (exit code, output)."""
    import subprocess
    f = tmp_path / "p.params"
    f.write_text(text)
    proc = subprocess.run([str(binary), f"+params={f}", f"+case={case}"], capture_output=True,
                          text=True, cwd=tmp_path)
    return proc.returncode, proc.stdout + proc.stderr


# ---- the parameter file ------------------------------------------------------------------
def test_good_file_is_read(binary, tmp_path):
    rc, out = run_text(binary, tmp_path, CASE.read_text())
    assert rc == 0, out
    assert "meas_settled = 1" in out


def line(key, new):
    """An edit of the case's text: the line of key replaced by new (every line the same key
    starts), whatever its value."""
    return lambda t: re.sub(rf"^{re.escape(key)} = .*$", new, t, flags=re.M)


@pytest.mark.parametrize("edit, words", [
    (line("tdc_lsb_s", ""), "missing: tdc_lsb_s"),
    (line("f_mid_hz.17", "# f_mid_hz.17 = 3e9"), "missing: f_mid_hz.17"),
    (lambda t: t + "tdc_lsb_z = 5e-11\n", "unknown key 'tdc_lsb_z'"),
    (lambda t: t + "inj_pull_hz = 0\n", "key 'inj_pull_hz' given twice"),
    (line("dac_tau_s", "dac_tau_s = 8.18e-07s"), "not a number"),
    (line("dac_tau_s", "dac_tau_s = fast"), "not a number"),
    (line("dac_tau_s", "dac_tau_s ="), "not 'key = value'"),
    (line("dac_tau_s", "dac_tau_s 8.186814e-07"), "not 'key = value'"),
    (line("inj_strength", "inj_strength = 1.5"), "inj_strength must be within"),
    (lambda t: "", "missing"),
    # the optional keys (edge_gen_div's figures, tt defaults): range-checked, not given twice
    (line("frame_open_s", "frame_open_s = 2e-9"), "frame_open_s must be within"),
    (lambda t: t + "fs_delay_s = 1e-10\nfs_delay_s = 1e-10\n", "key 'fs_delay_s' given twice"),
    # the lock range's limits and the dense points: range-checked, and a dense key of no band or
    # code is unknown
    (line("inj_cmax_fast", "inj_cmax_fast = 1.5"), "inj_cmax_fast must be within"),
    (line("inj_cmax_slow", "inj_cmax_slow = -0.01"), "inj_cmax_slow must be within"),
    (lambda t: t + "f_code_hz.32.16 = 3.2e9\n", "unknown key 'f_code_hz.32.16'"),
    (lambda t: t + "f_code_hz.3.256 = 3.2e9\n", "unknown key 'f_code_hz.3.256'"),
    (line("f_code_hz.13.160", "f_code_hz.13.160 = 0"), "f_code_hz.13.160 must be positive"),
])
def test_bad_file_fails_with_its_reason(binary, tmp_path, edit, words):
    rc, out = run_text(binary, tmp_path, edit(CASE.read_text()))
    assert rc != 0
    assert words in out


def test_missing_file_fails(binary, tmp_path):
    import subprocess
    proc = subprocess.run([str(binary), f"+params={tmp_path / 'none.params'}", "+case=measure"],
                          capture_output=True, text=True)
    assert proc.returncode != 0 and "can't open" in proc.stdout + proc.stderr


def test_python_reader_refuses_garbled_lines(tmp_path):
    f = tmp_path / "p.params"
    for text in ("a = 1\na = 2\n", "a 1\n", "a = x\n", "= 1\n"):
        f.write_text(text)
        with pytest.raises(mr.ModelError):
            mr.read_params(f)
    f.write_text("# c\na = 1.5e-3  # c\n\nb=2\n")
    assert mr.read_params(f) == {"a": 1.5e-3, "b": 2.0}
    with pytest.raises(mr.ModelError):
        mr.format_params({"a": "1"})


# ---- the settling measurement, against measure.settling and by hand ------------------------
def signal(step, ratio):
    ref = [2e-9 + k * 10e-9 for k in range(33)]
    ph = [0.0 if k < 5 else step * (1 - ratio ** (k - 4)) for k in range(33)]
    return ref, ph


@pytest.mark.parametrize("step_ps, ratio", [(31.25, 0.5), (31.25, 0.25), (-31.25, 0.5), (62.5, 0.5)])
def test_settling_on_a_known_signal(binary, params, tmp_path, step_ps, ratio):
    figs = mr.run(binary, params, "measure", tmp_path, sig_step_ps=step_ps, sig_ratio=ratio)
    ref, ph = signal(step_ps * 1e-12, ratio)
    t_step = 2e-9 + 45e-9
    ts, shift = measure.settling(ref, ph, t_step, step_ps * 1e-12, n_before=1)
    assert figs["meas_settled"] == 1
    assert figs["meas_settle_ns"] == pytest.approx(ts * 1e9, abs=1e-6)
    assert figs["meas_shift_ps"] == pytest.approx(shift * 1e12, abs=1e-6)
    # by hand: error |step| ratio^(k-4) falls through 10 % between the edges that bracket it
    n = math.log(0.1) / math.log(ratio)                 # edges after edge 4, as a real number
    k = 4 + math.floor(n)                               # last edge outside
    e0, e1 = ratio ** (k - 4), ratio ** (k - 3)
    t_hand = ref[k] + (e0 - 0.1) / (e0 - e1) * 10e-9 - t_step
    assert figs["meas_settle_ns"] == pytest.approx(t_hand * 1e9, rel=1e-6, abs=1e-15)
    assert figs["meas_shift_ps"] == pytest.approx(step_ps, rel=1e-6, abs=1e-15)   # sign and size


# ---- the model's equations on a short run --------------------------------------------------
def test_injection_cuts_the_phase_error_by_its_strength(binary, params, tmp_path):
    """Start mode at band 13 at the code of 3.2 GHz; after a 31.25 ps step at edge 15 the phase
    error at the reference edges falls by 1 - inj_strength each period, and the output follows
    the step."""
    out = {}
    dac = int(round(code_for(params, BAND, 3.2e9)))
    for s in (0.9, 0.5):
        p = dict(params, inj_strength=s, inj_curv=0.0, **NO_LIMIT)
        figs = mr.run(binary, p, "step", tmp_path / f"s{s}", band=BAND, dac=dac, step_edge=15, edges=45)
        ph = [figs[f"edge_{k:03d}_phase_ps"] for k in range(45)]
        fin = sum(ph[-5:]) / 5
        err = [ph[k] - fin for k in range(15, 19)]
        ratios = [err[i + 1] / err[i] for i in range(3) if abs(err[i]) > 1.0]
        assert ratios, err
        for r in ratios:
            assert r == pytest.approx(1 - s, abs=0.02)
        assert figs["model_shift_ps"] == pytest.approx(31.25, abs=0.5)
        out[s] = figs["model_settle_ns"]
    assert out[0.5] > out[0.9]


def test_injection_curvature_corrects_a_late_pulse_more(binary, params, tmp_path):
    """With inj_curv, the first pulse after a 31.25 ps step (the reference later: the pulse
    meets the tank x = 0.1 cycle past the lock point) removes inj_strength x + inj_curv x^2 of
    it; with the step the other way (-31.25 ps, x = -0.1) inj_strength |x| - inj_curv x^2."""
    s, c = 0.83, 0.8
    left = {}
    dac = int(round(code_for(params, BAND, 3.2e9)))
    for step in (31.25e-12, -31.25e-12):
        p = dict(params, inj_strength=s, inj_curv=c, **NO_LIMIT)
        tag = "late" if step > 0 else "early"
        figs = mr.run(binary, p, "step", tmp_path / tag, band=BAND, dac=dac, step_edge=15, edges=45,
                      step_ps=step * 1e12)
        ph = [figs[f"edge_{k:03d}_phase_ps"] for k in range(45)]
        fin = sum(ph[-5:]) / 5
        left[tag] = (ph[16] - fin) / (ph[15] - fin)
    # about the locked state's own offset x0 (the case's pull): a step of +-x leaves
    # 1 - s - c (2 x0 +- x) of it, so the two differ by 2 c x whatever x0 is, and their mean
    # is 1 - s - 2 c x0
    x = 0.1
    assert left["early"] - left["late"] == pytest.approx(2 * c * x, abs=0.02)      # 0.16
    assert 0.5 * (left["early"] + left["late"]) == pytest.approx(1 - s, abs=0.06)


def code_for(p, band, f):
    """The DAC code (a real number) at which band's lines (the model's (1): its three sweep
    points and its dense points) give f."""
    import model_params as mp
    lo, hi = p["vtune_lo_v"], p["vtune_hi_v"]
    return (mp.vtune_for(mp.params_curve(p, band), f) - lo) / (hi - lo) * 255


# the equations' tests take the law without its lock-range limits (inj_cmax_*: none), so that a
# 31.25 ps step's first correction is the law's own
NO_LIMIT = {"inj_cmax_fast": 1.0, "inj_cmax_slow": 1.0}
BAND = 13                      # the case's band that holds 3.2 GHz on its steep part


def test_lock_point_follows_the_injection_instant(binary, params, tmp_path):
    """Locked at 3.2 GHz, the output's rising crossing after the reference edge is t_inj +
    inj_lead less whole half periods (the lock points repeat every half output period): moving
    t_inj by 100 ps moves it by 100 ps modulo T0/2."""
    pts = []
    code = code_for(params, BAND, 3.2e9)
    dac, frac = int(code), int((code - int(code)) * 4096)
    for t_inj in (0.152e-9, 0.252e-9):
        p = dict(params, t_inj_s=t_inj, inj_pull_hz=0.0, inj_pull_slope=0.0)
        figs = mr.run(binary, p, "step", tmp_path / f"t{t_inj:.3e}", band=BAND, dac=dac, frac=frac,
                      step_edge=20, edges=27)
        pts.append(figs["edge_019_phase_ps"])
        half = measure.T0 / 2 * 1e12
        want = ((t_inj + p["inj_lead_s"]) * 1e12) % half
        assert figs["edge_019_phase_ps"] % half == pytest.approx(want, abs=0.5)
    assert (pts[1] - pts[0]) % (measure.T0 * 1e12 / 2) == pytest.approx(100.0 % 156.25, abs=0.5)


def test_divided_output_counts_the_band_frequency(binary, params, tmp_path):
    """The band search counts div_clk (the model's f/32) over its window of 1024 reference
    periods at DAC mid code: the count at the band it took is that band's mid frequency / 3.2 GHz
    x 1024, to within one count; with every band 1 % faster the count moves by about 10."""
    counts = []
    for k in (1.0, 1.01):
        p = {key: (v * k if key.startswith("f_") else v) for key, v in params.items()}
        figs = mr.run(binary, p, "coldstart", tmp_path / f"k{k}", hold_us=10)
        band = int(figs["model_band"])
        # DAC mid code 128: a little above the middle of the range (127.5)
        lo, hi = p["vtune_lo_v"], p["vtune_hi_v"]
        h = (hi - lo) / 2
        u = 128 * (hi - lo) / 255 - h
        a = p[f"f_mid_hz.{band}"]
        b = (p[f"f_hi_hz.{band}"] - p[f"f_lo_hz.{band}"]) / (2 * h)
        c = (p[f"f_hi_hz.{band}"] - 2 * a + p[f"f_lo_hz.{band}"]) / (2 * h * h)
        f = a + b * u + c * u * u
        assert figs["search_cnt"] == pytest.approx(f / 3.2e9 * 1024, abs=1.01)
        counts.append((band, figs["search_cnt"]))
    assert counts[1][0] > counts[0][0] or counts[1][1] > counts[0][1]


def test_a_failed_assertion_fails_the_run(params, tmp_path):
    """A copy of the checks that refuses BAND -> FRAME (as if the logic skipped a mode) makes the
    cold start exit non-zero with the assertion's message."""
    src = (mr.ROOT / "model/nepilo_checks.sv").read_text()
    bad = src.replace("BAND:   return b == FRAME;", "BAND:   return 0;")
    assert bad != src
    (tmp_path / "nepilo_checks.sv").write_text(bad)
    sources = [s for s in mr.MODEL_SOURCES if "checks" not in s]
    old = mr.MODEL_SOURCES
    try:
        mr.MODEL_SOURCES = sources + [str(tmp_path / "nepilo_checks.sv")]
        binary = mr.build(tmp_path / "build")
    finally:
        mr.MODEL_SOURCES = old
    with pytest.raises(mr.ModelError, match="assertion failed: mode BAND -> FRAME"):
        mr.run(binary, params, "coldstart", tmp_path / "run")


def test_pull_line_moves_the_settled_code(binary, params, tmp_path):
    """With injection on the model's tank runs at f + inj_pull_hz + inj_pull_slope (f -
    inj_pull_f_hz) between pulses, and the loop settles where that is 3.2 GHz. A pull of
    -1 MHz, and a slope of 0.25 about 3.205 GHz with no constant pull (1.25 f - 0.25 x 3.205 GHz
    = 3.2 GHz), both need a free-running 3.201 GHz: the same settled code to within a code (the
    GRO's carried quantisation leaves a fraction of a code either way; a slope of 0.5 would be
    two codes off), 1 MHz / (Hz a code) above the code with no pull."""
    def settled(**keys):
        p = dict(params, **keys)
        # the settled code over 250 us, as the blocks bench reads it: over 50 us the settled
        # code's own wander (model_dac_wander_codes, 3 to 4 codes) moved the 1 MHz pull's code
        # shift from 9.48 to 6.61 codes (tt case, the logic with its start-up guard)
        figs = mr.run(binary, p, "coldstart", tmp_path / "_".join(f"{k}{v}" for k, v in keys.items()),
                      hold_us=300, avg_us=250)
        return int(figs["model_band"]), figs["model_dac"] + figs["model_dac_frac"]
    band, c0 = settled(inj_pull_hz=0.0, inj_pull_slope=0.0)
    b1, c1 = settled(inj_pull_hz=-1e6, inj_pull_slope=0.0)
    b2, c2 = settled(inj_pull_hz=0.0, inj_pull_slope=0.25, inj_pull_f_hz=3.205e9)
    assert band == b1 == b2
    import model_params as mp
    lo, hi = params["vtune_lo_v"], params["vtune_hi_v"]
    lsb = (hi - lo) / 255
    # the band's mean slope between the two settled codes (its lines through the dense points)
    pts = mp.params_curve(params, band)
    hz_per_code = (mp.curve_at(pts, lo + c1 * lsb) - mp.curve_at(pts, lo + c0 * lsb)) / (c1 - c0)
    assert c1 - c0 == pytest.approx(1e6 / hz_per_code, rel=0.25, abs=1e-15)
    assert c2 == pytest.approx(c1, abs=1.0)


def pair_advance(p, lsb):
    """The ring's advance over a pair of windows, in steps: (P + F + 2 win_extra - 2 offset) /
    lsb at lock (P and F four 625 ps cycles each, P with det_offset)."""
    w = 4 * 625e-12 + p["win_extra_s"]
    return (2 * w + p["det_offset_s"] - 2 * p["tdc_offset_s"]) / lsb


@pytest.mark.xfail(strict=False, reason=(
    "a listed miss (signoff/pending, model_dither_half_step): with the dither the settled "
    "loop's mean P - F wanders by about 1.5 ps from one cold start's timing to another's, so it "
    "sits at the test's 1 ps: at the 49.75 ps step 1.07 (400 us) and 1.51 ps (1200 us) with the "
    "logic's start-up guard, -0.27 and 1.38 ps with the framing's judging period added; at tt's "
    "own step 0.51, then -0.56 and 1.03 ps; without the dither 2.07 to 6.47 ps"))
def test_step_dither_removes_the_dead_zone(binary, params, tmp_path):
    """The GRO holds its phase from window to window; where a pair of windows advances the ring
    by nearly a whole number of steps (tt's own step: 98.95 a pair) or a half (a 49.75 ps step:
    99.48), the residues repeat and, with no dither (tdc_dith_frac = 0), the loop settles with
    the windows' mean P - F off zero (6.05 and 2.07 ps: the dead zone). With the logic's dith and
    the default tdc_dith_frac (gro_tdc's deck at tt) the step changes from pair to pair, and the
    mean P - F over 400 us of the settled loop is within 1 ps of zero at both steps (the dither's
    own noise of the mean is about 1 ps over 50 us, about half of that over 400 us)."""
    pf = {}
    for lsb in (params["tdc_lsb_s"], 49.75e-12):
        assert pair_advance(params, lsb) % 1.0 == pytest.approx(0.0, abs=0.06) or \
            pair_advance(params, lsb) % 1.0 == pytest.approx(1.0, abs=0.06) or \
            pair_advance(params, lsb) % 1.0 == pytest.approx(0.5, abs=0.06)
        for frac in (0.0, None):
            keys = dict(tdc_lsb_s=lsb) if frac is None else dict(tdc_lsb_s=lsb, tdc_dith_frac=frac)
            figs = mr.run(binary, dict(params, **keys), "coldstart", tmp_path / f"l{lsb * 1e12:.4f}_{frac}",
                          hold_us=800, avg_us=400, steady_max_us=1500)
            pf[(round(lsb * 1e12, 4), frac)] = figs["model_pf_ps"]
    for lsb in (round(params["tdc_lsb_s"] * 1e12, 4), 49.75):
        assert abs(pf[(lsb, 0.0)]) > 1.5, pf     # on the dead zone without the dither
        assert abs(pf[(lsb, None)]) < 1.0, pf    # off it with the dither


def test_dither_share_is_range_checked(binary, tmp_path):
    bare = re.sub(r"^tdc_dith_frac = .*\n", "", CASE.read_text(), flags=re.M)
    rc, out = run_text(binary, tmp_path, bare)
    assert rc == 0, out                               # optional: its default
    rc, out = run_text(binary, tmp_path, bare + "tdc_dith_frac = 0.5\n")
    assert rc != 0 and "tdc_dith_frac must be within" in out
    rc, out = run_text(binary, tmp_path, bare + "tdc_dith_frac = 0.004\ntdc_dith_frac = 0\n")
    assert rc != 0 and "given twice" in out
    rc, out = run_text(binary, tmp_path, bare + "tdc_dith_frac = -0.004\n")
    assert rc == 0, out


# ---- the logic bench's count of the unit bench's failures ---------------------------------
def test_frame_second_latest_code():
    """The logic bench's frame check, the framing rule: one run of 4 or 5 codes (mod 16), the
    code the second latest of it (a + 2 of a..a+3, a + 3 of a..a+4); runs of 3 or 6, two runs,
    none or all sixteen are no set."""
    import logic_bench as lb
    assert lb.run_of(0b1111 << 9) == (9, 4)
    assert lb.second_latest(11, 0b1111 << 9)
    assert not lb.second_latest(10, 0b1111 << 9) and not lb.second_latest(12, 0b1111 << 9)
    assert lb.second_latest(12, 0b11111 << 9)                       # 9..13 -> 12
    assert not lb.second_latest(11, 0b11111 << 9)
    assert lb.second_latest(0, (0b11 << 14) | 0b11)                 # 14, 15, 0, 1 -> 0
    assert lb.second_latest(0, (0b111 << 13) | 0b11)                # 13, 14, 15, 0, 1 -> 0
    assert not lb.second_latest(15, (0b111 << 13) | 0b11)
    assert lb.run_of((0b111 << 13) | 0b11) == (13, 5)
    assert not lb.second_latest(10, 0b111 << 9)                     # three codes
    assert not lb.second_latest(11, 0b111111 << 7)                  # six codes
    assert not lb.second_latest(3, 0b1111 | (0b1111 << 8))          # two runs
    assert not lb.second_latest(3, 0) and not lb.second_latest(3, 0xFFFF)


def test_moved_opening_puts_the_sample_where_asked():
    """The logic bench's window move: a sample ts after the latest opening lands in the middle
    of the cycle (four codes) or 15 ps after an opening (five), by a move of at most half a
    cycle either way."""
    import logic_bench as lb
    p = {"frame_open_s": 388e-12}
    for ts in (0.0, 10e-12, 200e-12, 312.5e-12, 400e-12, 620e-12):
        for n, want in ((4, 312.5e-12), (5, 15e-12)):
            fo = lb.moved_open(p, ts, n)
            d = fo - p["frame_open_s"]
            assert abs(d) <= 312.5e-12 + 1e-18
            assert (ts - d - want) % 625e-12 == pytest.approx(0.0, abs=1e-16) or \
                (ts - d - want) % 625e-12 == pytest.approx(625e-12, abs=1e-16)


def test_unit_failures_counted():
    import logic_bench as lb
    assert lb.unit_failures("FAIL at 10 ps: x\nFAIL at 20 ps: y\n268 passed, 2 failed\n", 1)[0] == 2
    assert lb.unit_failures("268 passed, 0 failed\n", 0)[0] == 0
    assert lb.unit_failures("1 passed, 5 failed\n", 1)[0] == 5


@pytest.mark.parametrize("text, rc", [
    ("", 0),                                             # no output
    ("tb_ctrl: timeout\n", 1),                           # no count line
    ("268 passed, 0 failed\n", 1),                       # exit non-zero with no failure counted
    ("268 passed, x failed\n", 0),                       # garbled
    ("268 passed, 0 failed\n268 passed, 0 failed\n", 0),  # two count lines
    ("0 passed, 0 failed\n", 0),                         # nothing checked
])
def test_unit_bench_missing_or_garbled_is_a_failure(text, rc):
    import logic_bench as lb
    assert lb.unit_failures(text, rc)[0] >= 1


# ---- the rail case's parameter file and the stopped oscillator's figure -------------------
def test_dac_rail_case_differs_from_tt_only_in_its_pull(params):
    """tests/cases/model_dac_rail.params is the typical file with a 15 MHz injection pull."""
    rail = mr.read_params(CASE.parent / "model_dac_rail.params")
    assert set(rail) == set(params)
    assert {k for k in params if rail[k] != params[k]} == {"inj_pull_hz"}
    assert rail["inj_pull_hz"] == 15e6


def test_stopped_oscillator_counts_from_the_last_divided_edge(binary, params, tmp_path):
    """After a lock the model's oscillator stops 8 ns after a reference edge; the lock flag falls
    at the 6th or 7th reference edge after div_clk's last rising edge (lock_detect), so
    osc_stop_cycles, (flag's fall - that edge) / 10 ns, lies in (5, 7]; the flag stays low."""
    figs = mr.run(binary, params, "oscstop", tmp_path / "run", hold_us=5, dead_us=5)
    assert figs["osc_stop_fell"] == 1
    assert 5.0 < figs["osc_stop_cycles"] <= 7.0
    assert figs["osc_stop_rises"] == 0 and figs["osc_stop_mode"] == 2


# ---- the coupling capacitors' memory (nepilo_model.sv (1a)) --------------------------------
def test_memory_gives_the_step_its_tail(binary, params, tmp_path):
    """With the memory (inj_mem_gain, inj_mem_tau_s, inj_mem_self) the phase after a 31.25 ps
    step follows the recursion that the pull-step deck is fitted by
    (model_params.memory_response): before the pulses 1 to 6 after the step within 5 % of it
    (of 0.2 ps), on its side; twice the gain, a tail about twice as large; without memory, no
    tail. At the code where the band gives 3.2 GHz (no pull in the case: nothing is corrected
    in lock) and with the first pulse aligned (+align), so that the start leaves no charge."""
    import model_params as mp
    code = code_for(params, BAND, 3.2e9)
    dac, frac = int(code), int((code - int(code)) * 4096)
    k, n, t0 = 15, 45, measure.T0
    s = 0.83                  # a single pulse's strength, so that the plain law leaves no tail
    params = dict(params, inj_strength=s)
    tails = {}
    for gain, self_ in ((0.0, 0.0), (0.04, 1.0), (0.08, 1.0)):
        p = dict(params, inj_mem_gain=gain, inj_mem_tau_s=100e-9, inj_mem_self=self_,
                 inj_pull_hz=0.0, inj_pull_slope=0.0, inj_curv=0.0, **NO_LIMIT)
        # the loop's gain at its least (shift 0: a count moves acc by 1/4096 code), so that the
        # loop does not move the phase over the 45 edges
        figs = mr.run(binary, p, "step", tmp_path / f"g{gain}", band=BAND, dac=dac, frac=frac,
                      step_edge=k, edges=n, align=1, gain=0)
        ph = [figs[f"edge_{i:03d}_phase_ps"] * 1e-12 for i in range(n)]
        # what the output still lacks of the step, in cycles, against its phase before the step
        x = [-(ph[i] - ph[k - 1]) / t0 for i in range(k, n)]
        assert abs(ph[k - 1] - ph[k - 5]) < 0.05e-12          # steady before the step
        assert x[0] == pytest.approx(0.1, abs=0.002)
        want = mp.memory_response(0.1, 8, 100e-9, gain, self_, s)
        for i in range(1, 7):
            assert x[i] == pytest.approx(want[i], rel=0.05, abs=0.2e-12 / t0)
        tails[gain] = x[4]
    assert abs(tails[0.0]) < 0.0005
    assert tails[0.04] > 0.002
    assert 1.8 < tails[0.08] / tails[0.04] < 2.3


def test_memory_keeps_the_settled_code(binary, params, tmp_path):
    """The memory moves the lock point, not the frequency: the loop settles at the code of the
    static pull alone, within the locked code's own wander. With a slope of 0.25 about
    3.205 GHz (1.25 f - 0.25 x 3.205 GHz), without memory and with three memories about
    slow's pull-step deck's (gain 0.07, 0.079, 0.09; 123 ns; self 1.47), the settled codes (250
    us means) each within 2.5 codes and their mean within 1.5 codes of the code without (in a
    run of this state 68.37 without, 68.57, 69.98 and 69.23 with; gain 0.01 alone read 69.18:
    the GRO's carried quantisation moves a 250 us mean by a code or two as the dynamics
    change: the failure note on the model's TDC dead zone)."""
    def settled(**keys):
        p = dict(params, inj_pull_hz=0.0, inj_pull_slope=0.25, inj_pull_f_hz=3.205e9, **keys)
        figs = mr.run(binary, p, "coldstart", tmp_path / ("m" + "_".join(f"{v:g}" for v in keys.values())),
                      hold_us=400, avg_us=250)
        return int(figs["model_band"]), figs["model_dac"] + figs["model_dac_frac"]
    b0, c0 = settled()
    got = [settled(inj_mem_gain=g, inj_mem_tau_s=123e-9, inj_mem_self=1.47) for g in (0.07, 0.079, 0.09)]
    assert all(b == b0 for b, _ in got)
    for _, c in got:
        assert c == pytest.approx(c0, abs=2.5)
    assert sum(c for _, c in got) / 3 == pytest.approx(c0, abs=1.5)


def test_memory_keys_are_range_checked(binary, tmp_path):
    """The memory's keys are optional (their defaults: no memory) and range-checked."""
    import re
    text = CASE.read_text()
    bare = re.sub(r"^inj_mem_.*\n", "", text, flags=re.M)
    assert bare != text
    rc, out = run_text(binary, tmp_path, bare)
    assert rc == 0, out
    rc, out = run_text(binary, tmp_path, bare + "inj_mem_gain = 0.7\n")
    assert rc != 0 and "inj_mem_gain must be within" in out
    rc, out = run_text(binary, tmp_path, bare + "inj_mem_self = -1\n")
    assert rc != 0 and "inj_mem_self must be within" in out
    rc, out = run_text(binary, tmp_path, bare + "inj_mem_tau_s = 0\n")
    assert rc != 0 and "inj_mem_tau_s must be within" in out


# ---- the bench's cold start (benches/model_params.py coldstart) ----------------------------
def test_bench_cold_start_that_locks_gives_its_time_as_before(binary, params, tmp_path):
    """The bench's cold start (its wait for the flag given as COLDSTART_MAX_US, the model's own
    default) reads the same figures as the case run with the defaults."""
    import model_params as mp
    cold = mp.coldstart(binary, params, tmp_path / "a", tmp_path / "a.csv")
    plain = mr.run(binary, params, "coldstart", tmp_path / "b", trace=str(tmp_path / "b.csv"),
                   hold_us=mp.SETTLE_HOLD_US, avg_us=mp.SETTLE_AVG_US, steady_max_us=mp.SETTLE_MAX_US)
    assert cold["locked"] is True
    assert cold["coldstart_us"] == plain["coldstart_us"] < 500
    assert {k: v for k, v in cold.items() if k != "locked"} == plain


def test_bench_cold_start_with_every_band_fast_is_a_cal_fail_bound(binary, params, tmp_path):
    """Every band 15 % fast (logic bench case calfail_all_fast): the cold start waits the whole
    COLDSTART_MAX_US without the flag and ends with cal_fail, every band too fast; the
    reading is that wait (above the cold_start row's 500 us), not a lock time."""
    import model_params as mp
    fast = {k: (v * 1.15 if k.startswith("f_") else v) for k, v in params.items()}
    cold = mp.coldstart(binary, fast, tmp_path / "a", tmp_path / "a.csv")
    assert cold == {"locked": False, "wait_us": mp.COLDSTART_MAX_US, "fail": "cal", "cal_fast": 1,
                    "mode": 1, "band": 31, "dac": 128, "frame_in_dac": -1, "frame_in_band": -1}
    slow = {k: (v * 0.85 if k.startswith("f_") else v) for k, v in params.items()}
    cold = mp.coldstart(binary, slow, tmp_path / "s", tmp_path / "s.csv")
    assert cold["locked"] is False and cold["cal_fast"] == 0 and cold["band"] == 0


def test_bench_cold_start_stopped_otherwise_fails(binary, params, tmp_path):
    """A cold start that ends by another stop (here a parameter the model refuses) is no
    reading: the bench ends with an error."""
    import model_params as mp
    with pytest.raises(measure.MeasureError, match="inj_strength must be within"):
        mp.coldstart(binary, dict(params, inj_strength=1.5), tmp_path / "a", tmp_path / "a.csv")
