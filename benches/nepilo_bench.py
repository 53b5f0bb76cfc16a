"""Nepilo's command benches 'blocks' and 'loop', at the corner that signoff sets.

    python3 benches/nepilo_bench.py blocks   every block's deck, the tuning curves, the model's
                                             parameters (benches/model_params.py), the model
    python3 benches/nepilo_bench.py loop     the decks the model needs, the tuning curves, the
                                             parameters and the model as blocks does, then the whole
                                             transistor loop from the model's settled codes (the trim
                                             deck as their check) and the model against it
    ... --jobs N                             N simulations at once (default 1, or NEPILO_JOBS);
                                             with 2 or more the loop bench runs its trim check
                                             beside the transistor loop

Every figure printed ("name = number") comes from a simulation of this run at
$SIGNOFF_CORNER (tt by hand); nothing is cached or shared between runs. A simulation that
fails, or a figure that can't be measured, ends the bench with a non-zero exit and prints
no value for it. By hand, run folders go to build/run/bench.CORNER/.
"""
import concurrent.futures
import json
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngrun  # noqa: E402
import measure  # noqa: E402
import model_params  # noqa: E402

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
        log = ngrun.run(deck.read_text(), RUN / "blocks" / deck.stem, CORNER, deck.stem)
        figs = figures(log, deck.stem + "_")
        if not figs:
            raise SystemExit(f"nepilo_bench: {deck.name} printed no figure")
        return deck.stem, figs

    return dict(pool_map(one, decks))


# ---- tuning curves --------------------------------------------------------------------
def osc_freq(band, vt, tag):
    """The oscillator deck's frequency (Hz) at one band code and vtune, without injection."""
    base = (ROOT / "benches/blocks/osc_core.sp").read_text()
    deck = set_params(base, band=band, vt=f"{vt:.6f}", inj=0, tstop="4.0n")
    log = ngrun.run(deck, RUN / "tuning" / tag, CORNER, "osc")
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


TRIM_RUNS = 6        # trim deck runs at most
TRIM_TOL_PS = 0.5    # |P - F| that ends the search
TRIM_CHECK_RUNS = 2  # the loop bench's check of the model's code: runs of its own at most


def same_lock_state(a, b):
    """Two trim runs in the same lock state: their first falling clk1.6 edges after the
    reference edge within a quarter of a clk1.6 period (mod one period). The tank has two lock
    points half an output period apart and the divider two states an output period apart, so
    the states are 156 ps apart in clk1.6 phase; P - F is a different curve in each."""
    t16 = 2 * measure.T0
    d = (a["trim_clk_ph_ps"] - b["trim_clk_ph_ps"]) * 1e-12 % t16
    return min(d, t16 - d) < t16 / 8


def next_trim_code(runs, last):
    """The next code to try: a secant step through the two runs in the last run's lock state
    nearest their zero, or, with one run in that state, 8 codes towards its zero (P - F
    rises with the code)."""
    same = sorted((c for c in runs if same_lock_state(runs[c], runs[last])),
                  key=lambda c: abs(runs[c]["trim_e_ps"]))
    e_last = runs[last]["trim_e_ps"]
    if len(same) >= 2:
        c1, c2 = same[:2]
        e1, e2 = runs[c1]["trim_e_ps"], runs[c2]["trim_e_ps"]
        if e1 != e2 and (e2 - e1) * (c2 - c1) > 0:
            return int(np.clip(round(c2 - e2 * (c2 - c1) / (e2 - e1)), 0, 255))
    return int(np.clip(last + (8 if e_last < 0 else -8), 0, 255))


def trim(preset, vt_lo, vt_hi, known=None, new_runs=TRIM_RUNS):
    """The DAC code of the preset band where the windows' difference P - F is 0 (benches/trim.sp:
    the loop's own circuit with the logic held at one code and the loop's start, measured after
    the injection's coupling nodes have settled, the windows as the GRO sees them): the code at
    which the loop, started there, stays. Each run also gives the lock state that the start
    led to; the search steps within the state of its last run (next_trim_code), at most
    TRIM_RUNS runs, and takes the held run with the least |P - F|. The deck must hold its lock
    at the chosen code. known: runs of the same deck and band already made in this run ({code:
    figures}, the model's two pull points), which the search uses as its own; new_runs: at most
    that many runs of its own."""
    base = (ROOT / "benches/trim.sp").read_text()
    lsb = (vt_hi - vt_lo) / 255
    runs = {}
    for c, figs in (known or {}).items():
        if all(n in figs for n in ("trim_e_ps", "trim_drift_ps", "trim_clk_ph_ps")):
            runs[int(c)] = dict(figs)
    n_known = len(runs)
    need = ("trim_e_ps", "trim_e_prev_ps", "trim_tfree_ps", "trim_tinj_ps", "trim_drift_ps",
            "trim_tank_ph_ps", "trim_clk_ph_ps")

    def held(c):
        return abs(runs[c]["trim_drift_ps"]) <= 0.02 * measure.T0 * 1e12

    def one(code):
        deck = set_params(base, band=preset["band"], code=code, vt=f"{vt_lo + code * lsb:.6f}")
        log = ngrun.run(deck, RUN / "trim" / f"c{code:03d}", CORNER, "trim")
        figs = figures(log, "trim_")
        missing = [n for n in need if n not in figs]
        if missing:
            raise SystemExit(f"nepilo_bench: the trim deck gave no {', '.join(missing)} at code {code}")
        runs[code] = figs
        print(f"# trim code {code}: P - F {figs['trim_e_ps']:+.3f} ps, tank phase "
              f"{figs['trim_tank_ph_ps']:.1f} ps, clk1.6 phase {figs['trim_clk_ph_ps']:.1f} ps, "
              f"drift {figs['trim_drift_ps']:+.2f} ps", flush=True)

    c0 = preset["dac"]
    if c0 not in runs:
        one(c0)
    last = c0
    while (len(runs) - n_known < new_runs
           and not (held(last) and abs(runs[last]["trim_e_ps"]) <= TRIM_TOL_PS)):
        code = next_trim_code(runs, last)
        if code in runs:
            code = int(np.clip(code + (1 if runs[last]["trim_e_ps"] < 0 else -1), 0, 255))
            if code in runs:
                break
        one(code)
        last = code
    ok = [c for c in runs if held(c)]
    if not ok:
        raise SystemExit("nepilo_bench: the trim deck's tank held its lock at no code it tried")
    code = min(ok, key=lambda c: abs(runs[c]["trim_e_ps"]))
    figs = runs[code]
    say("trim_runs", len(runs) - n_known, "{:d}")
    say("trim_dac", code, "{:d}")
    for name in need:
        say(name, figs[name])
    return dict(preset, dac=code, vtune=vt_lo + code * lsb)


def blocks(only=None):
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
    band, code, vt = preset_codes(f, vt_lo, vt_hi)
    say("preset_band", band, "{:d}")
    say("preset_dac", code, "{:d}")
    say("preset_vtune_v", vt)
    (RUN / "tuning.json").write_text(json.dumps({
        "corner": CORNER, "vtune_v": [vt_lo, 0.5 * (vt_lo + vt_hi), vt_hi],
        "freq_hz": f.tolist(), "overlap_pct": pct,
        "preset": {"band": band, "dac": code, "vtune_v": vt}}, indent=1))
    # the model's parameters from this run (each printed as handed over), then the model
    preset = {"band": band, "dac": code, "vtune": vt}
    params, extra = model_params.hand_over(sys.modules[__name__], blk, f,
                                           [vt_lo, 0.5 * (vt_lo + vt_hi), vt_hi], preset)
    cold, binary = model_params.run_model(sys.modules[__name__], params, extra)
    return blk, preset, {"params": params, "cold": cold, "binary": binary, "extra": extra}


# ---- the closed loop ------------------------------------------------------------------
T_FIRST = 2e-9            # first rising reference edge, before the lock-point shift
N_REF = 28                # reference edges in the run: lock, step, settle, then 20 periods held
K_STEP = 5                # the step comes before reference edge K_STEP (edges counted from 0)
N_PRE = 4                 # edges of the start run (lock_start): its pulses at edges 1 to 3
STEP = 31.25e-12          # a tenth of an output period
GAIN = 8                  # the loop-gain shift (5 kHz)


def compile_logic(run_dir, preset):
    """The logic's co-simulation image for this run's preset codes, as run_dir/ctrl.vvp (the
    name the loop deck gives)."""
    import subprocess
    vvp = run_dir / "ctrl.vvp"
    args = ["iverilog", "-g2012", "-s", "nepilo_cosim", "-o", str(vvp),
            f"-Pnepilo_cosim.PRESET_BAND={preset['band']}",
            f"-Pnepilo_cosim.PRESET_ACC={preset['dac'] << 12}",
            "-Pnepilo_cosim.PRESET_FINE=0",
            f"-Pnepilo_cosim.GAIN={GAIN}",
            str(ROOT / "benches/cosim/nepilo_cosim.sv")] + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    proc = subprocess.run(args, capture_output=True, text=True)
    if proc.returncode != 0:
        raise RuntimeError("iverilog failed: " + proc.stderr[-2000:])
    return vvp


def loop_deck(vdd, preset, n_ref=N_REF, k_step=K_STEP, step=STEP, t_first=T_FIRST, t_tail=1.5e-9,
              start=None):
    """benches/loop.sp with its .params set: the preset codes, the reference's edges and step,
    the run's end (t_tail after the last edge) and the start (ngrun_ic)."""
    return set_params((ROOT / "benches/loop.sp").read_text(),
                      pband=preset["band"], pdac=preset["dac"], tfirst=f"{t_first:.6e}",
                      nstep=k_step, tstep=f"{step:.6e}", nref=n_ref, ttail=f"{t_tail:.4e}",
                      **ngrun_ic(vdd, preset, start))


def ngrun_ic(vdd, preset, start=None):
    """The start's .params: the tank's kick, vtune at the DAC's voltage for the preset code,
    and inj_pulse's RC node (start: rc0 from lock_start, else at rest, 0 V). The deck's header
    gives the rest of the start."""
    start = start or {}
    return {"kick": "0.05", "vtune0": f"{preset['vtune']:.6f}",
            "rc0": f"{start.get('rc0', 0.0):.5f}"}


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


def with_hints(deck):
    """The deck with OP_HINTS before its .control block."""
    i = deck.index(".control")
    return deck[:i] + OP_HINTS.lstrip("\n") + deck[i:]


def run_loop(run_dir, preset, **deck):
    """Compile the logic, run the loop deck in run_dir, check that the logic ran, and return
    the waveform. Where the deck's operating point fails, it runs once more with OP_HINTS (the
    first run's log kept as loop_op_failed.log, and the bench says so)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    compile_logic(run_dir, preset)
    text = loop_deck(VDD, preset, **deck)
    try:
        ngrun.run(text, run_dir, CORNER, "loop", timeout=3 * 3600)
    except RuntimeError as e:
        if "operating point could not" not in str(e):
            raise
        (run_dir / "loop.log").rename(run_dir / "loop_op_failed.log")
        print(f"# {run_dir.name}: the operating point failed; run again with .nodeset guesses", flush=True)
        ngrun.run(with_hints(text), run_dir, CORNER, "loop", timeout=3 * 3600)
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


def lock_start(preset):
    """The start of the loop run, from a short run of the loop deck (N_PRE edges, no step):
    the tank starts free-running from its kick, and the logic injects from edge 1 on, so the
    first pulse meets the tank at a phase that the kick and the reference's first edge set. A
    pulse away from the lock point leaves a charge on the injection switch's coupling
    capacitors that leaks away over about 10 reference periods, and the phase drifts with it
    (docs/failures/loop-slow-drift.md). Here: the time from the tank's last zero crossing
    (either direction: the two lock points) to the pulse, at the last pulse of the short run,
    is the lock point; the same at the first pulse is where the free-running tank met it
    (the first pulse comes about 20 ps later after its reference edge than the others, as
    inj_pulse's RC node starts from rest, so the pulse and not the edge is the reference).
    The loop run's reference is moved by their difference (at most a quarter of an output
    period), so that its first pulse comes at the lock point. Returns (t_first, figures)."""
    d = run_loop(RUN / "loop_start", preset, n_ref=N_PRE, k_step=N_PRE, t_tail=2.3e-9)
    t = d["time"]
    tank = d["v(xnep.outp)"] - d["v(xnep.outn)"]
    ref = measure.crossings(t, d["v(ref)"], VDD / 2, "rise")
    inj = measure.crossings(t, d["v(xnep.injg)"], VDD / 2, "rise")
    if ref.size != N_PRE:
        raise RuntimeError(f"the start run has {ref.size} reference edges, not {N_PRE}")
    # one pulse in each period from edge 1 on (the logic enables injection at falling edge 0);
    # the run ends 2.3 ns after its last edge, after that edge's pulse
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

    # the last pulse is periodic; the first comes later, as inj_pulse's RC node starts from
    # rest. In the loop run the RC node starts at its periodic low (rc0 below), so its first
    # pulse comes after edge 1 as the last one after its edge, and the lead is taken there
    k_last = N_PRE - 1
    delay = pulses[k_last][0] - ref[k_last]
    pulses[1] = np.array([ref[1] + delay])
    lead_first, lead_lock = lead(1), lead(k_last)
    # moving the reference by shift moves the pulse by shift against the free-running tank
    shift = (lead_lock - lead_first + half / 2) % half - half / 2
    # the RC node's periodic low (at the last edge) and its time constant (its decay over the
    # low half period before), so that it reaches that low at the loop run's edge 0
    rc = d["v(xnep.xinj.rc)"]
    t_fall = ref[k_last - 1] + measure.TREF / 2
    r_low, r_high = np.interp(ref[k_last], t, rc), np.interp(t_fall, t, rc)
    if not 0 < r_low < r_high:
        raise RuntimeError("inj_pulse's RC node does not decay in the low half period")
    tau = (ref[k_last] - t_fall) / np.log(r_high / r_low)
    rc0 = r_low * np.exp((T_FIRST + shift) / tau)
    if not 0 < rc0 < VDD:
        raise RuntimeError(f"inj_pulse's RC node would start at {rc0:.3f} V")
    return T_FIRST + shift, {"lead_first_s": lead_first, "lead_lock_s": lead_lock, "shift_s": shift,
                             "rc0": rc0, "rc_tau_s": tau, "rc_low": r_low}


def loop(blk, preset):
    t_first, start = lock_start(preset)
    say("loop_start_shift_ps", start["shift_s"] * 1e12)
    d = run_loop(RUN / "loop", preset, t_first=t_first, start=start)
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
    result = {"corner": CORNER, "preset": preset, "ref_s": ref.tolist(), "phase_s": ph.tolist(),
              "t_step_s": t_step, "k_step": K_STEP, "t_first_s": t_first, "start": start,
              "counts": counts.tolist(), "locked": locked}
    if locked:
        lp, lp_half = measure.lock_point(ph[-20:])
        say("lock_point_ps", lp * 1e12)
        say("lock_point_half", lp_half, "{:d}")
        result["lock_point"] = {"phase_s": lp, "near": "T0/2" if lp_half else "0"}
        dj, dj_rise, dj_fall = measure.dj_pp(out, out_fall, ref, n_last=10)
        say("dj_rise_pp_ps", dj_rise * 1e12)
        say("dj_fall_pp_ps", dj_fall * 1e12)
        say("dj_pp_ps", dj * 1e12)
        t0 = ref[-17]
        say("spur_dbc", measure.spur_dbc(t, vout, t0, 16))
        say("power_mw", measure.mean_power(t, d["i(vdd)"], VDD, ref[-21], ref[-1]) * 1e3)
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


# the decks whose figures the model needs (the loop bench runs these, not every block's)
MODEL_DECKS = ("dac_r2r8", "gro_tdc", "edge_gen", "inj_pulse")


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
    blk, _, model = blocks(None if argv[1] == "blocks" else MODEL_DECKS)
    if argv[1] == "loop":
        # the transistor loop starts from the model's settled codes; the trim deck checks them
        # (the trim does not set the preset, so with two jobs it runs beside the loop); it
        # starts from the model's two pull points, which are runs of the same deck and band
        dac = blk["dac_r2r8"]
        preset = model_params.model_preset(model["params"], model["cold"])
        known = model_params.trim_points(model["extra"], preset["band"])
        loop_preset = {k: preset[k] for k in ("band", "dac", "vtune")}

        def check():
            return trim(preset, dac["dac_r2r8_vmin_v"], dac["dac_r2r8_vmax_v"], known, TRIM_CHECK_RUNS)

        if JOBS >= 2:
            with concurrent.futures.ThreadPoolExecutor(1) as pool:
                fut = pool.submit(check)
                loop(blk, loop_preset)
                trimmed = fut.result()
        else:
            trimmed = check()
            loop(blk, loop_preset)
        say("preset_trim_diff_codes", preset["dac"] + preset["frac"] - trimmed["dac"])
        model_against_loop(model, loop_preset)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RuntimeError, measure.MeasureError) as e:
        raise SystemExit(f"nepilo_bench: {e}")
