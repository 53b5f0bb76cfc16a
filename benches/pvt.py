"""Nepilo over process, supply and temperature: the detector's P - F against the DAC code of the
chosen band, and the start of the whole loop deck, at points between and beyond the three
corners; writes docs/pvt.md.

    python3 benches/pvt.py [--jobs N] [--only NAME,NAME]      (make pvt)

At each point (process corner of the MOS models; passives, HBT and diodes move with it as the
corners of the specification's limits do: ss with wcs, ff with bcs, tt, sf and fs typical):
  1. the band: the oscillator deck (benches/blocks/osc_core.sp, no injection) at mid vtune,
     bisection over the 32 bands for the one nearest 3.2 GHz, then that band and its two
     neighbours at both ends of vtune; the band whose range holds 3.2 GHz nearest its middle
     (the rule of the loop bench's preset), and the code for 3.2 GHz from its three points
  2. the detector: the trim deck (benches/trim.sp: the loop's circuit with the logic held at
     one code and a static frame code, the windows as the GRO sees them; each run at the frame
     code that the framing rule takes from its own three-period start run) at three codes,
     measured in
     periods 5 and 6 (the loop bench's trim: 9 and 10; at slow the pair 9, 10 read 1 ps more
     negative at code 147 and about 2.5 ps near 155: the sweep's budget): the 3.2 GHz code, then 30
     codes towards the zero that its P - F points to, then the secant's zero if the two
     bracket one, else 30 codes further (next_code); a fourth code when the three do not
     bracket a zero (extra_code); each
     giving P - F, the tank's period between injections and the injected cycle, and whether
     the tank held its lock (drift within 2 % of an output period over a reference period)
  3. the loop's start: the whole loop deck of the loop bench (the logic co-simulated) from the
     code nearest the detector's zero, its operating point and first 4 ns
DAC voltages are taken as code * vdd / 256 (the DAC's range is 0 to vdd * 255/256; the DAC
deck measures it within 0.1 LSB). Every run is a schematic simulation made by this command;
a run that fails is written into the table as a failure, never left out.
"""
import argparse
import concurrent.futures
import datetime
import os
import pathlib
import re
import subprocess
import sys
import threading

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngrun  # noqa: E402
import nepilo_bench as nb  # noqa: E402

ROOT = ngrun.ROOT
BUILD = ROOT / "build/pvt"
DOC = ROOT / "docs/pvt.md"
F0 = 3.2e9
PASSIVE = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}
DIODE = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}
# every process corner at both ends of the range, tt at all four supply and temperature ends
POINTS = ([(p, 1.14, 105) for p in ("tt", "ss", "ff", "sf", "fs")]
          + [(p, 1.26, -40) for p in ("tt", "ss", "ff", "sf", "fs")]
          + [("tt", 1.14, -40), ("tt", 1.26, 105)])
STEP = 30                # codes between the first trim runs of a point
NPAIR = 5                # the trim deck's measured pair: periods 5 and 6 (the bench: 9 and 10)


def name(p):
    return f"{p[0]}_{p[1]:.2f}V_{p[2]}C".replace("-", "m")


def header(p):
    proc, vdd, temp = p
    pas = PASSIVE[proc]
    models = ngrun.MODELS
    return "\n".join([
        f"* pvt point {name(p)}: mos {proc}, res/cap/hbt {pas}, dio {DIODE[proc]}, {vdd} V, {temp} C",
        f".lib {models}/cornerMOSlv.lib mos_{proc}",
        f".lib {models}/cornerMOShv.lib mos_{proc}",
        f".lib {models}/cornerRES.lib res_{pas}",
        f".lib {models}/cornerCAP.lib cap_{pas}",
        f".lib {models}/cornerHBT.lib hbt_{pas}",
        f".lib {models}/cornerDIO.lib dio_{DIODE[proc]}",
        f".temp {temp}",
        f".param vdd={vdd}", ""])


class RunFailed(RuntimeError):
    def __init__(self, msg, log=""):
        super().__init__(msg)
        self.log = log


SLOTS = threading.Semaphore(3)     # ngspice processes at once (--jobs)
REUSE = False                      # --reuse: a run folder whose deck is this deck, and whose log is complete, is not run again
RUNS = {"made": 0, "reused": 0}


def run(deck_text, run_dir, p, deck_name):
    """ngrun.run's way (kit OSDI models, one thread, the project's cells), with this point's header."""
    run_dir = pathlib.Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    title, _, body = ngrun.rooted(deck_text).partition("\n")
    files = {
        "header.spice": header(p),
        "cells.spice": "".join(f.read_text() + "\n" for f in sorted((ROOT / "circuits").glob("*.spice"))),
        ".spiceinit": "".join(f"osdi '{ngrun.KIT}/libs.tech/ngspice/osdi/{f}'\n" for f in ngrun.OSDI)
                      + "set num_threads=1\n",
        f"{deck_name}.sp": f"{title}\n.include {run_dir / 'header.spice'}\n"
                           f".include {run_dir / 'cells.spice'}\n{body}"}
    logf = run_dir / f"{deck_name}.log"
    if REUSE and logf.exists() and all(
            (run_dir / n).exists() and (run_dir / n).read_text() == t
            and logf.stat().st_mtime >= (run_dir / n).stat().st_mtime for n, t in files.items()):
        RUNS["reused"] += 1
        return check(logf.read_text(), 0)
    for n, t in files.items():
        (run_dir / n).write_text(t)
    with SLOTS:
        proc = subprocess.run(["ngspice", "-b", f"{deck_name}.sp"], cwd=run_dir,
                              capture_output=True, text=True, timeout=3 * 3600)
    log = proc.stdout + proc.stderr
    logf.write_text(log)
    RUNS["made"] += 1
    return check(log, proc.returncode)


def check(log, returncode):
    """The log, or RunFailed when ngspice failed or printed an error."""
    bad = [ln for ln in log.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in ln
           or "failed!" in ln or "timestep too small" in ln]
    if returncode != 0 or bad:
        op = [ln for ln in bad if "operating point" in ln or "initial timepoint" in ln]
        raise RunFailed("; ".join((op or bad)[:3]) or f"ngspice exit {returncode}", log)
    return log


def osc_freq(p, band, vt, tag):
    base = (ROOT / "benches/blocks/osc_core.sp").read_text()
    deck = nb.set_params(base, band=band, vt=f"{vt:.6f}", inj=0, tstop="4.0n")
    log = run(deck, BUILD / name(p) / "tuning" / tag, p, "osc")
    f = nb.figures(log, "osc_core_freq_ghz").get("osc_core_freq_ghz")
    if f is None:
        raise RunFailed(f"no frequency for band {band} at vtune {vt:.3f} V")
    return f * 1e9


def choose_band(p):
    """The band and its three frequencies (vtune low, mid, high), and the 3.2 GHz code."""
    vdd = p[1]
    vlo, vhi = 0.0, vdd * 255 / 256
    vmid = 0.5 * (vlo + vhi)
    lo, hi = 0, nb.N_BANDS - 1       # frequency falls with the band code
    fmid = {}
    while hi - lo > 1:
        b = (lo + hi) // 2
        fmid[b] = osc_freq(p, b, vmid, f"b{b:02d}_1")
        if fmid[b] > F0:
            lo = b
        else:
            hi = b
    f = {}
    for b in sorted({max(lo - 1, 0), lo, hi, min(hi + 1, nb.N_BANDS - 1)}):
        f[b] = [osc_freq(p, b, vlo, f"b{b:02d}_0"),
                fmid.get(b) or osc_freq(p, b, vmid, f"b{b:02d}_1"),
                osc_freq(p, b, vhi, f"b{b:02d}_2")]
    best = None
    for b, fb in f.items():
        a, z = sorted((fb[0], fb[2]))
        if a <= F0 <= z:
            margin = min(F0 - a, z - F0) / (z - a)
            if best is None or margin > best[1]:
                best = (b, margin)
    if best is None:
        raise RunFailed("no band brackets 3.2 GHz: " + ", ".join(
            f"band {b} {fb[0] / 1e9:.4f}-{fb[2] / 1e9:.4f} GHz" for b, fb in sorted(f.items())))
    b = best[0]
    c = np.polyfit([vlo, vmid, vhi], f[b], 2)
    roots = [r.real for r in np.roots(c - np.array([0, 0, F0]))
             if abs(r.imag) < 1e-9 and vlo - 1e-6 <= r.real <= vhi + 1e-6]
    if len(roots) != 1:
        raise RunFailed(f"band {b}'s curve does not cross 3.2 GHz once")
    code = int(round(roots[0] / vdd * 256))
    return b, f[b], min(max(code, 0), 255)


# operating-point hints for a start whose operating point failed: bias_beta's core and the
# divider's CML stages near their values at tt, scaled with vdd (the detector deck's hints)
OP_HINTS = nb.OP_HINTS   # the loop bench's operating-point guesses


def op_failed(err):
    """The run failed at its operating point (the transient's start)."""
    text = getattr(err, "log", "") or str(err)
    return "operating point could not" in text or "initial timepoint" in text


with_hints = nb.with_hints


def trim_at(p, band, code):
    """The trim deck at one code, at the frame code that the framing rule takes from its own
    start run (the same deck for three periods at frame code nb.FRAME_START: the loop bench's
    rule, nb.frame_code); where an operating point fails, once more with OP_HINTS (marked
    'op_hints')."""
    vdd = p[1]
    base = (ROOT / "benches/trim.sp").read_text()
    vt = f"{code * vdd / 256:.6f}"
    hints = False

    def one(deck, folder):
        nonlocal hints
        try:
            return run(deck, folder, p, "trim"), folder
        except (RunFailed, subprocess.TimeoutExpired) as e:
            if not op_failed(e):
                raise
            hints = True
            hinted = folder.with_name(folder.name + "_hints")
            return run(with_hints(deck), hinted, p, "trim"), hinted

    try:
        start = nb.set_params(base, band=band, code=code, vt=vt, npair=3, fp=nb.FRAME_START, domeas=0)
        _, folder = one(start, BUILD / name(p) / "trim" / f"c{code:03d}_start")
        d = nb.measure.read_wrdata(folder / "trim.dat")
        inj = nb.measure.crossings(d["time"], d["v(xnep.injg)"], vdd / 2, "rise")
        last = inj[(inj > 32e-9) & (inj < 35e-9)]
        if last.size != 1:
            return {"fail": "the start run has no pulse after edge 3"}
        rule = nb.frame_code(d["time"], d["v(xnep.win)"], d["v(sel)"], float(last[0]),
                             nb.FRAME_START, vdd, sck=d.get(nb.SCK), label=f"pvt_{name(p)}_c{code}_frame")
        deck = nb.set_params(base, band=band, code=code, vt=vt, npair=NPAIR, fp=rule["frame"])
        log, _ = one(deck, BUILD / name(p) / "trim" / f"c{code:03d}")
    except (RunFailed, subprocess.TimeoutExpired, RuntimeError, nb.measure.MeasureError) as e:
        return {"fail": str(e)}
    figs = nb.figures(log, "trim_")
    figs["op_hints"] = hints
    figs["frame_code"] = rule["frame"]
    if "trim_e_ps" not in figs:
        return {"fail": "no P - F measured (a window or the pulse missing)"}
    figs["held"] = held(figs["trim_drift_ps"])
    return figs


def held(drift_ps):
    """The tank held its lock: its phase moved by at most 2 % of an output period in a period."""
    return abs(drift_ps) <= 0.02 * nb.measure.T0 * 1e12


def next_code(tried):
    """The next trim code of a point: STEP codes from the first run towards the zero its P - F
    points to (P - F rises with the code); then the secant's zero of the two if they bracket
    one, else STEP codes further on (or, at the end of the range, STEP codes the other way)."""
    def e(c):
        return tried[c].get("trim_e_ps")
    codes = list(tried)
    c0 = codes[0]
    if e(c0) is None:
        return None
    up = e(c0) < 0
    if len(codes) == 1:
        c1 = min(max(c0 + STEP if up else c0 - STEP, 0), 255)
        if c1 == c0:
            c1 = c0 - STEP if up else c0 + STEP
        return c1
    c1 = codes[1]
    if e(c1) is not None and (e(c0) < 0) != (e(c1) < 0):
        c = int(round(c1 - e(c1) * (c1 - c0) / (e(c1) - e(c0))))
        if c in tried:
            c = (c0 + c1) // 2
        return None if c in tried else c
    c2 = min(max(c1 + (c1 - c0), 0), 255)
    if c2 == c1:
        c2 = min(max(c0 - (c1 - c0), 0), 255)
    return None if c2 in tried else c2


def extra_code(tried):
    """With no sign change of P - F among the runs that held their lock: the zero of the line
    through the two of them of least |P - F|, at most STEP codes beyond the nearer one, in 0..255; None if P - F
    changes sign already, the line is flat, or the code was tried."""
    pts = sorted((c, t["trim_e_ps"]) for c, t in tried.items()
                 if t.get("trim_e_ps") is not None and t.get("held", True))
    if len(pts) < 2 or len({e < 0 for _, e in pts}) > 1:
        return None
    (c1, e1), (c2, e2) = sorted(pts, key=lambda q: abs(q[1]))[:2]
    if e1 == e2:
        return None
    z = c1 - e1 * (c2 - c1) / (e2 - e1)
    c = int(round(min(max(z, c1 - STEP), c1 + STEP)))
    c = min(max(c, 0), 255)
    return None if c in tried else c


def detector(codes, es, held):
    """Zero, slope and monotonicity of P - F over the held codes (sorted by code)."""
    if not (len(codes) == len(es) == len(held)) or list(codes) != sorted(set(codes)):
        raise ValueError("detector: codes, P - F and held must be equal lists, codes rising")
    pts = [(c, e) for c, e, h in zip(codes, es, held) if h and e is not None]
    out = {"zero": None, "slope": None, "monotonic": None, "zeros": 0}
    if len(pts) < 2:
        return out
    c = np.array([q[0] for q in pts], dtype=float)
    e = np.array([q[1] for q in pts], dtype=float)
    d = np.diff(e)
    out["monotonic"] = bool(np.all(d > 0) or np.all(d < 0))
    sign = np.sign(e)
    cross = [k for k in range(len(e) - 1) if sign[k] != sign[k + 1] or e[k] == 0]
    out["zeros"] = len(cross)
    if cross:
        k = cross[0]
        out["zero"] = float(c[k] - e[k] * (c[k + 1] - c[k]) / (e[k + 1] - e[k]))
        out["slope"] = float((e[k + 1] - e[k]) / (c[k + 1] - c[k]))
    return out


def loop_start(p, band, code):
    """The loop bench's whole deck (logic co-simulated) from (band, code): operating point and
    the first 4 ns. Returns 'ok' or the failure."""
    vdd = p[1]
    run_dir = BUILD / name(p) / "loopstart"
    run_dir.mkdir(parents=True, exist_ok=True)
    preset = {"band": band, "dac": code, "vtune": code * vdd / 256, "frame": nb.FRAME_START}
    try:
        vvp = nb.compile_logic(run_dir, preset)        # run_dir/ctrl.vvp, as benches/loop.sp names it
        deck = nb.loop_deck(vdd, preset)
        deck, n = re.subn(r"^tran 2p \S+ 0 (\S+)$", r"tran 2p 4n 0 \1", deck, flags=re.M)
        if n != 1:
            return "failed: the loop deck has no 'tran 2p TSTOP 0 TMAX' line to shorten"
        note = ""
        try:
            run(deck, run_dir, p, "loop")
        except RunFailed as e:
            if not op_failed(e):
                raise
            hint_dir = run_dir.parent / "loopstart_hints"
            hint_dir.mkdir(parents=True, exist_ok=True)
            (hint_dir / vvp.name).write_bytes(vvp.read_bytes())
            run(with_hints(deck), hint_dir, p, "loop")
            run_dir = hint_dir
            note = f"; its operating point failed ({str(e)[:80]}) and needed the hints"
        dat = nb.measure.read_wrdata(run_dir / "loop.dat")
        vd = dat["v(xnep.outp)"] - dat["v(xnep.outn)"]
        late = dat["time"] > 3e-9
        amp = 0.5 * np.ptp(vd[late])
        if amp < 0.3:
            return f"failed: tank amplitude {amp:.2f} V at 3 to 4 ns"
        return f"ok (operating point; tank {amp:.2f} V peak at 3 to 4 ns{note})"
    except (RunFailed, RuntimeError, subprocess.TimeoutExpired, nb.measure.MeasureError) as e:
        return f"failed: {e}"


def point(p):
    res = {"point": p}
    try:
        band, fb, c0 = choose_band(p)
    except (RunFailed, subprocess.TimeoutExpired) as e:
        res["fail"] = f"band choice failed: {e}"
        return res
    res.update(band=band, fband=fb, c0=c0)
    tried = {c0: trim_at(p, band, c0)}
    while len(tried) < 3:
        c = next_code(tried)
        if c is None:
            break
        tried[c] = trim_at(p, band, c)
    if len(tried) == 3:
        c = extra_code(tried)      # a fourth run when the three do not bracket a zero
        if c is not None:
            tried[c] = trim_at(p, band, c)
    codes = sorted(tried)
    trims = [tried[c] for c in codes]
    res["codes"] = codes
    res["trims"] = trims
    es = [t.get("trim_e_ps") for t in trims]
    held = [("fail" not in t) and t.get("held", False) for t in trims]
    res["det"] = detector(codes, es, held)
    z = res["det"]["zero"]
    c_start = int(round(z)) if z is not None else c0
    res["c_start"] = min(max(c_start, 0), 255)
    res["start"] = loop_start(p, band, res["c_start"])
    return res


def verdict(r):
    if "fail" in r:
        return "FAIL: " + r["fail"]
    d = r["det"]
    why = []
    if d["zeros"] != 1:
        why.append(f"{d['zeros']} zeros of P - F over the held codes")
    if d["monotonic"] is None:
        why.append("fewer than two codes held their lock")
    elif d["monotonic"] is not True:
        why.append("P - F not monotonic over the held codes")
    if d["zero"] is not None and not (0 <= d["zero"] <= 255):
        why.append("zero outside the fine-tune range")
    if any("fail" in t for t in r["trims"]):
        why.append("a trim run failed")
    if not r["start"].startswith("ok"):
        why.append("loop start failed")
    return "met" if not why else "FAIL: " + "; ".join(why)


def fmt(x, f="{:.2f}"):
    return "-" if x is None else f.format(x)


def log_span():
    """', made from HH:MM to HH:MM UTC': the times of the sweep's ngspice logs."""
    times = [f.stat().st_mtime for f in BUILD.glob("*/*/*/*.log")] + \
            [f.stat().st_mtime for f in BUILD.glob("*/*/*.log")]
    if not times:
        return ""
    fmt = lambda x: datetime.datetime.fromtimestamp(x, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    return f"; the runs' logs are dated {fmt(min(times))} to {fmt(max(times))} UTC"


def write_doc(results, started):
    lines = [
        "# Nepilo over process, supply and temperature: the detector's zero and the loop's start",
        "",
        "<!-- generated by benches/pvt.py (make pvt); do not edit by hand -->",
        "",
        f"Generated by `{' '.join(['python3', 'benches/pvt.py'] + sys.argv[1:])}` (the command of "
        f"`make pvt`, which runs every simulation afresh) on {started} UTC from the work tree's "
        "circuits; every figure is a schematic simulation. "
        "At each point: the band chosen by the loop bench's rule (oscillator deck, no injection; "
        "the 3.2 GHz code from the band's three points), the trim deck's P - F at three or four DAC codes "
        "of that band, chosen towards its zero (the 3.2 GHz code, 30 codes towards the zero its "
        "P - F points to, then the secant's zero or 30 codes further, and a fourth towards the "
        "zero where the three do not bracket it) "
        "(benches/trim.sp: the loop's circuit with the logic held at one code, "
        f"the windows as the GRO sees them; measured in periods {NPAIR} and {NPAIR + 1}, where the "
        "injection's coupling nodes have not quite settled: at slow the loop bench's pair 9 and "
        "10 read P - F 1.0 ps lower at code 147 and, near 155, about 2.5 ps lower), and the start of the whole loop deck (the logic "
        "co-simulated, operating point and 4 ns) from the code nearest the detector's zero. "
        "Passives, HBT and diodes move with the process corner as the specification's corners do "
        "(ss with wcs, ff with bcs, tt, sf and fs typical). The specification asks, at every point: "
        "one zero of P - F inside the fine-tune range (codes 0 to 255), with a monotonic slope, and "
        "a loop that starts.",
        "",
        "A code 'slips' where the trim deck's tank did not hold its lock (its phase moved by more "
        "than 2 % of an output period over the last reference period): its P - F is not used for the "
        "zero. tfree is the tank's period between injections, tinj the injected cycle (trim deck, "
        "at that code). In brackets after each P - F: the lock state, as the tank's first rising "
        "crossing and the first falling clk1.6 crossing after the reference edge (ps): the "
        "injection acts alike on both half cycles, so the tank has two lock points half an output "
        "period apart, and the divider two states an output period apart; edge_gen_div frames the "
        "windows from the divider's state at the frame code that the framing rule takes from each "
        "trim run's own start run (the second latest of the codes whose window holds the framing "
        "sample). '(op with hints)': the deck's operating point failed, and the "
        "run was made again with .nodeset hints for bias_beta's core and the divider's CML stages "
        "(benches/pvt.py, OP_HINTS); the first run's failure is kept in its folder.",
        "",
        "| point | band | band range (GHz) | 3.2 GHz code | P - F (ps) at code: held or slips | zero (code) | slope (ps/code) | tfree / tinj at the code nearest the zero (ps) | loop start | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        p = r["point"]
        pn = f"{p[0]} {p[1]:.2f} V {p[2]} C"
        if "fail" in r and "band" not in r:
            lines.append(f"| {pn} | - | - | - | - | - | - | - | - | {verdict(r)} |")
            continue
        cells = []
        for c, t in zip(r["codes"], r["trims"]):
            if "fail" in t:
                cells.append(f"{c}: failed ({t['fail'][:60]})")
            else:
                ph = (f" [{t['trim_tank_ph_ps']:.0f}/{t['trim_clk_ph_ps']:.0f}]"
                      if "trim_tank_ph_ps" in t and "trim_clk_ph_ps" in t else "")
                cells.append(f"{c}: {t['trim_e_ps']:+.2f}{ph}" + ("" if t["held"] else " slips")
                             + (" (op with hints)" if t.get("op_hints") else ""))
        d = r["det"]
        near = min(range(len(r["codes"])), key=lambda k: abs(r["codes"][k] - r["c_start"]))
        tn = r["trims"][near]
        tft = "-" if "fail" in tn else f"{tn['trim_tfree_ps']:.3f} / {tn['trim_tinj_ps']:.2f} (code {r['codes'][near]})"
        lines.append(f"| {pn} | {r['band']} | {r['fband'][0] / 1e9:.4f} - {r['fband'][2] / 1e9:.4f} | "
                     f"{r['c0']} | {'; '.join(cells)} | {fmt(d['zero'], '{:.1f}')} | "
                     f"{fmt(d['slope'], '{:.3f}')} | {tft} | {r['start']} | {verdict(r)} |")
    n_bad = sum(1 for r in results if verdict(r) != "met")
    lines += ["", f"{len(results) - n_bad} of {len(results)} points met; run folders under "
              f"build/pvt/POINT/. Simulations: {RUNS['made']} made by this invocation, "
              f"{RUNS['reused']} taken from run folders whose deck, header and cells were the ones "
              "this invocation would have written (`--reuse`)" + log_span() + ".", ""]
    DOC.write_text("\n".join(lines))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("NEPILO_JOBS", "3")))
    ap.add_argument("--only", default="", help="comma-separated point names (default: all)")
    ap.add_argument("--reuse", action="store_true",
                    help="take a run folder's log where its deck is the one this run would write")
    a = ap.parse_args()
    global REUSE
    REUSE = a.reuse
    pts = [p for p in POINTS if not a.only or name(p) in a.only.split(",")]
    if not pts:
        raise SystemExit("pvt: no point selected")
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    global SLOTS
    SLOTS = threading.Semaphore(a.jobs)
    # every point in its own thread; at most --jobs ngspice processes run at once
    with concurrent.futures.ThreadPoolExecutor(len(pts)) as pool:
        results = list(pool.map(point, pts))
    for r in results:
        print(f"{name(r['point'])}: {verdict(r)}", flush=True)
    write_doc(results, started)
    print(f"pvt: wrote {DOC.relative_to(ROOT)}")
    if any(verdict(r) != "met" for r in results):
        raise SystemExit(1)


if __name__ == "__main__":
    main()
