"""Nepilo's command benches 'blocks' and 'loop', at the corner that signoff sets.

    python3 benches/nepilo_bench.py blocks   every block's deck, the tuning curves, the model's
                                             parameters (benches/model_params.py), the model;
                                             at tt also the noise budget (budget/: rj_ps and
                                             its parts, an estimate)
    python3 benches/nepilo_bench.py loop     the decks the model needs, the tuning curves, the
                                             parameters and the model as blocks does, at tt (and
                                             at the PVT sweep's points) the framing's start on
                                             transistors (frame_check: frame_locked), then the whole
                                             transistor loop from the model's settled codes, its
                                             detector's own P - F there as their check, the
                                             device voltages over its locked periods
                                             (worst_vmargin_v, benches/stress.py), and the
                                             model against it
    ... --jobs N                             N simulations at once (default 1, or NEPILO_JOBS)

Every figure printed ("name = number") comes from a simulation of this signoff run at
$SIGNOFF_CORNER (tt by hand), made by this bench itself: the blocks and loop benches take no
run of each other's and keep nothing for a later run, so the loop bench makes its own
block-deck, tuning-sweep and parameter runs and builds its own model. A simulation that
fails, or a figure that can't be measured, ends the bench with a non-zero exit and prints no
value for it. Last it prints cpu_minutes, the user plus system CPU time of every simulation
and model run it made (its cost). By hand, run folders go to build/run/bench.CORNER/.
"""
import concurrent.futures
import json
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(1, str(pathlib.Path(__file__).resolve().parents[1]))
import ngrun  # noqa: E402
import measure  # noqa: E402
import model_params  # noqa: E402
import stress  # noqa: E402
from budget.model import BudgetError  # noqa: E402

ROOT = ngrun.ROOT
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ.get("SIGNOFF_VDD") or ngrun.corner(CORNER)["vdd"])
RUN = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/run" / f"bench.{CORNER}")
# simulations at once: one core a bench by default (signoff runs the corners side by side);
# NEPILO_JOBS or --jobs N sets it
JOBS = int(os.environ.get("NEPILO_JOBS", "1"))
F0 = 3.2e9
N_BANDS = 32

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def figures(log, prefix=""):
    """The 'name = number' lines of an ngspice log whose name starts with prefix."""
    out = {}
    for line in log.splitlines():
        mt = FIGURE.match(line)
        if mt and mt.group(1).startswith(prefix):
            out[mt.group(1)] = float(mt.group(2))
    return out


def say(name, value, fmt="{:.6g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def set_params(deck, **params):
    """The deck with each '.param NAME=value' line given a new value; every NAME must exist."""
    for name, value in params.items():
        pat = re.compile(rf"^(\.param\s+{name}\s*=\s*)\S+", re.M | re.I)
        deck, n = pat.subn(rf"\g<1>{value}", deck)
        if n != 1:
            raise SystemExit(f"nepilo_bench: the deck has {n} lines '.param {name}=', not one")
    return deck


def pool_map(fn, items):
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(fn, items))


# ---- block decks ----------------------------------------------------------------------
def block_decks(only=None):
    """Run every deck in benches/blocks/ (or those named in only) and return {block: {figure: value}}."""
    decks = sorted(d for d in (ROOT / "benches/blocks").glob("*.sp") if only is None or d.stem in only)
    if not decks:
        raise SystemExit("nepilo_bench: no block decks in benches/blocks/")

    def one(deck):
        if deck.stem == "edge_gen_div":
            return deck.stem, edge_gen_div_framed(deck)
        log = ngrun.run(deck.read_text(), RUN / "blocks" / deck.stem, CORNER, deck.stem)
        figs = figures(log, deck.stem + "_")
        if not figs:
            raise SystemExit(f"nepilo_bench: {deck.name} printed no figure")
        return deck.stem, figs

    return dict(pool_map(one, decks))


def edge_gen_div_framed(deck):
    """edge_gen_div's block deck, framed as the logic frames: its codes are the framing rule's
    for a divider chain that counts every clk1.6 cycle from the deck's defined start; where the
    chain's start drops cycles (cml2cmos's AC-coupled first stage starting off its trip point),
    every window comes as many cycles later against the reference and the deck's windows no
    longer come one an interval (it prints no edge_gen_div_diff_ps, or a measure fails). Then
    the deck runs again with the reference, sel and the codes' changes k clk1.6 cycles later
    (.param tshift = k x 625 ps, k = 1 to 15), as the logic's framing steps its code, until
    they do; the deck prints the shift (edge_gen_div_ref_shift_ps). Fails where no shift
    frames it."""
    text = deck.read_text()
    missed = []
    for k in range(16):
        run_dir = RUN / "blocks" / (deck.stem if k == 0 else f"{deck.stem}_shift{k}")
        try:
            log = ngrun.run(set_params(text, tshift=f"{k * 625}p"), run_dir, CORNER, deck.stem)
        except RuntimeError as e:
            if "meas tran" not in str(e):
                raise
            missed.append(f"{k}: a measure failed")
            continue
        figs = figures(log, deck.stem + "_")
        if "edge_gen_div_diff_ps" in figs:
            if k:
                print(f"# edge_gen_div: its windows came one an interval with the reference {k} "
                      f"clk1.6 cycles later ({k * 625} ps; the chain's start dropped cycles); "
                      f"before: {'; '.join(missed)}", flush=True)
            return figs
        missed.append(f"{k}: no window pair")
    raise SystemExit("nepilo_bench: edge_gen_div's deck gave no window one an interval at any "
                     "reference shift of 0 to 15 clk1.6 cycles")


# ---- tuning curves --------------------------------------------------------------------
def sweep_deck(band, vt):
    """The tuning sweep's oscillator deck at one band code and vtune, without injection."""
    base = (ROOT / "benches/blocks/osc_core.sp").read_text()
    return set_params(base, band=band, vt=f"{vt:.6f}", inj=0, tstop="4.0n", tmax=model_params.SWEEP_TMAX)


def osc_freq(band, vt, tag):
    """The oscillator deck's frequency (Hz) at one band code and vtune, without injection."""
    log = ngrun.run(sweep_deck(band, vt), RUN / "tuning" / tag, CORNER, "osc")
    f = figures(log, "osc_core_freq_ghz").get("osc_core_freq_ghz")
    if f is None:
        raise SystemExit(f"nepilo_bench: no frequency for band {band} at vtune {vt:.3f} V")
    return f * 1e9


def tuning(vt_lo, vt_hi):
    """Frequency of every band at vtune low, middle and high: array [band, 3] in Hz."""
    points = [(b, j, vt) for b in range(N_BANDS)
              for j, vt in enumerate((vt_lo, 0.5 * (vt_lo + vt_hi), vt_hi))]
    return np.array(pool_map(lambda p: osc_freq(p[0], p[2], f"b{p[0]:02d}_{p[1]}"),
                             points)).reshape(N_BANDS, 3)


def tuning_figures(f):
    """fmin, fmax, least adjacent-band overlap (%), and each pair's overlap.

    f is [band, 3]: each band's frequency at vtune low, middle and high. A band's span is its
    two ends; a pair's overlap is the span both cover over the difference of their middles."""
    f = np.asarray(f, dtype=float)
    if f.shape != (N_BANDS, 3) or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise measure.MeasureError(f"tuning figures need {N_BANDS} x 3 positive frequencies")
    lo = np.minimum(f[:, 0], f[:, 2])
    hi = np.maximum(f[:, 0], f[:, 2])
    pct = []
    for k in range(N_BANDS - 1):
        common = min(hi[k], hi[k + 1]) - max(lo[k], lo[k + 1])    # negative: a gap
        step = abs(f[k, 1] - f[k + 1, 1])
        if step <= 0:
            raise SystemExit(f"nepilo_bench: bands {k} and {k + 1} have the same mid frequency")
        pct.append(100.0 * common / step)
    return float(lo.min()), float(hi.max()), float(min(pct)), pct


def preset_codes(f, vt_lo, vt_hi, target=F0):
    """The band whose range holds target nearest its middle, and the DAC code for target."""
    best = None
    for b in range(N_BANDS):
        lo, hi = sorted((f[b, 0], f[b, 2]))
        if lo <= target <= hi:
            margin = min(target - lo, hi - target) / (hi - lo)
            if best is None or margin > best[1]:
                best = (b, margin)
    if best is None:
        raise SystemExit("nepilo_bench: no band brackets 3.2 GHz")
    b = best[0]
    vts = np.array([vt_lo, 0.5 * (vt_lo + vt_hi), vt_hi])
    c = np.polyfit(vts, f[b], 2)
    roots = [r.real for r in np.roots(c - np.array([0, 0, target]))
             if abs(r.imag) < 1e-9 and vt_lo - 1e-6 <= r.real <= vt_hi + 1e-6]
    if len(roots) != 1:
        raise SystemExit(f"nepilo_bench: band {b}'s curve does not cross 3.2 GHz once")
    code = int(round((roots[0] - vt_lo) / (vt_hi - vt_lo) * 255))
    # refine: the curve between the three points is not a parabola, so secant steps from runs
    # at the estimate and 8 codes from it, at most three, until the code stops moving
    lsb = (vt_hi - vt_lo) / 255
    pts = [(c, osc_freq(b, vt_lo + c * lsb, f"refine_{c}"))
           for c in (code, code - 8 if code >= 8 else code + 8)]
    for _ in range(3):
        (c1, f1), (c2, f2) = pts[-2], pts[-1]
        if f1 == f2:
            raise SystemExit(f"nepilo_bench: band {b} does not tune near code {c2}")
        code = int(np.clip(round(c2 + (target - f2) * (c2 - c1) / (f2 - f1)), 0, 255))
        if code in (c1, c2):
            break
        pts.append((code, osc_freq(b, vt_lo + code * lsb, f"refine_{code}")))
    f_code = dict(pts).get(code)
    if f_code is not None:
        say("preset_ferr_mhz", (f_code - target) / 1e6)
    return b, code, vt_lo + code * lsb    # the DAC's own voltage at that code


def blocks(only=None, pull=False):
    """The block decks (only those named in only, or every one), the tuning curves, the model's
    parameters and the model. pull: the model's injection pull from two runs of the pull deck
    (benches/pull.sp, the tank side of the loop's circuit; the loop bench); without, the blocks
    bench's model takes the block decks' figures alone (model_params.hand_over)."""
    blk = block_decks(only)
    for name in sorted(blk):
        for fig, value in sorted(blk[name].items()):
            say(fig, value)
    dac = blk.get("dac_r2r8", {})
    if "dac_r2r8_vmin_v" not in dac or "dac_r2r8_vmax_v" not in dac:
        raise SystemExit("nepilo_bench: the DAC deck gave no output range (dac_r2r8_vmin_v, _vmax_v)")
    vt_lo, vt_hi = dac["dac_r2r8_vmin_v"], dac["dac_r2r8_vmax_v"]
    f = tuning(vt_lo, vt_hi)
    fmin, fmax, overlap, pct = tuning_figures(f)
    say("fmin_ghz", fmin / 1e9)
    say("fmax_ghz", fmax / 1e9)
    say("band_overlap_pct", overlap)
    # where no band's range holds 3.2 GHz there is no preset (a band and code where the tank
    # runs at 3.2 GHz): the parameters' runs then take the band and DAC code that the logic's
    # band search ends at before cal_fail (model_params.rail_preset), and the figures of the
    # preset print nothing
    rail = model_params.rail_preset(f, [vt_lo, 0.5 * (vt_lo + vt_hi), vt_hi])
    if rail is None:
        band, code, vt = preset_codes(f, vt_lo, vt_hi)
        say("preset_band", band, "{:d}")
        say("preset_dac", code, "{:d}")
        say("preset_vtune_v", vt)
        preset = {"band": band, "dac": code, "vtune": vt}
    else:
        preset = rail
        print(f"# preset_band, preset_dac, preset_vtune_v, preset_ferr_mhz: none: no band's range "
              f"holds 3.2 GHz ({model_params.RAIL_WORDS[rail['rail']]}: fmin {fmin / 1e9:.5f}, fmax "
              f"{fmax / 1e9:.5f} GHz); the model's parameters take band {rail['band']} at DAC code "
              f"{rail['dac']}, where the logic's band search ends before cal_fail", flush=True)
    (RUN / "tuning.json").write_text(json.dumps({
        "corner": CORNER, "view": ngrun.view(), "vtune_v": [vt_lo, 0.5 * (vt_lo + vt_hi), vt_hi],
        "freq_hz": f.tolist(), "overlap_pct": pct,
        "preset": {"band": preset["band"], "dac": preset["dac"], "vtune_v": preset["vtune"],
                   **({"rail": rail["rail"]} if rail else {})}}, indent=1))
    # the model's parameters from this run (each printed as handed over), then the model
    params, extra = model_params.hand_over(sys.modules[__name__], blk, f,
                                           [vt_lo, 0.5 * (vt_lo + vt_hi), vt_hi], preset, pull)
    cold, binary, kvco = model_params.run_model(sys.modules[__name__], params, extra)
    return blk, preset, {"params": params, "cold": cold, "binary": binary, "extra": extra,
                         "kvco_hz_per_v": kvco}


# ---- the closed loop ------------------------------------------------------------------
T_FIRST = 2e-9            # first rising reference edge, before the lock-point shift
N_REF = 30                # reference edges in the run: lock, step, settle, then 20 periods held
# (the step before edge 5 leaves edges 5 to 9 to settle before the 20 judged periods; at slow
# the loop settled 24.0 ns after the step, a run of 28 edges' deadline being 25 ns)
K_STEP = 5                # the step comes before reference edge K_STEP (edges counted from 0)
N_PRE = 4                 # edges of the start run (lock_start): its pulses at edges 1 to 3
STEP = 31.25e-12          # a tenth of an output period
GAIN = 0x74               # the GAIN register's reset value (rtl/nepilo_ctrl.sv): e x 7 x 2^4


def compile_logic(run_dir, preset):
    """The logic's co-simulation image for this run's preset codes (band, DAC code, frame code
    preset['frame']: PRESET_FRAME, fp's reset value, taken in start mode), as run_dir/ctrl.vvp
    (the name the loop deck gives)."""
    import subprocess
    vvp = run_dir / "ctrl.vvp"
    args = ["iverilog", "-g2012", "-s", "nepilo_cosim", "-o", str(vvp),
            f"-Pnepilo_cosim.PRESET_BAND={preset['band']}",
            f"-Pnepilo_cosim.PRESET_ACC={model_params.acc_preset(preset)}",
            "-Pnepilo_cosim.PRESET_FINE=0",
            f"-Pnepilo_cosim.PRESET_FRAME={preset['frame']}",
            f"-Pnepilo_cosim.GAIN={GAIN}",
            str(ROOT / "benches/cosim/nepilo_cosim.sv")] + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    proc = subprocess.run(args, capture_output=True, text=True)
    if proc.returncode != 0:
        raise RuntimeError("iverilog failed: " + proc.stderr[-2000:])
    return vvp


T_EDGE = 50e-12           # the reference's edge (0 to 100 %; 40 ps from 10 to 90 %)
REF_LINE = re.compile(r"^vref refs 0 pwl\(.*?\)\n", re.M | re.S)


def ref_pwl(n_ref, k_step, step, t_first, t_ref=measure.TREF, t_edge=T_EDGE):
    """The loop deck's reference as one PWL source: n_ref rising edges from t_first, t_ref
    apart, every edge from k_step on (counted from 0) step later, each with its falling edge
    half a period after it; every edge t_edge long and centred on its instant. One source and
    not two in series: two stacked pulse sources stop a long transient at a source breakpoint
    under KLU (docs/failures/inj_pulse-slow-edge.md). Returns the deck's line (with '+'
    continuations; the high level is the deck's {vdd})."""
    if n_ref < 1 or not 0 <= k_step <= n_ref or t_first < t_edge:
        raise ValueError("ref_pwl: n_ref >= 1, 0 <= k_step <= n_ref and t_first >= t_edge")
    pts = [(0.0, "0")]
    for k in range(n_ref):
        tk = t_first + k * t_ref + (step if k >= k_step else 0.0)
        for t, v in ((tk - t_edge / 2, "0"), (tk + t_edge / 2, "{vdd}"),
                     (tk + t_ref / 2 - t_edge / 2, "{vdd}"), (tk + t_ref / 2 + t_edge / 2, "0")):
            if t <= pts[-1][0]:
                raise ValueError("ref_pwl: the edges overlap")
            pts.append((t, v))
    body = [f"{t:.6e} {v}" for t, v in pts]
    lines = ["vref refs 0 pwl(" + " ".join(body[:4])]
    lines += ["+ " + " ".join(body[i:i + 4]) for i in range(4, len(body), 4)]
    return "\n".join(lines) + ")\n"


def loop_deck(vdd, preset, n_ref=N_REF, k_step=K_STEP, step=STEP, t_first=T_FIRST, t_tail=1.5e-9,
              start=None):
    """benches/loop.sp with its .params set: the preset codes, the reference's edges and step
    (its one PWL source written anew for them, ref_pwl), the run's end (t_tail after the last
    edge) and the start (ngrun_ic)."""
    deck = set_params((ROOT / "benches/loop.sp").read_text(),
                      pband=preset["band"], pdac=preset["dac"], tfirst=f"{t_first:.6e}",
                      nstep=k_step, tstep=f"{step:.6e}", nref=n_ref, ttail=f"{t_tail:.4e}",
                      **ngrun_ic(vdd, preset, start))
    deck, n = REF_LINE.subn(lambda _: ref_pwl(n_ref, k_step, step, t_first), deck)
    if n != 1:
        raise SystemExit(f"nepilo_bench: the loop deck has {n} reference lines 'vref refs 0 pwl(', not one")
    # the device-voltage nodes of the run's own netlist (an extracted osc_core names others)
    deck, _ = stress.with_stress(deck, ngrun.netlist_text())
    return deck


def ngrun_ic(vdd, preset, start=None):
    """The start's .params: the tank's kick and vtune at the DAC's voltage for the preset code.
    The deck's header gives the rest of the start (the defined start of the nodes that nothing
    resets among them); inj_pulse_edge has no slow node to set. start is not used (the lock
    point is set by the reference's first edge, t_first)."""
    return {"kick": "0.05", "vtune0": f"{preset['vtune']:.6f}"}


# Starting guesses for the loop deck's operating point (bias_beta's core, cml2cmos's stages, the
# CML divider), used only when the operating point fails without them: at fast, band 20, code 78
# it did (a clean-clone CI run, 2026-12-19). A .nodeset is a guess for the Newton iteration, not a
# condition: where the operating point converges, it is the circuit's own. benches/pvt.py uses
# the same guesses.
OP_HINTS = """
.nodeset v(xnep.xbias.nn)={0.43*vdd} v(xnep.xbias.pg)={0.523*vdd}
.nodeset v(xnep.xdc.xc2c.g1)={0.514*vdd} v(xnep.xdc.xc2c.x)={0.514*vdd} v(xnep.xdc.xc2c.g2)={0.514*vdd}
.nodeset v(xnep.xdc.xc2c.y)={0.514*vdd} v(xnep.xdc.xc2c.z)={0.506*vdd}
.nodeset v(xnep.xdc.xdiv.mp)={vdd-0.45} v(xnep.xdc.xdiv.mn)={vdd-0.02} v(xnep.xdc.d16n)={vdd-0.22}
.nodeset v(xnep.xdc.xdiv.tm)=0.3 v(xnep.xdc.xdiv.ts)=0.3
"""


def with_hints(deck, hints=OP_HINTS):
    """The deck with hints (.nodeset lines; OP_HINTS by default) before its .control block."""
    i = deck.index(".control")
    return deck[:i] + hints.lstrip("\n") + deck[i:]


def solution_nodeset(log):
    """.nodeset lines for every node of the IP (xnep.*) in the 'Initial Transient Solution'
    that an ngspice log prints (branch currents left out): the operating point of a run of the same circuit, as
    the starting guess for another run's. Raises RuntimeError when the log holds no such table."""
    lines = log.splitlines()
    try:
        i = next(k for k, ln in enumerate(lines) if ln.strip() == "Initial Transient Solution")
    except StopIteration:
        raise RuntimeError("the log holds no initial transient solution") from None
    out = []
    for ln in lines[i + 1:]:
        parts = ln.split()
        if not parts:
            if out:
                break
            continue
        # the IP's own nodes only (xnep.*): the bench's sources and bridges fix the others, and
        # KLU refuses a .nodeset on a node that has no diagonal element (one between two
        # voltage sources)
        # and no device-internal node of a compiled model (the resistors' thermal node 'dt')
        if (len(parts) != 2 or not parts[0].startswith("xnep.") or "#" in parts[0]
                or parts[0].endswith(".dt")):
            continue
        try:
            v = float(parts[1])
        except ValueError:
            continue
        if not np.isfinite(v):
            raise RuntimeError(f"the initial transient solution has {parts[1]} at {parts[0]}")
        out.append(f".nodeset v({parts[0]})={v:.6g}")
    if not out:
        raise RuntimeError("the log's initial transient solution lists no node")
    return "\n".join(out) + "\n"


def run_loop(run_dir, preset, guess=None, **deck):
    """Compile the logic, run the loop deck in run_dir, check that the logic ran, and return
    the waveform. Where the deck's operating point fails, it runs once more with .nodeset
    guesses: every node of guess (the log of a run of the same circuit, whose initial solution
    is taken) or, without one, OP_HINTS. The first run's log is kept as loop_op_failed.log and
    the bench says so."""
    run_dir.mkdir(parents=True, exist_ok=True)
    compile_logic(run_dir, preset)
    text = loop_deck(VDD, preset, **deck)
    try:
        ngrun.run(text, run_dir, CORNER, "loop", timeout=3 * 3600)
    except RuntimeError as e:
        if "operating point could not" not in str(e):
            raise
        (run_dir / "loop.log").rename(run_dir / "loop_op_failed.log")
        if guess is None:
            text, source = with_hints(text), "OP_HINTS"
        else:
            # KLU refuses a .nodeset on a node without a diagonal element (the osc_core's vbi,
            # between two of the kit's compiled resistors, at fast); Sparse 1.3 makes one, and
            # gives the loop's waveform as KLU does (loop-runtime.md, try 4)
            if ".options method=trap klu" not in text:
                raise RuntimeError("the loop deck's options line is not '.options method=trap klu'")
            text = with_hints(text.replace(".options method=trap klu", ".options method=trap"),
                              solution_nodeset(guess))
            source = "every node of the start run's initial solution, with Sparse 1.3"
        print(f"# {run_dir.name}: the operating point failed; run again with .nodeset guesses "
              f"({source})", flush=True)
        ngrun.run(text, run_dir, CORNER, "loop", timeout=3 * 3600)
    log = (run_dir / "loop.log").read_text()
    bad = [ln for ln in log.splitlines() if "Unable to open" in ln or "mismatched XSPICE" in ln]
    if bad:
        raise RuntimeError("the co-simulated logic did not run: " + "; ".join(bad[:3]))
    d = measure.read_wrdata(run_dir / "loop.dat")
    if d["v(inj_en)"].max() < VDD / 2:
        raise RuntimeError("the logic never enabled injection: the co-simulation did not run")
    return d


def crossings_near(t, v, t0, t1):
    """Rising and falling zero crossings of v within [t0, t1), merged and sorted."""
    sl = (t >= t0) & (t < t1)
    c = np.concatenate((measure.crossings(t[sl], v[sl], 0.0, "rise"),
                        measure.crossings(t[sl], v[sl], 0.0, "fall")))
    return np.sort(c)


FRAME_M = 12              # the logic's FRAME_M: ff = fp + FRAME_M mod 16
FRAME_START = 2           # the frame code of a start run (any code serves: the rule shifts it)
SCK = "v(xnep.xeg.sck)"   # edge_gen_div's framing sampler clock in the decks' waveforms


def frame_code(t, win, sel, pulse, fp, vdd, sck=None, fs_delay=None, m=FRAME_M, label="frame"):
    """The framing rule on one run of the loop's circuit (the logic's rule): the codes whose
    four-cycle window holds the framing sample are 4 (or 5) consecutive ones, and the rule takes
    the second latest. The sample t_s is edge_gen_div's sampler clock (sck rising) after the
    pulse, or the pulse plus fs_delay where the waveform has no sck. The run's own windows
    give the clk1.6 grid: the window nearest t_s (within 12 ns) whose code is known (sel steady over the
    cycle in which its match was taken: fp with sel high, ff = fp + m with sel low; a post
    window preferred) is shifted by whole clk1.6 cycles (625 ps, one code each,
    measure.frame_rule). Prints the figures as LABEL_*; returns frame_rule's dict with t_s,
    the pulse and the window used."""
    if sck is not None:
        up = measure.crossings(t, sck, vdd / 2, "rise")
        up = up[(up > pulse) & (up < pulse + 1e-9)]
        if up.size == 0:
            raise RuntimeError(f"{label}: no framing sampler clock within 1 ns after the pulse")
        ts = float(up[0])
    elif fs_delay is not None:
        ts = pulse + fs_delay
    else:
        raise RuntimeError(f"{label}: no framing sampler clock and no fs delay")
    opens, closes = measure.windows(t, win, vdd / 2)
    known = []
    for o, c in zip(opens, closes):
        if abs(o - ts) > 12e-9:
            continue
        kind = measure.window_sel(t, sel, o, vdd / 2)
        if kind is not None:
            known.append((0 if kind else 1, abs(o - ts), o, c, fp if kind else (fp + m) % 16, kind))
    if not known:
        raise RuntimeError(f"{label}: no whole window whose code is known")
    # a post window first (its shift is the smallest), then the one nearest t_s
    _, _, o, c, code, kind = min(known)
    rule = measure.frame_rule(o, c, ts, code)
    rule.update(ts_s=ts, pulse_s=pulse, window_s=(float(o), float(c)), window_code=code,
                window_post=bool(kind))
    say(f"{label}_code", rule["frame"], "{:d}")
    say(f"{label}_set_size", len(rule["codes"]), "{:d}")
    say(f"{label}_fs_delay_ps", (ts - pulse) * 1e12)
    say(f"{label}_open_inj_ps", (rule["open_s"] + ts - pulse) * 1e12)
    say(f"{label}_close_inj_ps", (rule["close_s"] + ts - pulse) * 1e12)
    print(f"# {label}: codes holding the sample {rule['codes']} (from the "
          f"{'post' if kind else 'free'} window of code {code}, opening "
          f"{(o - pulse) * 1e9:+.3f} ns from the pulse at {pulse * 1e9:.3f} ns)", flush=True)
    return rule


def lock_start(preset):
    """The start of the loop run, from a short run of the loop deck (N_PRE edges, no step):
    the tank starts free-running from its kick, and the logic injects from edge 1 on, so the
    first pulse meets the tank at a phase that the kick and the reference's first edge set. A
    pulse away from the lock point leaves a charge on the injection switch's coupling
    capacitors that leaks away over about 10 reference periods, and the phase drifts with it
    (docs/failures/loop-slow-drift.md). Here: the time from the tank's last zero crossing
    (either direction: the two lock points) to the pulse, at the last pulse of the short run,
    is the lock point; the same at the first pulse is where the free-running tank met it
    (inj_pulse_edge has no slow node, so its first pulse comes as late after its edge as the
    others). The loop run's reference is moved by their difference (at most a quarter of an
    output period), so that its first pulse comes at the lock point.
    The same run gives the loop's frame code (frame_code, at the last pulse: the framing rule
    on the start run's windows, made at FRAME_START): moving the reference moves the pulse and
    the tank, which the divider follows, together. Returns (t_first, figures, frame rule)."""
    start_preset = dict(preset, frame=FRAME_START)
    d = run_loop(RUN / "loop_start", start_preset, n_ref=N_PRE, k_step=N_PRE, t_tail=3.0e-9)
    t = d["time"]
    tank = d["v(xnep.outp)"] - d["v(xnep.outn)"]
    ref = measure.crossings(t, d["v(ref)"], VDD / 2, "rise")
    inj = measure.crossings(t, d["v(xnep.injg)"], VDD / 2, "rise")
    if ref.size != N_PRE:
        raise RuntimeError(f"the start run has {ref.size} reference edges, not {N_PRE}")
    # one pulse in each period from edge 1 on (the logic enables injection at falling edge 0)
    pulses = [inj[(inj > r) & (inj < r + measure.TREF)] for r in ref]
    if pulses[0].size != 0 or any(p.size != 1 for p in pulses[1:]):
        raise RuntimeError("the start run does not hold one injection pulse a period from edge 1 on")
    half = measure.T0 / 2

    def lead(k):
        """Time from the tank's last zero crossing to the pulse of edge k."""
        p = pulses[k][0]
        c = crossings_near(t, tank, p - 2 * measure.T0, p)
        if c.size < 2:
            raise RuntimeError(f"no tank crossing before the pulse of edge {k}")
        return p - c[-1]

    k_last = N_PRE - 1
    lead_first, lead_lock = lead(1), lead(k_last)
    # moving the reference by shift moves the pulse by shift against the free-running tank
    shift = (lead_lock - lead_first + half / 2) % half - half / 2
    rule = frame_code(t, d["v(xnep.win)"], d["v(sel)"], pulses[k_last][0], FRAME_START, VDD,
                      sck=d.get(SCK), label="loop_start_frame")
    return T_FIRST + shift, {"lead_first_s": lead_first, "lead_lock_s": lead_lock,
                             "shift_s": shift, "delay_s": float(pulses[k_last][0] - ref[k_last])}, rule


def detector_reading(d, ref, n_last=20):
    """The loop's own detector over the last n_last periods: the windows' difference P - F at
    the GRO input (win at half swing) of each pair read at the falling reference edges
    (measure.window_pairs), the DAC code that the logic puts out (its bits 1 ns after the read
    that starts P's interval) and the lock state (the first falling clk1.6 crossing after each
    rising reference edge, as pull_clk_ph_ps). In 290 ns the 5 kHz loop hardly moves its code,
    so this is the detector's reading at the loop's code, in the lock state that the loop took. Returns a dict, or None (and says why) when the waveform
    gives no such reading."""
    t = d["time"]
    last = ref[-(n_last + 1):]
    falls = measure.crossings(t, d["v(ref)"], VDD / 2, "fall")
    reads = falls[falls > last[0] - measure.TREF]
    try:
        pairs = measure.window_pairs(t, d["v(xnep.win)"], d["v(sel)"], reads, VDD / 2)
        clk = measure.first_fall_after(t, d["v(xnep.clk16)"], last[:-1], VDD / 2)
    except measure.MeasureError as e:
        print(f"loop_e: not measured ({e})", flush=True)
        return None
    if not pairs:
        print("loop_e: not measured (no P, F pair in the periods judged)", flush=True)
        return None
    e = np.array([p - f for _, p, f in pairs])
    bits = [f"v(d{i})" for i in range(8)]
    codes = [sum((np.interp(reads[k] + 1e-9, t, d[b]) > VDD / 2) << i for i, b in enumerate(bits))
             for k, _, _ in pairs]
    t16 = 2 * measure.T0
    ph = clk % t16
    # the mean of a phase modulo one clk1.6 period, about its first value
    clk_ph = float((ph[0] + np.mean((ph - ph[0] + t16 / 2) % t16 - t16 / 2)) % t16)
    out = {"e_s": float(e.mean()), "e_pp_s": float(np.ptp(e)), "pairs": len(pairs),
           "code_mean": float(np.mean(codes)), "clk_ph_s": clk_ph}
    say("loop_e_ps", out["e_s"] * 1e12)
    say("loop_e_pp_ps", out["e_pp_s"] * 1e12)
    say("loop_e_pairs", out["pairs"], "{:d}")
    say("loop_dac_mean", out["code_mean"])
    say("loop_clk_ph_ps", clk_ph * 1e12)
    return out


def detector_zero(reading, known):
    """The DAC code where the detector reads P - F = 0, in the loop's lock state: the secant
    through the loop's own reading (detector_reading) and the pull deck's point in the same
    state nearest it (known: {code: pull figures}, the model's two pull points, their
    pull_e_ps: the spans on clk1.6 plus edge_gen_div's det_offset_s, the detector as the model
    takes it). P - F rises with the code. Returns (code, pull code used), or None (and says
    why)."""
    if reading is None:
        print("detector_zero: not measured (no detector reading of the loop)", flush=True)
        return None
    here = {"pull_clk_ph_ps": reading["clk_ph_s"] * 1e12}
    same = [c for c in known if model_params.same_state(known[c], here)
            and abs(c - reading["code_mean"]) >= 0.5]
    if not same:
        pts = ", ".join(f"code {c} at {known[c]['pull_clk_ph_ps']:.1f} ps" for c in sorted(known))
        print(f"detector_zero: not measured (no pull point in the loop's lock state, clk1.6 phase "
              f"{reading['clk_ph_s'] * 1e12:.1f} ps; the points: {pts or 'none'})", flush=True)
        return None
    c1 = min(same, key=lambda c: abs(c - reading["code_mean"]))
    e1 = known[c1]["pull_e_ps"] * 1e-12
    c2, e2 = reading["code_mean"], reading["e_s"]
    if (e2 - e1) * (c2 - c1) <= 0:
        print(f"detector_zero: not measured (P - F does not rise from code {c1} to the loop's "
              f"{c2:.2f}: {e1 * 1e12:+.3f} and {e2 * 1e12:+.3f} ps)", flush=True)
        return None
    return float(c2 - e2 * (c2 - c1) / (e2 - e1)), c1


def device_voltage(t0, t1, n_list=6):
    """worst_vmargin_v over t0..t1 (the locked periods) from the loop run's stress.dat: every
    MOSFET of the blocks that the tank reaches (benches/stress.py), its |Vgs|, |Vgd| and |Vds|
    against 1.65 V. Prints the figure, the device and its terminal pair, and the n_list least
    margins; returns them."""
    owners = {}
    devs = stress.loop_devices((ROOT / "benches/loop.sp").read_text(), ngrun.netlist_text(),
                               owners=owners)
    v = measure.read_wrdata(RUN / "loop" / "stress.dat")
    worst, rows = measure.worst_vmargin(v["time"], v, [(n, *(f"v({x})" if x != "0" else "0"
                                                            for x in ns)) for n, *ns in devs],
                                        t0, t1)
    say("worst_vmargin_v", worst[0])
    # the least margin of each block that the tank reaches (vmargin_BLOCK_v), its device in a comment
    by_block = measure.worst_by_block(rows, owners, stress.STRESS_BLOCKS)
    for b in stress.STRESS_BLOCKS:
        r = by_block[b]
        say(f"vmargin_{b}_v", r[0])
        print(f"# device_voltage: {b}: {r[1]} |V{r[2]}| {r[3]:.4f} V", flush=True)
    for r in rows[:n_list]:
        print(f"# device_voltage: {r[1]} |V{r[2]}| {r[3]:.4f} V at {r[4] * 1e9:.4f} ns: margin "
              f"{r[0]:+.4f} V", flush=True)
    print(f"# device_voltage: {len(rows)} MOSFETs of {', '.join(stress.STRESS_BLOCKS)} over "
          f"{t0 * 1e9:.3f} to {t1 * 1e9:.3f} ns (the lock criterion's 20 periods)", flush=True)
    return {"margin_v": worst[0], "device": worst[1], "pair": worst[2], "peak_v": worst[3],
            "t_s": worst[4], "n_devices": len(rows),
            "by_block": {b: dict(zip(("margin_v", "device", "pair", "peak_v", "t_s"), r))
                         for b, r in by_block.items()},
            "least": [dict(zip(("margin_v", "device", "pair", "peak_v", "t_s"), r))
                      for r in rows[:n_list]]}


def swing(d, t0, t1):
    """The swing and the currents that set it over t0..t1 (the lock criterion's 20 periods),
    printed whether or not the loop locked: the tank's differential peak each half-cycle (the
    input of div_cml2 and cml_buf), div_cml2's differential output (cml2cmos's input) from
    stress.dat, cml2cmos's output levels, and bias_beta's three outputs and osc_core's tail
    from currents.dat (benches/stress.py, CURRENTS). A figure that can't be measured is said
    so and left out (a tank that does not swing has no peak)."""
    out = {}
    t = d["time"]
    s = measure.read_wrdata(RUN / "loop" / "stress.dat")
    for name, tt, v in (("tank_peak", t, d["v(xnep.outp)"] - d["v(xnep.outn)"]),
                        ("div16_peak", s["time"], s["v(xnep.xdc.d16p)"] - s["v(xnep.xdc.d16n)"])):
        try:
            mean, least, most = measure.half_cycle_peaks(tt, v, t0, t1)
        except measure.MeasureError as e:
            print(f"{name}: not measured ({e})", flush=True)
            continue
        say(f"{name}_mv", mean * 1e3)
        say(f"{name}_min_mv", least * 1e3)
        say(f"{name}_max_mv", most * 1e3)
        out[name] = {"mean_v": mean, "min_v": least, "max_v": most}
    sl = (t >= t0) & (t <= t1)
    say("clk16_min_v", float(d["v(xnep.clk16)"][sl].min()))
    say("clk16_max_v", float(d["v(xnep.clk16)"][sl].max()))
    c = measure.read_wrdata(RUN / "loop" / "currents.dat")
    for label, vec in stress.current_vectors((ROOT / "benches/loop.sp").read_text(), ngrun.netlist_text()):
        if vec not in c:
            raise RuntimeError(f"currents.dat has no {vec}")
        tc = c["time"]
        sc = (tc >= t0) & (tc <= t1)
        i = float(np.trapezoid(np.abs(c[vec][sc]), tc[sc]) / (tc[sc][-1] - tc[sc][0]))
        say(f"{label}_ua", i * 1e6)
        out[label + "_a"] = i
    return out


def loop(blk, preset, started=None):
    """The transistor loop from preset (band, dac, vtune): its start run (lock_start, or
    started, a result of it already made in RUN / loop_start), then the loop run, its figures
    printed and written to loop.json."""
    t_first, start, rule = started or lock_start(preset)
    say("loop_start_shift_ps", start["shift_s"] * 1e12)
    preset = dict(preset, frame=rule["frame"])
    say("loop_frame_code", preset["frame"], "{:d}")
    d = run_loop(RUN / "loop", preset, guess=(RUN / "loop_start/loop.log").read_text(),
                 t_first=t_first)
    t = d["time"]
    ref = measure.crossings(t, d["v(ref)"], VDD / 2, "rise")
    vout = d["v(outbp)"] - d["v(outbn)"]
    out = measure.crossings(t, vout, 0.0, "rise")
    out_fall = measure.crossings(t, vout, 0.0, "fall")
    if ref.size != N_REF:
        raise RuntimeError(f"{ref.size} reference edges in the run, not {N_REF}")
    locked, counts, pp = measure.lock(out, ref, n_last=20)
    say("locked", locked, "{:d}")
    say("loop_phase_pp_ps", pp * 1e12)
    say("loop_cycles_min", int(counts.min()), "{:d}")
    say("loop_cycles_max", int(counts.max()), "{:d}")
    t_step = t_first + K_STEP * measure.TREF - measure.TREF / 2
    ph = measure.phase_at_ref(out, ref)
    result = {"corner": CORNER, "view": ngrun.view(), "preset": preset, "ref_s": ref.tolist(), "phase_s": ph.tolist(),
              "t_step_s": t_step, "k_step": K_STEP, "t_first_s": t_first, "start": start,
              "start_frame": rule, "counts": counts.tolist(), "locked": locked}
    result["detector"] = detector_reading(d, ref)
    # the framing rule on the loop's own last pulse, with the frame code it ran at: the code
    # that the logic's framing would take there (a check that the start run's code held)
    inj = measure.crossings(t, d["v(xnep.injg)"], VDD / 2, "rise")
    try:
        end = frame_code(t, d["v(xnep.win)"], d["v(sel)"], float(inj[inj > ref[-2]][0]),
                         preset["frame"], VDD, sck=d.get(SCK), label="loop_end_frame")
    except (RuntimeError, measure.MeasureError, IndexError) as e:
        print(f"loop_end_frame: not measured ({e})", flush=True)
        end = None
    result["end_frame"] = end
    result["swing"] = swing(d, ref[-21], ref[-1])
    if locked:
        lp, lp_half = measure.lock_point(ph[-20:])
        say("lock_point_ps", lp * 1e12)
        say("lock_point_half", lp_half, "{:d}")
        result["lock_point"] = {"phase_s": lp, "near": "T0/2" if lp_half else "0"}
        dj, dj_rise, dj_fall = measure.dj_pp(out, out_fall, ref, n_last=10)
        say("dj_rise_pp_ps", dj_rise * 1e12)
        say("dj_fall_pp_ps", dj_fall * 1e12)
        say("dj_pp_ps", dj * 1e12)
        perr, _ = measure.period_err(out, ref, n_last=20)
        say("period_err_ps", perr * 1e12)
        result["period_err_s"] = perr
        t0 = ref[-17]
        say("spur_dbc", measure.spur_dbc(t, vout, t0, 16))
        say("power_mw", measure.mean_power(t, d["i(vdd)"], VDD, ref[-21], ref[-1]) * 1e3)
        result["device_voltage"] = device_voltage(ref[-21], ref[-1])
        # phase is output less reference, so the output's own shift is the change plus the
        # step; before the step only its last edge counts (the earlier ones are the start)
        ts, shift = measure.settling(ref, ph, t_step, STEP, n_before=1)
        if t_step + ts > ref[-21]:
            raise measure.MeasureError("the step had not settled when the 20 periods judged began")
        say("loop_settle_ns", ts * 1e9)
        say("loop_out_shift_ps", (shift + STEP) * 1e12)
        result.update(settle_s=ts, out_shift_s=shift + STEP)
        # the step's slow part: the pulses that meet the tank off the lock point after the step
        # charge the injection switch's coupling capacitors, and the phase follows their decay
        # (docs/failures/loop-slow-drift.md); fitted from the second edge after the step on
        try:
            c, a, tau = measure.slow_tail(ph, K_STEP + 2)
        except measure.MeasureError as e:
            print(f"loop_tail: not measured ({e})", flush=True)
            result.update(tail=None)
        else:
            say("loop_tail_ps", a * 1e12)
            say("loop_tail_ns", tau * 1e9)
            # what the last edges' mean (the settled phase above) still lacks of the fit's end
            say("loop_tail_left_ps", (c - ph[-5:].mean()) * 1e12)
            result.update(tail={"from_edge": K_STEP + 2, "tail_s": a, "tau_s": tau,
                                "settled_fit_s": c, "left_s": c - float(ph[-5:].mean())})
    (RUN / "loop.json").write_text(json.dumps(result, indent=1))


# ---- the framing's start on transistors (row frame_lock) -------------------------------
# FRAME holds the loop off, so the tank must injection-lock at the DAC code with which FRAME is
# entered. The row's check: the pull deck (the tank side of the loop's circuit, injection on
# from falling reference edge 0, the real DAC at the code; benches/pull.sp) at that code, long
# enough to tell pulling in from slipping, locked by the specification's criterion over its last
# FRAME_LAST periods. The code is the model's: its cold start runs the logic (rtl/) around this
# run's transistor figures, and the logic's DAC search (rtl/band_search.sv) decides each probe
# by a count of div_clk over SEARCH_WIN reference periods against SEARCH_N, within one count:
# the code it ends at read slow (its frequency below the count SEARCH_N's, F0 SEARCH_N /
# SEARCH_WIN) and the code above it fast (above the count SEARCH_N - 1's, F0), so the code lies
# between those two frequencies to within one code, and the check runs at the two codes where
# the model's curve (this run's tuning sweep and dense points) gives them: the tank must lock at
# both.
# run at tt and at every point of the PVT sweep (benches/pvt.py names its points otherwise);
# not at CI's slow and fast corners, whose rows do not take it, to keep CI's time
FRAME_CHECK_SKIP = ("slow", "fast")
FRAME_NPAIR = 16          # the pull deck's length: (2 + 10 x 16) ns + 10.6 ns, 17 pulses
FRAME_LAST = 10           # the periods judged, the run's last
SEARCH_WIN = 1024         # rtl/band_search.sv's WIN
SEARCH_N = 1025           # rtl/band_search.sv's N_DAC (None: the logic has no DAC search)


def frame_codes(params, band, entry_dac, n_target=SEARCH_N, win=SEARCH_WIN):
    """The DAC codes that the row frame_lock checks: without a DAC search (n_target None) the
    code FRAME is entered with; with one, the codes nearest the model's curve's frequencies
    F0 (n_target - 1) / win and F0 n_target / win (the search's bounds, a count within),
    each clamped to the DAC's range (a flat end past the curve's reach is its end code).
    Returns a sorted list of distinct codes."""
    if n_target is None:
        return [int(entry_dac)]
    pts = model_params.params_curve(params, band)
    lo, hi = params["vtune_lo_v"], params["vtune_hi_v"]
    codes = set()
    for n in (n_target - 1, n_target):
        v, _ = model_params.vtune_or_rail(pts, F0 * n / win)
        codes.add(int(np.clip(round((v - lo) / (hi - lo) * 255), 0, 255)))
    return sorted(codes)


def frame_run(band, code, vt, tag):
    """The pull deck at band and code for FRAME_NPAIR periods: (locked over the last FRAME_LAST
    periods, their cycle counts, the phase's peak to peak, the mean tank period over them)."""
    base = (ROOT / "benches/pull.sp").read_text()
    deck = set_params(base, band=band, code=code, vt=f"{vt:.6f}", npair=FRAME_NPAIR)
    run_dir = RUN / "frame" / tag
    ngrun.run(deck, run_dir, CORNER, "pull")
    d = measure.read_wrdata(run_dir / "pull.dat")
    t = d["time"]
    ref = measure.crossings(t, d["v(ref)"], VDD / 2, "rise")
    up = measure.crossings(t, d["v(outp)"] - d["v(outn)"], 0.0, "rise")
    if ref.size != FRAME_NPAIR + 2:
        raise RuntimeError(f"the framing check's run has {ref.size} reference edges, not {FRAME_NPAIR + 2}")
    # judged between reference edges moved half an output period from the tank's crossings
    # (a locked tank's crossing can lie within a few ps of the edge)
    ref = ref + measure.mid_shift(up, ref, FRAME_LAST)
    locked, counts, pp = measure.lock(up, ref, n_last=FRAME_LAST)
    last = up[(up >= ref[-FRAME_LAST - 1]) & (up < ref[-1])]
    return locked, counts, pp, float(np.mean(np.diff(last)))


def frame_check(model):
    """The row frame_lock's figure frame_locked (1: the tank locks at every code of
    frame_codes) from the model's cold start (its FRAME entry: frame_in_band, frame_in_dac),
    with each run's figures printed."""
    cold, params = model["cold"], model["params"]
    band, entry = int(cold.get("frame_in_band", -1)), int(cold.get("frame_in_dac", -1))
    if band < 0 or entry < 0:
        print("frame_locked: not measured (the model's cold start never entered FRAME)", flush=True)
        return None
    codes = frame_codes(params, band, entry)
    lo, hi = params["vtune_lo_v"], params["vtune_hi_v"]
    pts = model_params.params_curve(params, band)
    say("frame_check_band", band, "{:d}")
    say("frame_check_entry_dac", entry, "{:d}")
    runs = pool_map(lambda c: frame_run(band, c, lo + c * (hi - lo) / 255, f"b{band:02d}_c{c:03d}"), codes)
    ok = 1
    for c, (locked, counts, pp, tmean) in zip(codes, runs):
        f_free = model_params.curve_at(pts, lo + c * (hi - lo) / 255)
        say(f"frame_code_{c:03d}_locked", locked, "{:d}")
        say(f"frame_code_{c:03d}_offset_mhz", (f_free - F0) / 1e6)
        say(f"frame_code_{c:03d}_period_ps", tmean * 1e12)
        say(f"frame_code_{c:03d}_phase_pp_ps", pp * 1e12)
        print(f"# frame_check: band {band}, DAC code {c} (model curve {(f_free - F0) / 1e6:+.2f} MHz "
              f"free-running): cycles per period over the last {FRAME_LAST}: "
              f"{' '.join(str(int(n)) for n in counts)}; {'locked' if locked else 'not locked'}", flush=True)
        ok &= int(locked)
    say("frame_locked", ok, "{:d}")
    return ok


# ---- the tuning loop's gain on transistors (row loop_bandwidth) --------------------------
# The loop's gain is the pair's P - F against the DAC code where the loop settles: the pull deck
# (the tank side of the loop's circuit, injection on, the real DAC) at LOOP_BW_STEP codes either
# side of the model's settled code, each locked, in one lock state. P - F = 32 (T0 - T_b) in
# lock, so a code's step in P - F is 32 / f0^2 times its step in the tank's frequency between
# pulses: the DAC's step in frequency with injection on, which the loop's bandwidth takes
# (budget/model.py, loop_bandwidth) with this run's TDC step and the logic's GAIN.
LOOP_BW_CORNERS = ("tt",)
LOOP_BW_STEP = 4


def loop_bw_check(blk, params, preset):
    """The transistors' loop gain and bandwidth at the model's settled band and code (preset),
    from two pull-deck runs LOOP_BW_STEP codes either side; its figures printed (loop_bw_khz)."""
    from budget.model import loop_bandwidth
    win = model_params.window_params(blk["edge_gen_div"])
    lo, hi = params["vtune_lo_v"], params["vtune_hi_v"]
    c0 = int(preset["dac"]) + (1 if preset.get("frac", 0.0) >= 0.5 else 0)
    codes = [int(np.clip(c0 - LOOP_BW_STEP, 0, 255)), int(np.clip(c0 + LOOP_BW_STEP, 0, 255))]
    runs = pool_map(lambda c: model_params.pull_run(sys.modules[__name__], preset["band"], c,
                                                    lo + c * (hi - lo) / 255, f"loop_bw_{c:03d}", win), codes)
    for c, r in zip(codes, runs):
        if abs(r["pull_drift_ps"]) >= 6.25:
            print(f"loop_bw_khz: not measured (the pull run at code {c} is not locked: drift "
                  f"{r['pull_drift_ps']:.2f} ps a period)", flush=True)
            return None
    if not model_params.same_state(runs[0], runs[1]):
        print("loop_bw_khz: not measured (the two pull runs are in different lock states)", flush=True)
        return None
    slope = (runs[1]["pull_span_e_ps"] - runs[0]["pull_span_e_ps"]) * 1e-12 / (codes[1] - codes[0])
    kdac = slope * F0 ** 2 / 32
    say("loop_bw_codes", codes[0], "{:d}")
    say("loop_bw_codes_hi", codes[1], "{:d}")
    say("loop_gain_ps_per_code", slope * 1e12)
    say("loop_kdac_khz_per_code", kdac / 1e3)
    if kdac <= 0:
        print("loop_bw_khz: not measured (P - F does not rise with the code there)", flush=True)
        return None
    bw = loop_bandwidth(kdac, blk["gro_tdc"]["gro_tdc_fit_lsb_ps"] * 1e-12, GAIN)
    say("loop_bw_khz", bw / 1e3)
    return bw


# the decks whose figures the model needs (the loop bench runs these, not every block's)
MODEL_DECKS = ("dac_r2r8", "gro_tdc", "edge_gen_div", "inj_pulse_edge")


def model_against_loop(model, preset):
    """The model rows: the model's step case from the transistor loop's preset, with the same
    step at the same reference edge, against the transistors' settling and shift (loop.json)."""
    result = json.loads((RUN / "loop.json").read_text())
    if not result.get("locked") or result.get("settle_s") is None:
        # the transistors gave no settling: the model rows get no figure (signoff: not measured)
        print("nepilo_bench: the transistor loop did not lock and settle: no model-against-"
              "transistors figures", file=sys.stderr, flush=True)
        return
    figs = model_params.run_step(sys.modules[__name__], model["binary"], model["params"], preset,
                                 k_step=K_STEP, step=STEP, n_ref=N_REF, gain=GAIN)
    cmp = model_params.compare_step(figs, result)
    for name in ("model_settle_ns", "loop_settle_ns", "settle_err_pct",
                 "model_shift_ps", "loop_shift_ps", "phase_err_pct"):
        say(name, cmp[name])
    result["model"] = {"figures": figs, "comparison": cmp}
    (RUN / "loop.json").write_text(json.dumps(result, indent=1))


def main(argv):
    global JOBS
    if len(argv) == 4 and argv[2] == "--jobs" and argv[3].isdigit() and int(argv[3]) >= 1:
        JOBS = int(argv[3])
        argv = argv[:2]
    if len(argv) != 2 or argv[1] not in ("blocks", "loop"):
        raise SystemExit(__doc__)
    RUN.mkdir(parents=True, exist_ok=True)
    # the loop bench measures the tuning curves and the figures the model needs as blocks
    # does, without the other blocks' decks (the blocks bench runs those), to keep its time down
    blk, preset, model = (blocks(pull=True) if argv[1] == "blocks"
                          else blocks(MODEL_DECKS, pull=True))
    if argv[1] == "blocks" and CORNER == "tt" and preset.get("rail"):
        print("# rj_ps and the budget's figures: not measured: the noise budget is taken at the "
              "preset (a band and DAC code where the tank runs at 3.2 GHz), and no band's range "
              "holds 3.2 GHz", flush=True)
    elif argv[1] == "blocks" and CORNER == "tt":
        # the noise budget (row random_jitter, at tt only) from this run's figures and its own
        # short simulations (budget/): an estimate, on this run's netlist
        import budget.run
        # the oscillator's gain where the loop settles (the model's settled band and code, the
        # slope of its band's line there through the dense points, times 1 + inj_pull_slope:
        # with injection on the tank moves that share of it), the loop's own operating point
        par = model["params"]
        kv = model["kvco_hz_per_v"] * (1.0 + par["inj_pull_slope"])
        say("budget_kvco_mhz_per_v", kv / 1e6)
        budget.run.budget(sys.modules[__name__], blk, preset, par, kv)
    if argv[1] == "loop" and CORNER not in FRAME_CHECK_SKIP:
        frame_check(model)
    if argv[1] == "loop":
        # the transistor loop starts from the model's settled codes; its own detector's P - F
        # there, with the pull deck's point of the same lock state that the model's pull was
        # measured from, gives the detector's zero: the check of the model's code
        preset = model_params.model_preset(model["params"], model["cold"])
        known = model_params.pull_points(model["extra"], preset["band"])
        # the code with its fraction: the accumulator's preset (model_params.acc_preset), the
        # start's vtune and the model's step case all start from code + fraction
        loop_preset = {k: preset[k] for k in ("band", "dac", "frac", "vtune")}
        if CORNER in LOOP_BW_CORNERS:
            loop_bw_check(blk, model["params"], loop_preset)
        loop(blk, loop_preset)
        reading = json.loads((RUN / "loop.json").read_text()).get("detector")
        zero = detector_zero(reading, known)
        if zero is not None:
            say("detector_zero_code", zero[0])
            say("detector_zero_from_pull_code", zero[1], "{:d}")
            say("preset_zero_diff_codes", preset["dac"] + preset["frac"] - zero[0])
        model_against_loop(model, loop_preset)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RuntimeError, measure.MeasureError, BudgetError, stress.StressError) as e:
        raise SystemExit(f"nepilo_bench: {e}")
    finally:
        # the bench's cost, printed whether or not it ended well
        say("cpu_minutes", ngrun.cpu_minutes(), "{:.3f}")
