"""Tests of the sweep over process, supply and temperature (benches/pvt.py): its points, each
point's header, and its reading of a loop bench's output (figures, the step at which a bench
stopped, why a loop did not lock)."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import pvt  # noqa: E402

LOCKED = """dac_r2r8_vmax_v = 1.19
inj_pulse_edge_width_ps = 44.5
band_overlap_pct = 65.2
preset_band = 13
preset_dac = 155
param_dac_lsb_v = 0.0046875
model_band = 13
model_dac = 150
loop_frame_code = 14
locked = 1
loop_phase_pp_ps = 2.34
loop_cycles_min = 32
loop_cycles_max = 32
tank_peak_mv = 812
dj_rise_pp_ps = 0.86
dj_fall_pp_ps = 1.29
spur_dbc = -50.05
power_mw = 10.2
worst_vmargin_v = 0.267
# device_voltage: xnep.xosc.x4 |Vgd| 1.3830 V at 92.3121 ns: margin +0.2670 V
# device_voltage: xnep.xosc.x19 |Vgs| 1.3731 V at 272.3128 ns: margin +0.2769 V
settle_err_pct = 24.9
phase_err_pct = 0.67
cpu_minutes = 27.8
"""


def test_the_points_are_the_sweeps_fourteen():
    assert len(pvt.POINTS) == 14 and len(set(pvt.POINTS)) == 14
    for proc in ("ss", "sf"):
        assert {t for p, v, t in pvt.POINTS if p == proc and v == 1.14} == {-40, 105}
    for proc in ("ff", "fs"):
        assert {t for p, v, t in pvt.POINTS if p == proc and v == 1.26} == {-40, 105}
    assert {(v, t) for p, v, t in pvt.POINTS if p == "tt"} == {(1.14, -40), (1.14, 105), (1.26, -40), (1.26, 105)}
    assert ("sf", 1.2, 27) in pvt.POINTS and ("fs", 1.2, 27) in pvt.POINTS
    assert pvt.name(("ss", 1.14, -40)) == "ss_1.14V_m40C"


def test_headers_move_passives_with_the_process_and_take_tt_diodes_at_sf_and_fs():
    h = pvt.header(("ss", 1.14, -40))
    assert "mos_ss" in h and "res_wcs" in h and "cap_wcs" in h and "hbt_wcs" in h and "dio_ss" in h
    assert ".temp -40" in h and ".param vdd=1.14" in h
    h = pvt.header(("ff", 1.26, 105))
    assert "res_bcs" in h and "dio_ff" in h and ".temp 105" in h and ".param vdd=1.26" in h
    h = pvt.header(("sf", 1.2, 27))
    assert "mos_sf" in h and "dio_tt" in h and "res_typ" in h
    try:
        pvt.header(("nokit", 1.2, 27))
    except ValueError:
        pass
    else:
        raise AssertionError("an unknown process corner must fail")


def test_a_locked_point_reads_every_step_and_its_worst_device():
    r = pvt.judge(LOCKED, 0)
    assert r["locked"] is True and r["stopped"] is None
    assert r["figs"]["dj_fall_pp_ps"] == 1.29 and r["figs"]["tank_peak_mv"] == 812
    assert r["device"] == ("xnep.xosc.x4", "gd", 0.267)


def test_a_bench_that_stops_names_its_step_and_its_reason():
    text = "\n".join(LOCKED.splitlines()[:5]) + "\nnepilo_bench: vtune_for: the curve crosses 3.2e+09 Hz 0 times\ncpu_minutes = 3.1\n"
    r = pvt.judge(text, 1)
    assert r["stopped"] == "the model's parameters"
    assert "crosses 3.2e+09 Hz 0 times" in r["why"] and r["locked"] is None


def test_a_loop_that_did_not_lock_is_told_by_its_cycles_or_its_phase():
    slips = LOCKED.replace("locked = 1", "locked = 0").replace("loop_cycles_max = 32", "loop_cycles_max = 33")
    r = pvt.judge(slips, 0)
    assert r["locked"] is False and r["stopped"] is None and "slips" in r["unlock"]
    cut = "\n".join(ln for ln in slips.splitlines() if not ln.startswith(("dj_", "spur", "power", "worst", "settle", "phase_err")))
    r = pvt.judge(cut.replace("loop_cycles_max = 33", "loop_cycles_max = 32").replace("loop_phase_pp_ps = 2.34", "loop_phase_pp_ps = 9.5"), 0)
    assert r["locked"] is False and "9.50 ps" in r["unlock"]
    # the loop's figures after lock are missing because it did not lock: that is no stop
    assert r["stopped"] == "the loop's figures"


def test_an_empty_or_killed_log_is_a_stop_not_a_result():
    r = pvt.judge("", 0)
    assert r["stopped"] and r["locked"] is None
    r = pvt.judge(LOCKED.replace("cpu_minutes = 27.8\n", ""), 0)
    assert r["stopped"] == "after its last step" and "cpu_minutes" in r["why"]
    r = pvt.judge(LOCKED, -9)
    assert r["stopped"] and "exit -9" in r["why"]


def test_a_reason_is_shortened_and_rooted():
    long = "ngspice failed in /work/x/build/pvt/tt_1.14V_m40C/run/a.sp: " + "meas failed! " * 40 + "(exit 0)"
    got = pvt.short(long)
    assert got.startswith("ngspice failed in build/pvt/tt_1.14V_m40C/run/a.sp") and len(got) <= 240
    assert got.endswith("...") and "(exit 0)" not in got


def test_the_page_counts_locked_unlocked_stopped_and_not_run_points():
    locked = pvt.judge(LOCKED, 0)
    unlocked = pvt.judge(LOCKED.replace("locked = 1", "locked = 0").replace("loop_cycles_max = 32", "loop_cycles_max = 31"), 0)
    stopped = pvt.judge("\n".join(LOCKED.splitlines()[:5]) + "\nnepilo_bench: no band\ncpu_minutes = 1\n", 1)
    not_run = {"figs": {}, "stopped": "before it began", "locked": None, "device": None, "why": "no log"}
    pts = [("tt", 1.14, -40), ("ss", 1.14, -40), ("ff", 1.26, 105), ("fs", 1.2, 27)]
    run = [{"points": ["a", "b", "c", "d"], "wall_s": 600, "cmd": "python3 benches/pvt.py --jobs 7", "commit": "abc1234", "date": "2026-12-22 06:00 UTC"}]
    text = pvt.page([(p, "this sweep", r) for p, r in zip(pts, (locked, unlocked, stopped, not_run))], run)
    assert "**1 of 4 points locked.**" in text
    assert "did not lock: ss 1.14 V -40 C." in text
    assert "stopped before the loop was judged: ff 1.26 V 105 C." in text
    assert "Not run: fs 1.20 V 27 C." in text
    assert "abc1234" in text and "| 0.267 (xnep.xosc.x4, Vgd) |" in text


def test_a_model_check_that_stops_the_bench_is_named_by_its_own_words():
    text = "\n".join(LOCKED.splitlines()[:5]) + ("\nnepilo_bench: the model's case coldstart exited with 1: nepilo_model: case "
            "coldstart, parameters x.params; [79722000000] %Fatal: nepilo_checks.sv:192: Assertion failed in "
            "model_top.u_chk.a_win_closed: nepilo_model: assertion failed: a window open at the TDC read at 79722000000 fs; "
            "%Error: x\ncpu_minutes = 3\n")
    r = pvt.judge(text, 1)
    assert r["stopped"] == "the model's parameters"
    assert "the model's check failed: a window open at the TDC read" in r["why"] and "%Error" not in r["why"]
