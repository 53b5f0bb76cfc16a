"""Nepilo over process, supply and temperature: the loop bench at points between and beyond the
specification's three corners; writes docs/pvt.md (generated: do not edit it by hand).

    python3 benches/pvt.py [--jobs N] [--only NAME,NAME] [--signoff DIR] [--doc]   (make pvt)

The points: process tt, ss, ff, sf and fs, each at both ends of the temperature range (-40 and
105 C), with the supply that is worst for it (1.14 V for ss and sf, 1.26 V for ff and fs, both
for tt), and sf and fs at 1.2 V, 27 C. Two of them are CI's slow (ss, 1.14 V, 105 C) and fast
(ff, 1.26 V, -40 C) corners: their figures, and tt's, are read from the signoff run in DIR
(default build/signoff/nepilo/spec, the loop bench's command.log at each corner) where it holds
them, and simulated here where it does not. Passives and the HBT move with the process as the
specification's corners move them (ss with wcs, ff with bcs, tt, sf and fs typical); the kit's
diode corners are tt, ss and ff only, so sf and fs take the diodes' tt section (the page says so).

At each point the loop bench (benches/nepilo_bench.py loop, one simulation at a time) runs as
under signoff: its header is this point's model sections, temperature and supply; its netlist is
the drawn core's extraction (build/layout/osc_core_merged.spice, `make extract`) with every other
block's schematic. Everything that the bench prints is kept in build/pvt/NAME/command.log and its
runs in build/pvt/NAME/run/. A point that does not lock, or whose bench stops, is a result: the
page gives the step at which it stopped and the bench's own reason, or, for a loop that ran and
did not lock, what its waveform showed (cycles per reference period and the phase's travel).

The points run side by side, --jobs at once (default 7: one point a core, one core left on 8).
The sweep is not a gate of CI; its page names the commit it ran on and its CPU time.
--doc writes docs/pvt.md again from the command logs in build/pvt/ without running anything.
"""
import argparse
import concurrent.futures
import datetime
import json
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ngrun  # noqa: E402

BUILD = ROOT / "build/pvt"
DOC = ROOT / "docs/pvt.md"
EXTRACTED = ROOT / "build/layout/osc_core_merged.spice"
PASSIVE = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}
DIODE = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}
POINTS = [("tt", 1.14, -40), ("tt", 1.14, 105), ("tt", 1.26, -40), ("tt", 1.26, 105),
          ("ss", 1.14, -40), ("ss", 1.14, 105), ("ff", 1.26, -40), ("ff", 1.26, 105),
          ("sf", 1.14, -40), ("sf", 1.14, 105), ("sf", 1.2, 27),
          ("fs", 1.26, -40), ("fs", 1.26, 105), ("fs", 1.2, 27)]
# the points that are the specification's corners: read from the signoff run where it has them
CORNERS = {("tt", 1.2, 27): "tt", ("ss", 1.14, 105): "slow", ("ff", 1.26, -40): "fast"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
# the bench's steps in order, each with the figure that it prints last: a point stopped at the
# first step whose figure is missing
STEPS = (("the block decks", "inj_pulse_edge_width_ps"),
         ("the tuning sweep", "band_overlap_pct"),
         ("the preset", "preset_dac"),
         ("the model's parameters", "param_dac_lsb_v"),
         ("the model's cold start", "model_band"),
         ("the loop's start run", "loop_frame_code"),
         ("the loop run", "locked"),
         ("the loop's figures", "power_mw"),
         ("the model against the transistors", "phase_err_pct"))
TOL_PS = 0.02 * 312.5   # the lock criterion's phase tolerance (measure.lock)


def name(p):
    return f"{p[0]}_{p[1]:.2f}V_{p[2]}C".replace("-", "m")


def label(p):
    return f"{p[0]} {p[1]:.2f} V {p[2]} C"


def header(p):
    """The point's header, as signoff writes one for a corner."""
    proc, vdd, temp = p
    if proc not in PASSIVE:
        raise ValueError(f"no process corner {proc!r}")
    pas, models = PASSIVE[proc], ngrun.MODELS
    return "\n".join([
        f"* pvt point {name(p)}: mos {proc}, res/cap/hbt {pas}, dio {DIODE[proc]}, {vdd} V, {temp} C",
        f".lib {models}/cornerMOSlv.lib mos_{proc}",
        f".lib {models}/cornerMOShv.lib mos_{proc}",
        f".lib {models}/cornerRES.lib res_{pas}",
        f".lib {models}/cornerCAP.lib cap_{pas}",
        f".lib {models}/cornerHBT.lib hbt_{pas}",
        f".lib {models}/cornerDIO.lib dio_{DIODE[proc]}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}", ""])


def netlist():
    """The drawn core's extraction and every other block's schematic: the netlist of CI's runs."""
    if not EXTRACTED.exists():
        raise SystemExit(f"pvt: no {EXTRACTED.relative_to(ROOT)}: run `make extract` first")
    cells = [p for p in sorted((ROOT / "circuits").glob("*.spice")) if p.stem != "osc_core"]
    return ("* The cells of the pvt sweep\n* osc_core, extracted by the project\n"
            + EXTRACTED.read_text() + "\n" + "".join(p.read_text() + "\n" for p in cells))


def run_point(p):
    """The loop bench at point p; returns (exit code, wall seconds)."""
    d = BUILD / name(p)
    d.mkdir(parents=True, exist_ok=True)
    (d / "header.spice").write_text(header(p))
    (d / "cells.spice").write_text(netlist())
    env = dict(os.environ, SIGNOFF_HEADER=str(d / "header.spice"), SIGNOFF_NETLIST=str(d / "cells.spice"),
               SIGNOFF_CORNER=name(p), SIGNOFF_VDD=str(p[1]), SIGNOFF_DIR=str(d / "run"), NEPILO_JOBS="1")
    (d / "commit").write_text(commit() + "\n")
    t0 = time.time()
    with open(d / "command.log", "w") as log:
        rc = subprocess.call([sys.executable, "benches/nepilo_bench.py", "loop", "--jobs", "1"],
                             cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
    (d / "rc").write_text(f"{rc} {time.time() - t0:.0f}\n")
    return rc, time.time() - t0


def read_log(text):
    """(figures, comment lines, error lines) of a loop bench's output."""
    figs, notes, errors = {}, [], []
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
        elif line.startswith("#") or ": not measured" in line:
            notes.append(line)
        elif line.startswith(("nepilo_bench:", "Traceback", "SystemExit")) or "Error" in line:
            errors.append(line)
    return figs, notes, errors


def worst_device(notes):
    """(device, terminal pair, margin V) of the least device-voltage margin the bench listed."""
    for n in notes:
        m = re.match(r"# device_voltage: (\S+) \|V(\w+)\| [-+0-9.]+ V at [-+0-9.]+ ns: margin ([-+0-9.]+) V", n)
        if m:
            return m.group(1), m.group(2), float(m.group(3))
    return None


def short(text, n=240):
    """A reason for the page: paths from the project's root, ngspice's own exit code left out,
    at most n characters."""
    text = re.sub(r"/\S*?/build/pvt/", "build/pvt/", text)
    text = re.sub(r"\s*\(exit -?\d+\)\s*$", "", text.replace(str(ROOT) + "/", ""))
    text = re.sub(r"\s+", " ", text).strip()
    return text if len(text) <= n else text[:n - 3].rstrip() + "..."


def judge(text, rc):
    """A point's result from its bench's output and exit code: a dict with figures, the step at
    which it stopped (None when every step ran), why, and the lock verdict."""
    if not text.strip():
        return {"figs": {}, "stopped": STEPS[0][0], "why": "the bench printed nothing", "locked": None,
                "device": None}
    figs, notes, errors = read_log(text)
    if "cpu_minutes" not in figs:
        errors.append("the bench did not print its cpu_minutes (killed?)")
    stopped = next((s for s, f in STEPS if f not in figs), None)
    r = {"figs": figs, "stopped": None, "why": None, "device": worst_device(notes),
         "locked": None if "locked" not in figs else bool(figs["locked"])}
    if stopped == STEPS[-1][0] and r["locked"] is False:
        stopped = None    # a loop that did not lock gives no model-against-transistors figure
    if rc != 0 or stopped is not None or "cpu_minutes" not in figs:
        r["stopped"] = stopped or "after its last step"
        why = [e for e in errors if e.startswith("nepilo_bench:")] or errors[-1:]
        text = why[0].replace("nepilo_bench: ", "") if why else "no reason printed"
        check = re.search(r"assertion failed: ([^;%]*)", text)
        if check:     # a check of the model's: its own words, not the run's preamble
            text = f"{text.split(':')[0]}: the model's check failed: {check.group(1).strip()}"
        r["why"] = short(text) + (f" (exit {rc})" if rc else "")
    if r["locked"] is False:
        lo, hi, pp = figs.get("loop_cycles_min"), figs.get("loop_cycles_max"), figs.get("loop_phase_pp_ps")
        if lo is not None and hi is not None and (lo != 32 or hi != 32):
            r["unlock"] = f"{lo:.0f} to {hi:.0f} cycles a reference period over the last 20 (slips)"
        elif pp is not None:
            r["unlock"] = (f"32 cycles every period, but the phase at the reference edges travels "
                           f"{pp:.2f} ps peak to peak over the last 20 periods (tolerance {TOL_PS:.2f} ps)")
        else:
            r["unlock"] = "the bench printed no cycle count"
    return r


def fmt(figs, key, spec="{:.2f}"):
    v = figs.get(key)
    return "-" if v is None else spec.format(v)


def rows(results):
    """The page's three tables, a row a point in POINTS's order."""
    lock, swing, model = [], [], []
    for p, src, r in results:
        f = r["figs"]
        state = "-"
        if "lock_point_half" in f:
            state = "T0/2" if f["lock_point_half"] else "0"
        verdict = {True: "yes", False: "**no**", None: "-"}[r["locked"]]
        note = ""
        if f.get("edge_gen_div_ref_shift_ps"):
            note = (f"edge_gen_div's deck framed with the reference "
                    f"{f['edge_gen_div_ref_shift_ps'] / 625:.0f} clk1.6 cycles later")
        if r.get("unlock"):
            note = (note + "; " if note else "") + r["unlock"]
        if r["stopped"] == "before it began":
            note = f"not run: {r['why']}"
        elif r["stopped"]:
            note = (note + "; " if note else "") + f"stopped at {r['stopped']}: {r['why']}"
        dev = r["device"]
        lock.append(f"| {label(p)} | {src} | {fmt(f, 'model_band', '{:.0f}')} / {fmt(f, 'model_dac', '{:.0f}')} | "
                    f"{fmt(f, 'loop_frame_code', '{:.0f}')} / {fmt(f, 'loop_end_frame_code', '{:.0f}')} | "
                    f"{state} | {verdict} | {fmt(f, 'loop_phase_pp_ps')} | {fmt(f, 'dj_rise_pp_ps')} / "
                    f"{fmt(f, 'dj_fall_pp_ps')} | {fmt(f, 'spur_dbc', '{:.1f}')} | {fmt(f, 'period_err_ps', '{:.3f}')} | "
                    f"{note or '-'} |")
        swing.append(f"| {label(p)} | {fmt(f, 'tank_peak_mv', '{:.0f}')} ({fmt(f, 'tank_peak_min_mv', '{:.0f}')} to "
                     f"{fmt(f, 'tank_peak_max_mv', '{:.0f}')}) | {fmt(f, 'div16_peak_mv', '{:.0f}')} "
                     f"({fmt(f, 'div16_peak_min_mv', '{:.0f}')}) | {fmt(f, 'clk16_min_v', '{:.3f}')} / "
                     f"{fmt(f, 'clk16_max_v', '{:.3f}')} | {fmt(f, 'ib_osc_ua', '{:.1f}')} | {fmt(f, 'ib_div_ua', '{:.1f}')} | "
                     f"{fmt(f, 'ib_buf_ua', '{:.1f}')} | {fmt(f, 'osc_tail_ua', '{:.0f}')} | "
                     f"{fmt(f, 'worst_vmargin_v', '{:.3f}')}"
                     + (f" ({dev[0]}, V{dev[1]})" if dev else "") + f" | {fmt(f, 'power_mw')} |")
        model.append(f"| {label(p)} | {fmt(f, 'coldstart_us', '{:.1f}')} | {fmt(f, 'model_settle_ns')} / "
                     f"{fmt(f, 'loop_settle_ns')} | {fmt(f, 'settle_err_pct', '{:.1f}')} | "
                     f"{fmt(f, 'phase_err_pct', '{:.2f}')} | {fmt(f, 'loop_dac_mean', '{:.1f}')} / "
                     f"{fmt(f, 'detector_zero_code', '{:.1f}')} | {fmt(f, 'preset_band', '{:.0f}')} / "
                     f"{fmt(f, 'param_search_band', '{:.0f}')} / {fmt(f, 'param_tune_band', '{:.0f}')} | "
                     f"{fmt(f, 'cpu_minutes', '{:.1f}')} |")
    return lock, swing, model


def commit():
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "rtl",
                                "model", "layout"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit (not a work tree)"
    return h + (" with uncommitted changes to circuits/, benches/, rtl/, model/ or layout/" if dirty else "")


def page(results, runs):
    lock, swing, model = rows(results)
    n_lock = sum(1 for _, _, r in results if r["locked"])
    unlocked = [label(p) for p, _, r in results if r["locked"] is False]
    stopped = [label(p) for p, _, r in results if r["locked"] is None and r["stopped"] != "before it began"]
    not_run = [label(p) for p, _, r in results if r["stopped"] == "before it began"]
    cpu = sum(r["figs"].get("cpu_minutes", 0.0) for p, src, r in results if src.startswith("this sweep"))
    how = "; ".join(f"`{r['cmd']}` on {r['date']} at commit {r['commit']} ({len(r['points'])} points, "
                    f"{r['wall_s'] / 60:.0f} minutes)" for r in runs)
    out = [
        "# Nepilo over process, supply and temperature: the loop bench at each point",
        "",
        "<!-- generated by benches/pvt.py (make pvt); do not edit by hand -->",
        "",
        f"Generated by benches/pvt.py (`make pvt`) from these runs of it: {how}; a point run "
        "more than once shows its last run, and its source names its commit. Each row is the loop bench "
        "(benches/nepilo_bench.py loop) at one point: the drawn core's extraction with every other "
        "block's schematic, the model's cold start and settled codes from this point's own block "
        "decks, tuning sweep and parameters, then the whole transistor loop from those codes with "
        "the logic co-simulated. Jitter is the deterministic jitter of a noiseless run (an estimate, "
        "not random jitter). Passives and the HBT move with the process (ss with wcs, ff with bcs, "
        "tt, sf and fs typical); the kit's diode models have no sf or fs section, so sf and fs take "
        "the diodes' tt section.",
        "",
        f"**{n_lock} of {len(results)} points locked.**"
        + (f" The loop ran and did not lock: {', '.join(unlocked)}." if unlocked else "")
        + (f" The bench stopped before the loop was judged: {', '.join(stopped)}." if stopped else "")
        + (f" Not run: {', '.join(not_run)}." if not_run else ""),
        "",
        f"The rows' benches took {cpu:.0f} CPU minutes (their own cpu_minutes); each run's wall "
        "time is above (one point a core). The source column names where a row comes from: this "
        "sweep's run folder (build/pvt/POINT/), or the signoff run whose loop bench ran that "
        "corner. The block decks that the model's parameters come from take the tank stand-in's "
        "swing of the specification's corner with the same supply (1.14 V slow, 1.26 V fast, else "
        "tt: the decks' headers), not the point's own; the transistor loop holds the real tank.",
        "",
        "## Lock",
        "",
        "Band / code: the model's settled band and DAC code, the transistor loop's preset. Frame "
        "code: the start run's, and the framing rule's on the loop's last pulse. Lock state: the "
        "lock point near 0 or near T0/2 of the output period. Phase pp over the last 20 reference "
        "periods; dj on rising / falling output crossings over the last 10.",
        "",
        "| point | source | band / code | frame code start / end | lock state | locked | phase pp (ps) "
        "| dj rise / fall (ps) | spur (dBc) | period error (ps) | stopped, or why not locked |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ] + lock + [
        "",
        "## Swing, currents, device voltage and power",
        "",
        "Over the lock criterion's 20 periods, from the loop run itself. Tank: the differential "
        "peak each half-cycle at outp - outn (div_cml2's and cml_buf's input), mean (least to "
        "largest) in mV. div16: div_cml2's differential output (cml2cmos's input), mean (least). "
        "clk16: cml2cmos's output, lowest / highest. Currents: bias_beta's three outputs and "
        "osc_core's tail, mean drain currents in uA. Device margin: the least margin of any "
        "device to 1.65 V (|Vgs|, |Vgd|, |Vds|), its device and pair.",
        "",
        "| point | tank peak (mV) | div16 peak (mV) | clk16 (V) | ib_osc (uA) | ib_div (uA) | "
        "ib_buf (uA) | tail (uA) | device margin (V) | power (mW) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ] + swing + [
        "",
        "## The model against the transistors",
        "",
        "Cold start: the model's, in us. Settling: the model's / the transistors' after the "
        "reference phase step, and their difference in % of the transistors'; phase: the settled "
        "shift's difference in %. Codes: the transistor loop's mean DAC code over its last periods "
        "against its own detector's zero (the code where its P - F is nil, from the loop's reading "
        "and the pull deck's point in the same lock state), the preset held against the loop's own "
        "steady state. Bands: the preset (the band that holds 3.2 GHz nearest its middle), the "
        "model's band search, and the band it tunes in after the rail rule.",
        "",
        "| point | cold start (us) | settling model / loop (ns) | settling error (%) | phase error (%) "
        "| loop code / detector zero | bands preset / search / tune | CPU (min) |",
        "|---|---|---|---|---|---|---|---|",
    ] + model + [""]
    return "\n".join(out)


def source_of(p, signoff_dir):
    """(source label, command.log path, exit code or None) of point p."""
    c = CORNERS.get(p)
    if c:
        log = signoff_dir / "loop" / c / "command.log"
        if log.exists():
            return f"signoff run {signoff_dir.relative_to(ROOT) if signoff_dir.is_relative_to(ROOT) else signoff_dir}, corner {c}", log, None
    d = BUILD / name(p)
    rc = None
    if (d / "rc").exists():
        rc = int((d / "rc").read_text().split()[0])
    at = (d / "commit").read_text().split()[0] if (d / "commit").exists() else "no commit recorded"
    return f"this sweep at {at}, build/pvt/{name(p)}", d / "command.log", rc


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=7)
    ap.add_argument("--only", default="", help="comma-separated point names (e.g. ss_1.14V_m40C)")
    ap.add_argument("--signoff", default=str(ROOT / "build/signoff/nepilo/spec"))
    ap.add_argument("--doc", action="store_true", help="write docs/pvt.md from build/pvt/ alone")
    a = ap.parse_args(argv)
    signoff_dir = pathlib.Path(a.signoff).resolve()
    only = [x for x in a.only.split(",") if x]
    known = {name(p) for p in POINTS}
    if any(o not in known for o in only):
        raise SystemExit(f"pvt: unknown point(s) {', '.join(o for o in only if o not in known)}; "
                         f"the points: {', '.join(sorted(known))}")
    todo = [p for p in POINTS if (not only or name(p) in only)
            and not (p in CORNERS and (signoff_dir / "loop" / CORNERS[p] / "command.log").exists())]
    t0 = time.time()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    if not a.doc:
        netlist()     # fails early without the extraction
        with concurrent.futures.ThreadPoolExecutor(max(1, a.jobs)) as pool:
            for p, (rc, s) in zip(todo, pool.map(run_point, todo)):
                print(f"pvt: {name(p)}: exit {rc} after {s / 60:.1f} minutes", flush=True)
    wall = time.time() - t0
    sweep = BUILD / "sweep.json"
    cmd = ("python3 benches/pvt.py" + f" --jobs {a.jobs}" + (f" --only {a.only}" if only else "")
           + (f" --signoff {a.signoff}" if a.signoff != ap.get_default("signoff") else ""))
    runs = json.loads(sweep.read_text()) if sweep.exists() else []
    if not a.doc:
        BUILD.mkdir(parents=True, exist_ok=True)
        # an invocation over every point starts the record anew; one with --only adds to it
        runs = [r for r in runs if only] + [{
            "points": [name(p) for p in todo], "wall_s": wall, "cmd": cmd, "commit": commit(),
            "date": started}]
        sweep.write_text(json.dumps(runs, indent=1))
    if not runs:
        raise SystemExit(f"pvt: no {sweep.relative_to(ROOT)}: --doc needs a sweep made before")
    results = []
    for p in POINTS:
        src, log, rc = source_of(p, signoff_dir)
        if not log.exists():
            results.append((p, src, {"figs": {}, "stopped": "before it began", "locked": None, "device": None,
                                     "why": f"no {log.relative_to(ROOT) if log.is_relative_to(ROOT) else log} (not run)"}))
            continue
        results.append((p, src, judge(log.read_text(), 0 if rc is None else rc)))
    DOC.write_text(page(results, runs))
    print(f"pvt: wrote {DOC.relative_to(ROOT)}: {sum(1 for *_, r in results if r['locked'])} of "
          f"{len(results)} points locked", flush=True)


if __name__ == "__main__":
    main()
