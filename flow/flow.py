"""The logic through the kit's stock OpenROAD flow (signoff bench "flow", no corners).

What it does: runs ORFS as installed ($FLOW_HOME, /opt/orfs/flow; nothing of it copied) on the
design's settings flow/config.mk, `make finish`, for platform ihp-sg13g2: synthesis of every
rtl/*.sv, top nepilo_ctrl, with Yosys's built-in read_slang (the installed ORFS's
SYNTH_HDL_FRONTEND = slang: the same files as every other bench; all of the logic: sequencer
with its framing mode, band search, lock detector, registers, correlator, accumulator,
modulator), floorplan, placement, clock tree, global and detailed routing with the antenna
repair after it, filler cells (the stock step), metal density fill, the final report with the parasitics
that OpenRCX extracts with the platform's rules, the merged GDS. Timing at two corners in one
session (CORNERS = slow fast: the kit's sg13g2_stdcell slow 1.08 V 125 C and fast 1.32 V -40 C
Liberty), with the constraints of flow/nepilo_ctrl.sdc (5 % derate early and late). The flow's
`make lvs` fails as installed (noted on this machine, not tried again here); neither it nor
`make drc` is run by this bench.
Build products go to $SIGNOFF_DIR/orfs under signoff, else build/flow/orfs; the folder is
emptied first (no earlier run is reused). ORFS runs with NUM_CORES = 2.

What the SDC assumes (its header and comments give every port's source): clk is the 100 MHz
reference itself, the edge that the analog blocks' timing counts from, so every port delay
counts from the clock at the clk port; div_clk (150 MHz at most) is asynchronous to clk, every
crossing synchronised in the RTL (benches/crossings.py checks them); the register port and the
status outputs meet registers of the level above with 30 % of the period each side; rst_n's
paths to the outputs carry no clocked event and are false.

Figures, read from the flow's reports of the routed design (after fill):
  setup_slack_ns, hold_slack_ns   worst over both corners of flow/corners.tcl's report
                                  (reports/.../6_corners.rpt: each path group's worst path at
                                  each corner, setup with recovery and output checks, hold with
                                  removal), after checking that the constraints as the session
                                  held them (6_corners.sdc) carry the 5 % derate and the clock
                                  groups, and against the final report's own worst slacks over
                                  all corners (6_report.json); also setup_slack_slow_ns and so
                                  on, each corner alone
  route_violations                violations left after detailed routing (the detailed
                                  router's last count in logs/.../5_2_route.log)
  area_um2, cell_count            the final report's design area (logs/.../6_report.log) and
                                  its instance count (6_report.json), fillers not counted
  power_mw                        the larger of the two corners' total power at 100 MHz
                                  (reports/.../6_finish.rpt, OpenSTA's default activity: 0.1 on
                                  inputs, clocks as defined); also power_slow_mw, power_fast_mw
  cpu_minutes                     user plus system CPU of the flow's processes, last
A figure that can't be read (a missing report, an unparsed line, a failed step) stops the
bench with a non-zero exit and no figure printed.

Cost, measured (signoff sim of bench flow on this state, 2026-12-22, one run on this machine
shared with other jobs): 19.7 CPU minutes, 10.9 minutes of wall time; detailed routing 11.2
CPU minutes, global routing with its repair 3.2, the clock tree with its repair 2.3, the rest
3. The repairs' share comes mostly from the paths that can't be met (docs/failures/
flow-half-period-read.md): 2.4 CPU minutes less with the TDC read's path removed
(flow-setup-rd2-rising.md). OpenROAD's logs read up to 250 % CPU in the repair steps with
NUM_CORES = 2. Figures of that run: setup -3.09 ns (slow; fast +0.04), hold +0.050 ns (fast;
slow +0.19), no route violation, 83,925 um2, 6,073 cells, 10.7 mW (fast; slow 7.0).

Usage: python3 flow/flow.py
"""
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
CORNERS = ("slow", "fast")
NUM = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(ValueError):
    """A report that is missing or can't be read."""


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"flow: no report {path}")
    return path.read_text(errors="replace")


def corner_slacks(text, corners=CORNERS):
    """{(corner, 'setup' | 'hold'): worst slack in ns} from 6_corners.rpt: its sections
    '==== corner C setup' and '==== corner C hold', each holding OpenSTA report_checks paths
    ending in 'X slack (MET)' or 'X slack (VIOLATED)'; the worst (least) slack of each section.
    FlowError when a section is missing, repeated, empty of paths, holds a slack line it can't
    read, or the report does not end with its '==== end' line."""
    if not re.search(r"^==== end\s*$", text, re.M):
        raise FlowError("flow: corner report incomplete (no '==== end')")
    parts = re.split(r"^==== (.*)$", text, flags=re.M)
    sections = {}
    for head, body in zip(parts[1::2], parts[2::2]):
        head = head.strip()
        if head in sections:
            raise FlowError(f"flow: corner report section '{head}' twice")
        sections[head] = body
    found = {}
    for corner in corners:
        for check in ("setup", "hold"):
            head = f"corner {corner} {check}"
            if head not in sections:
                raise FlowError(f"flow: corner report has no section '{head}'")
            body = sections[head]
            lines = [l for l in body.splitlines() if re.search(r"\bslack\b", l)
                     and not re.search(r"^\s*(Startpoint|Endpoint)", l)]
            values = []
            for line in lines:
                m = re.fullmatch(rf"\s*{NUM}\s+slack \((MET|VIOLATED)\)\s*", line)
                if not m:
                    raise FlowError(f"flow: unread slack line in '{head}': {line.strip()}")
                value = float(m.group(1))
                if (value < 0) != (m.group(2) == "VIOLATED") and value != 0:
                    raise FlowError(f"flow: slack and verdict disagree in '{head}': {line.strip()}")
                values.append(value)
            if not values:
                raise FlowError(f"flow: no path in corner report section '{head}'")
            found[(corner, check)] = min(values)
    return found


def worst(slacks):
    """(setup, hold): the worst over the corners of corner_slacks's result."""
    setup = [v for (c, k), v in slacks.items() if k == "setup"]
    hold = [v for (c, k), v in slacks.items() if k == "hold"]
    if not setup or not hold:
        raise FlowError("flow: no setup or no hold slack")
    return min(setup), min(hold)


def check_constraints(text):
    """The constraints as the final session held them (write_sdc) carry a 5 % derate early
    and late (0.95 and 1.05) and the asynchronous clock groups. FlowError otherwise."""
    derates = re.findall(r"^set_timing_derate\b(.*)$", text, re.M)
    early = [d for d in derates if "-early" in d and re.search(r"\b0\.95\d*\b", d)]
    late = [d for d in derates if "-late" in d and re.search(r"\b1\.05\d*\b", d)]
    if not early or not late:
        raise FlowError("flow: the final constraints have no 5 % derate early and late")
    if not re.search(r"^set_clock_groups\b.*-asynchronous", text, re.M):
        raise FlowError("flow: the final constraints have no asynchronous clock groups")


def route_violations(text):
    """Violations left after detailed routing: the detailed router's last
    'Number of violations = N' line in its log. FlowError when there is none."""
    hits = re.findall(r"Number of violations = (\d+)\.?\s*$", text, re.M)
    if not hits:
        raise FlowError("flow: no violation count in the detailed router's log")
    if not re.search(r"Complete detail routing", text):
        raise FlowError("flow: the detailed router did not complete")
    return int(hits[-1])


def design_area(text):
    """The final report's 'Design area A um^2' (its last), in um2."""
    hits = re.findall(rf"^Design area {NUM} um\^2", text, re.M)
    if not hits:
        raise FlowError("flow: no design area in the final report's log")
    return float(hits[-1])


def instance_count(metrics):
    """The final stage's instance count (stdcells, fillers and taps not counted) from the
    final report's metrics (6_report.json)."""
    for key in ("finish__design__instance__count__stdcell", "finish__design__instance__count"):
        if key in metrics:
            value = metrics[key]
            if not isinstance(value, int) or value <= 0:
                raise FlowError(f"flow: instance count {value!r} is not a count")
            return value
    raise FlowError("flow: no instance count in the final report's metrics")


def cross_check(setup, hold, metrics, tol=0.005):
    """The corner report's worst slacks against the final report's own worst slacks over all
    corners (6_report.json's finish__timing__setup__ws and __hold__ws): a path that the corner
    report missed shows here. FlowError when either is absent or they differ by more than tol."""
    for name, value in (("setup", setup), ("hold", hold)):
        key = f"finish__timing__{name}__ws"
        if not isinstance(metrics.get(key), (int, float)):
            raise FlowError(f"flow: no {key} in the final report's metrics")
        if abs(metrics[key] - value) > tol:
            raise FlowError(f"flow: worst {name} slack {value:.4f} ns of the corner report against "
                            f"{metrics[key]:.4f} ns of the final report")


def corner_power(text, corners=CORNERS):
    """{corner: total power in mW} from 6_finish.rpt's report_power section: each 'Corner: C'
    line followed by OpenSTA's table, whose 'Total' row ends with the total in W and '100.0%'.
    FlowError when a corner's table or its total is missing or garbled."""
    sec = text.split("finish report_power", 1)
    if len(sec) != 2:
        raise FlowError("flow: no report_power section in the final report")
    body = sec[1]
    parts = re.split(r"^Corner: (\S+)\s*$", body, flags=re.M)
    found = {}
    for corner, table in zip(parts[1::2], parts[2::2]):
        m = re.search(rf"^Total\s+{NUM}\s+{NUM}\s+{NUM}\s+{NUM}\s+100\.0%\s*$", table, re.M)
        if not m:
            raise FlowError(f"flow: no total power for corner {corner}")
        found[corner] = float(m.group(4)) * 1e3
    for corner in corners:
        if corner not in found:
            raise FlowError(f"flow: no power table for corner {corner}")
    return found


def figures(reports, logs):
    """Every figure of the bench from one run's reports and logs folders, as (name, value,
    format) in print order. FlowError when any can't be read."""
    reports, logs = pathlib.Path(reports), pathlib.Path(logs)
    check_constraints(read(reports / "6_corners.sdc"))
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    setup, hold = worst(slacks)
    viol = route_violations(read(logs / "5_2_route.log"))
    area = design_area(read(logs / "6_report.log"))
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as err:
        raise FlowError(f"flow: final metrics unreadable: {err}") from err
    cells = instance_count(metrics)
    cross_check(setup, hold, metrics)
    power = corner_power(read(reports / "6_finish.rpt"))
    out = [("setup_slack_ns", setup, "{:.4f}"), ("hold_slack_ns", hold, "{:.4f}")]
    for corner in CORNERS:
        out.append((f"setup_slack_{corner}_ns", slacks[(corner, "setup")], "{:.4f}"))
        out.append((f"hold_slack_{corner}_ns", slacks[(corner, "hold")], "{:.4f}"))
    out += [("route_violations", viol, "{:d}"), ("area_um2", area, "{:.1f}"),
            ("cell_count", cells, "{:d}"), ("power_mw", max(power.values()), "{:.4f}")]
    for corner in CORNERS:
        out.append((f"power_{corner}_mw", power[corner], "{:.4f}"))
    return out


def main():
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        sys.exit(f"flow: no ORFS at {flow_home}")
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow") / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True, exist_ok=True)
    cmd = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
           "NUM_CORES=2", "finish"]
    with open(work / "flow.log", "w") as log:
        run = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        sys.stderr.write((work / "flow.log").read_text(errors="replace")[-4000:])
        sys.exit(f"flow: ORFS exited with {run.returncode} (log {work / 'flow.log'})")
    sub = pathlib.Path("ihp-sg13g2") / "nepilo_ctrl" / "base"
    try:
        out = figures(work / "reports" / sub, work / "logs" / sub)
    except FlowError as err:
        sys.exit(str(err))
    for name, value, fmt in out:
        print(f"{name} = {fmt.format(value)}")
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(r.ru_utime + r.ru_stime) / 60:.3f}")


if __name__ == "__main__":
    main()
