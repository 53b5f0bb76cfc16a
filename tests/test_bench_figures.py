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
    assert fmin == pytest.approx(3.5e9 - 0.04e9 - 31 * 0.02e9)
    assert fmax == pytest.approx(3.5e9)
    assert least == pytest.approx(100.0)        # 0.02 GHz shared over a 0.02 GHz step
    assert len(pct) == 31


def test_overlap_halves_with_a_narrower_span():
    _, _, least, _ = nb.tuning_figures(bands(span=0.03e9))
    assert least == pytest.approx(50.0)         # 0.01 shared over 0.02: a factor of 2 shows


def test_a_gap_is_negative_overlap():
    _, _, least, _ = nb.tuning_figures(bands(span=0.015e9))
    assert least == pytest.approx(-25.0)


@pytest.mark.parametrize("worst", [3, 27])
def test_least_overlap_is_the_worst_pair_wherever_it_is(worst):
    f = bands()
    f[worst + 1:] -= 0.01e9                      # pair (worst, worst+1) a wider step
    _, _, least, pct = nb.tuning_figures(f)
    assert int(np.argmin(pct)) == worst
    assert least == pytest.approx(100.0 * 0.01 / 0.03)


def test_decreasing_tuning_is_handled_like_increasing():
    f = bands()[:, ::-1]                          # vtune up gives frequency down
    _, _, least, _ = nb.tuning_figures(f)
    assert least == pytest.approx(100.0)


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


def trim_run(e, clk_ph):
    return {"trim_e_ps": e, "trim_clk_ph_ps": clk_ph}


def test_lock_states_156_ps_apart_differ_and_wrap_at_625():
    assert nb.same_lock_state(trim_run(0, 352.8), trim_run(0, 360.0))
    assert not nb.same_lock_state(trim_run(0, 352.8), trim_run(0, 199.7))    # the other lock point
    assert nb.same_lock_state(trim_run(0, 620.0), trim_run(0, 10.0))         # one clk1.6 period wraps


def test_next_trim_code_steps_within_the_last_runs_state():
    # 147 and 139 in one state (zero at 151 on their line), 155 in another
    runs = {147: trim_run(-2.0, 352.8), 139: trim_run(-6.0, 350.0), 155: trim_run(-11.0, 199.7)}
    assert nb.next_trim_code(runs, 147) == 151
    assert nb.next_trim_code(runs, 155) == 163      # alone in its state: 8 codes up, P - F < 0
    runs[155]["trim_e_ps"] = 3.0
    assert nb.next_trim_code(runs, 155) == 147      # positive: 8 codes down
