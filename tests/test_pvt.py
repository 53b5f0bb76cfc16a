"""Tests of the sweep's reading of the detector: the zero of P - F against the DAC code, its
slope, monotonicity, and the verdict of a point."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import pvt  # noqa: E402


def test_zero_and_slope_of_a_line():
    codes = [100, 120, 140, 160, 180]
    es = [0.5 * (c - 150) for c in codes]          # zero at 150, 0.5 ps a code
    d = pvt.detector(codes, es, [True] * 5)
    assert d["zero"] == pytest.approx(150.0, rel=1e-6, abs=1e-15)
    assert d["slope"] == pytest.approx(0.5, rel=1e-6, abs=1e-15)
    assert d["monotonic"] is True and d["zeros"] == 1


def test_falling_line_gives_a_negative_slope():
    codes = [100, 120, 140, 160]
    es = [-0.25 * (c - 110) for c in codes]        # zero at 110, sign swapped
    d = pvt.detector(codes, es, [True] * 4)
    assert d["zero"] == pytest.approx(110.0, rel=1e-6, abs=1e-15)
    assert d["slope"] == pytest.approx(-0.25, rel=1e-6, abs=1e-15)


def test_no_zero_when_negative_everywhere():
    d = pvt.detector([0, 50, 100], [-14.0, -8.5, -8.9], [True] * 3)
    assert d["zero"] is None and d["zeros"] == 0
    assert d["monotonic"] is False                 # -8.5 then -8.9: a step back


def test_two_zeros_are_counted():
    d = pvt.detector([0, 10, 20, 30], [-1.0, 1.0, -1.0, 1.0], [True] * 4)
    assert d["zeros"] == 3 and d["monotonic"] is False


def test_codes_that_slip_are_left_out():
    # the slipping code's value would make a second zero; left out, one zero remains
    d = pvt.detector([100, 120, 140, 160], [-4.0, 9.0, -2.0, 6.0], [True, False, True, True])
    assert d["zeros"] == 1 and d["zero"] == pytest.approx(145.0, rel=1e-6, abs=1e-15)


def test_too_few_held_codes_give_nothing():
    d = pvt.detector([100, 120], [-1.0, 1.0], [True, False])
    assert d["zero"] is None and d["monotonic"] is None


def point(es, held=None, start="ok (operating point)", fails=()):
    codes = [100, 120, 140, 160, 180]
    held = held or [True] * 5
    trims = [{"fail": "x"} if k in fails else {"trim_e_ps": e, "held": h}
             for k, (e, h) in enumerate(zip(es, held))]
    r = {"point": ("tt", 1.2, 27), "band": 14, "fband": [3.1e9, 3.2e9, 3.3e9], "c0": 140,
         "codes": codes, "trims": trims, "start": start}
    r["det"] = pvt.detector(codes, [t.get("trim_e_ps") for t in trims],
                            [("fail" not in t) and t["held"] for t in trims])
    return r


def test_verdict_met():
    assert pvt.verdict(point([-4, -2, 0.5, 3, 5])) == "met"


def test_verdict_fails_without_a_zero_or_with_a_failed_start():
    assert pvt.verdict(point([-4, -3, -2, -1, -0.5])).startswith("FAIL")
    assert pvt.verdict(point([-4, -2, 0.5, 3, 5], start="failed: no op")).startswith("FAIL")


def test_verdict_fails_when_a_trim_run_failed():
    assert "trim run failed" in pvt.verdict(point([-4, -2, 0.5, 3, 5], fails=(4,)))


def test_verdict_fails_when_the_band_choice_failed():
    assert pvt.verdict({"point": ("ss", 1.14, 105), "fail": "no band"}).startswith("FAIL")


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        pvt.detector([100, 120, 140], [-1.0, 1.0], [True] * 3)
    with pytest.raises(ValueError):
        pvt.detector([140, 120, 100], [-1.0, 0.0, 1.0], [True] * 3)


def run(e):
    return {"trim_e_ps": e}


def test_next_code_steps_towards_the_zero_then_brackets_it():
    assert pvt.next_code({150: run(-5.0)}) == 180
    assert pvt.next_code({150: run(5.0)}) == 120
    assert pvt.next_code({150: run(-5.0), 180: run(3.0)}) == 169      # secant: 168.75
    assert pvt.next_code({150: run(-5.0), 180: run(-2.0)}) == 210     # same sign: further on


def test_next_code_at_the_end_of_the_range():
    assert pvt.next_code({240: run(-5.0)}) == 255
    assert pvt.next_code({255: run(-5.0)}) == 225
    assert pvt.next_code({240: run(-5.0), 255: run(-2.0)}) == 225
    assert pvt.next_code({150: {"fail": "x"}}) is None


def test_held_is_two_percent_of_an_output_period_in_ps():
    assert pvt.held(1.0) and pvt.held(-6.0)
    assert not pvt.held(7.0) and not pvt.held(-312.0)


def test_hints_go_before_the_control_block():
    deck = "title\nv1 a 0 1\n.control\ntran 1p 1n\n.endc\n.end\n"
    out = pvt.with_hints(deck)
    assert out.index(".nodeset") < out.index(".control") and out.count(".control") == 1


def test_an_operating_point_failure_is_told_from_other_failures():
    op_log = ("meas tran ta when vd=0 rise=1 td=5.6e-08 failed!\n"
              "Error: The operating point could not be simulated successfully.\n")
    with pytest.raises(pvt.RunFailed) as e:
        pvt.check(op_log, 0)
    assert pvt.op_failed(e.value) and "operating point" in str(e.value)
    with pytest.raises(pvt.RunFailed) as e:
        pvt.check("meas tran ta when vd=0 rise=1 td=5.6e-08 failed!\n", 0)
    assert not pvt.op_failed(e.value)
    assert pvt.check("all fine\n", 0) == "all fine\n"


def test_extra_code_extrapolates_towards_the_zero_within_a_step():
    tried = {123: run(-34.6), 153: run(-20.2), 183: run(-2.7)}
    assert pvt.extra_code(tried) == 188                     # 183 + 2.7 / (17.5 / 30)
    tried = {100: run(-40.0), 130: run(-39.0), 160: run(-38.0)}
    assert pvt.extra_code(tried) == 190                     # flat: at most 30 codes on
    assert pvt.extra_code({100: run(-1.0), 130: run(1.0), 160: run(3.0)}) is None   # bracketed
    assert pvt.extra_code({200: run(-5.0), 230: run(-3.0), 255: run(-1.0)}) is None  # 255 tried


def test_extra_code_leaves_out_runs_that_slipped():
    slipped = {"trim_e_ps": 10.0, "held": False}
    tried = {144: {"trim_e_ps": 12.8, "held": True}, 174: {"trim_e_ps": 34.8, "held": True},
             204: slipped}
    assert pvt.extra_code(tried) == 127                     # 144 - 12.8 / (22 / 30)
    assert pvt.extra_code({108: run(7.0), 138: dict(slipped), 168: dict(slipped)}) is None
