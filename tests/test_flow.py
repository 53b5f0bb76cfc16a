"""flow/flow.py's readers of the stock flow's reports: known answers, the worst of two corners
taken in either order, and missing or garbled reports that must fail."""
import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import flow  # noqa: E402


def path(slack, verdict=None):
    """One OpenSTA report_checks path, cut short, ending in its slack line."""
    verdict = verdict or ("VIOLATED" if slack < 0 else "MET")
    return ("Startpoint: rd2_p[3]$_DFF_NN0_ (rising edge-triggered flip-flop clocked by clk')\n"
            "Endpoint: u_lock.lock_ok$_DFFE_PN0P_\n"
            "Path Group: clk\nPath Type: max\n\n"
            "  Delay    Time   Description\n"
            "---------------------------------------------------------\n"
            "   5.00    5.00   clock clk' (rise edge)\n"
            "          10.27   data required time\n"
            "---------------------------------------------------------\n"
            f"{slack:17.4f}   slack ({verdict})\n\n")


def report(sections):
    """A 6_corners.rpt from {(corner, check): [slacks]} in the given order."""
    text = "# nepilo_ctrl, routed: worst paths at each corner (flow/corners.tcl)\n"
    for (corner, check), slacks in sections:
        text += f"==== corner {corner} {check}\n" + "".join(path(s) for s in slacks)
    return text + "==== end\n"


FOUR = [(("slow", "setup"), [0.5, 1.25]), (("slow", "hold"), [0.12]),
        (("fast", "setup"), [3.0]), (("fast", "hold"), [0.08, 0.3])]


def test_known_answer():
    slacks = flow.corner_slacks(report(FOUR))
    assert slacks == {("slow", "setup"): 0.5, ("slow", "hold"): 0.12,
                      ("fast", "setup"): 3.0, ("fast", "hold"): 0.08}
    assert flow.worst(slacks) == (0.5, 0.08)


@pytest.mark.parametrize("order", [FOUR, FOUR[::-1], FOUR[2:] + FOUR[:2]])
@pytest.mark.parametrize("slow_setup,fast_setup,slow_hold,fast_hold", [
    (-0.7, 0.2, 0.05, 0.3),      # slow worse in setup, slow worse in hold
    (0.2, -0.7, 0.3, 0.05),      # fast worse in both
    (1.5, 0.9, -0.02, 0.4),      # fast worse in setup, slow worse in hold
])
def test_worst_of_two_corners_in_any_order(order, slow_setup, fast_setup, slow_hold, fast_hold):
    values = {("slow", "setup"): slow_setup, ("fast", "setup"): fast_setup,
              ("slow", "hold"): slow_hold, ("fast", "hold"): fast_hold}
    sections = [(key, [values[key], values[key] + 1.0]) for key, _ in order]
    assert flow.worst(flow.corner_slacks(report(sections))) == (
        min(slow_setup, fast_setup), min(slow_hold, fast_hold))


@pytest.mark.parametrize("text", [
    "",                                                              # no report at all
    report(FOUR).replace("==== end\n", ""),                          # cut short
    report(FOUR[:3]),                                                # a corner's hold missing
    report([(("slow", "setup"), [0.5])] + FOUR),                     # a section twice
    report([(k, []) if k == ("fast", "setup") else (k, v) for k, v in FOUR]),   # no path
    report(FOUR).replace("1.2500   slack (MET)", "1.2x00   slack (MET)"),       # garbled
    report(FOUR).replace("0.5000   slack (MET)", "0.5000   slack (VIOLATED)"),  # disagree
    report(FOUR).replace("0.1200   slack (MET)", "slack (MET)"),                # no number
])
def test_missing_or_garbled_corner_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst(flow.corner_slacks(text))


SDC = ("create_clock -name clk -period 10.0000 [get_ports {clk}]\n"
       "set_clock_groups -name group1 -asynchronous \\\n -group [get_clocks {clk}]\n"
       "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")


def test_constraints():
    flow.check_constraints(SDC)
    flow.check_constraints(SDC.replace("-early 0.9500", "-cell_delay -early 0.95"))
    for bad in (SDC.replace("set_timing_derate -early 0.9500\n", ""),
                SDC.replace("-late 1.0500", "-late 1.0200"),
                SDC.replace("-asynchronous", "-logically_exclusive"),
                ""):
        with pytest.raises(flow.FlowError):
            flow.check_constraints(bad)


ROUTE = ("[INFO DRT-0195] Start 0th optimization iteration.\n"
         "[INFO DRT-0199]   Number of violations = 1817.\n"
         "[INFO DRT-0195] Start 1st optimization iteration.\n"
         "[INFO DRT-0199]   Number of violations = 602.\n"
         "[INFO DRT-0195] Start 4th optimization iteration.\n"
         "[INFO DRT-0199]   Number of violations = 0.\n"
         "[INFO DRT-0198] Complete detail routing.\n")


def test_route_violations():
    assert flow.route_violations(ROUTE) == 0
    assert flow.route_violations(ROUTE.replace("= 0.", "= 3.")) == 3
    for bad in ("", ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
                ROUTE.replace("Number of violations", "Number of vias")):
        with pytest.raises(flow.FlowError):
            flow.route_violations(bad)


POWER = """
==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.00e-04   2.00e-05   1.00e-08   1.20e-04  40.0%
Combinational          1.00e-04   8.00e-05   1.00e-08   1.80e-04  60.0%
----------------------------------------------------------------
Total                  2.00e-04   1.00e-04   2.00e-08   3.00e-04 100.0%
                          66.7%      33.3%       0.0%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  3.00e-04   1.50e-04   1.00e-09   4.50e-04 100.0%
                          66.7%      33.3%       0.0%
"""


def test_power_known_answer():
    power = flow.corner_power(POWER)
    assert power == pytest.approx({"slow": 0.3, "fast": 0.45})
    swapped = POWER.replace("Corner: slow", "Corner: X").replace("Corner: fast", "Corner: slow") \
                   .replace("Corner: X", "Corner: fast")
    assert flow.corner_power(swapped) == pytest.approx({"fast": 0.3, "slow": 0.45})


@pytest.mark.parametrize("text", [
    "",
    POWER.replace("finish report_power", "finish report_area"),
    POWER.split("Corner: fast")[0],                                   # one corner only
    POWER.replace("4.50e-04 100.0%", "4.5o-04 100.0%"),               # garbled total
])
def test_power_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_power(text)


def test_area_and_cells():
    assert flow.design_area("Design area 80251 um^2 33% utilization.\n") == 80251
    assert flow.design_area("Design area 1 um^2 1% utilization.\n"
                            "Design area 80251.5 um^2 33% utilization.\n") == 80251.5
    with pytest.raises(flow.FlowError):
        flow.design_area("Design area unknown\n")
    assert flow.instance_count({"finish__design__instance__count__stdcell": 6120}) == 6120
    for bad in ({}, {"finish__design__instance__count__stdcell": 0},
                {"finish__design__instance__count__stdcell": "6120"}):
        with pytest.raises(flow.FlowError):
            flow.instance_count(bad)


METRICS = {"finish__design__instance__count__stdcell": 6120,
           "finish__timing__setup__ws": 0.50004, "finish__timing__hold__ws": 0.0801}


def test_cross_check():
    flow.cross_check(0.5, 0.08, METRICS)
    for setup, hold, metrics in ((0.6, 0.08, METRICS), (0.5, 0.02, METRICS),
                                 (0.5, 0.08, {"finish__timing__setup__ws": 0.5})):
        with pytest.raises(flow.FlowError):
            flow.cross_check(setup, hold, metrics)


def test_figures_of_a_run_folder(tmp_path):
    """A whole run folder with every report: the figures in their order; one report taken
    away at a time, the run fails."""
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    files = {reports / "6_corners.sdc": SDC, reports / "6_corners.rpt": report(FOUR),
             logs / "5_2_route.log": ROUTE,
             logs / "6_report.log": "Design area 80251 um^2 33% utilization.\n",
             logs / "6_report.json": json.dumps(METRICS),
             reports / "6_finish.rpt": POWER}
    for p, text in files.items():
        p.write_text(text)
    out = {name: value for name, value, _ in flow.figures(reports, logs)}
    assert out["setup_slack_ns"] == 0.5 and out["hold_slack_ns"] == 0.08
    assert out["setup_slack_fast_ns"] == 3.0 and out["hold_slack_slow_ns"] == 0.12
    assert out["route_violations"] == 0 and out["cell_count"] == 6120
    assert out["area_um2"] == 80251 and out["power_mw"] == pytest.approx(0.45)
    for p in files:
        text = p.read_text()
        p.unlink()
        with pytest.raises(flow.FlowError):
            flow.figures(reports, logs)
        p.write_text(text)
    (logs / "6_report.json").write_text("{not json")
    with pytest.raises(flow.FlowError):
        flow.figures(reports, logs)
    (logs / "6_report.json").write_text(json.dumps(dict(METRICS, finish__timing__setup__ws=-1.0)))
    with pytest.raises(flow.FlowError):
        flow.figures(reports, logs)
