"""Nepilo's command benches 'blocks' and 'loop', at the corner that signoff sets.

    python3 benches/nepilo_bench.py blocks   every block's deck, then the tuning curves
    python3 benches/nepilo_bench.py loop     the DAC deck and the tuning curves as blocks does, then
                                             the whole transistor loop from the preset codes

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

ROOT = ngrun.ROOT
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ.get("SIGNOFF_VDD") or ngrun.corner(CORNER)["vdd"])
RUN = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/run" / f"bench.{CORNER}")
JOBS = int(os.environ.get("NEPILO_JOBS", "1"))   # one core a bench: signoff runs corners side by side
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


def trim(preset, vt_lo, vt_hi):
    """The DAC code of the preset band where the windows' difference P - F is 0 (benches/trim.sp:
    the loop's own circuit with the logic held at one code and the loop's start, measured after
    the injection's coupling nodes have settled, the windows as the GRO sees them): the code at
    which the loop, started there, stays. Each run also gives the lock state that the start
    led to; the search steps within the state of its last run (next_trim_code), at most
    TRIM_RUNS runs, and takes the held run with the least |P - F|. The deck must hold its lock
    at the chosen code."""
    base = (ROOT / "benches/trim.sp").read_text()
    lsb = (vt_hi - vt_lo) / 255
    runs = {}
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
    one(c0)
    last = c0
    while len(runs) < TRIM_RUNS and not (held(last) and abs(runs[last]["trim_e_ps"]) <= TRIM_TOL_PS):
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
    return blk, {"band": band, "dac": code, "vtune": vt}


# ---- the closed loop ------------------------------------------------------------------
T_FIRST = 2e-9            # first rising reference edge
N_REF = 33                # reference edges in the run: lock, step, settle, then 20 periods held
K_STEP = 5                # the step comes before reference edge K_STEP
STEP = 31.25e-12          # a tenth of an output period
T_EDGE = 40e-12           # reference rise and fall times (10-90 %), off-chip source
GAIN = 8                  # the loop-gain shift (5 kHz)


def ref_pwl(vdd):
    """The reference as PWL points: 100 MHz, 50 % duty, edges later by STEP from edge K_STEP."""
    pts = [(0.0, 0.0)]
    for k in range(N_REF + 1):
        t = T_FIRST + k * measure.TREF + (STEP if k >= K_STEP else 0.0)
        for t0, lo, hi in ((t, 0.0, vdd), (t + measure.TREF / 2, vdd, 0.0)):
            pts += [(t0 - T_EDGE / 1.6, lo), (t0 + T_EDGE / 1.6, hi)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)


def compile_logic(run_dir, preset):
    """The logic's co-simulation image for this run's preset codes."""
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


LOOP_DECK = """Nepilo closed loop: every analog block as transistors, the logic co-simulated
.include circuits/top/div_chain.spice
.include circuits/top/nepilo.spice
vdd vdd 0 {{vdd}}
* the reference: an off-chip source with 40 ps edges through 50 ohm
vrefs refs 0 pwl({pwl})
rrefs refs ref 50
xnep ref outbp outbn div inj_en sel b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 p0 p1 p2 p3 p4 vdd 0 nepilo
* the ADC's clock input: 100 fF differential
cload outbp outbn 100f
* the logic, behind one input and one output vector; bridges with standard-cell edges
aref [ref q3 q2 q1 q0 p4 p3 p2 p1 p0] [dref dq3 dq2 dq1 dq0 dp4 dp3 dp2 dp1 dp0] tobits
.model tobits adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1e-12 fall_delay=1e-12)
actrl [dref dq3 dq2 dq1 dq0 dp4 dp3 dp2 dp1 dp0]
+ [dinj dsel db4 db3 db2 db1 db0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dspare] null ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=40p
aout [dinj dsel db4 db3 db2 db1 db0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [inj_en sel b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0] tovolts
.model tovolts dac_bridge(out_low=0 out_high={{vdd}} t_rise=30p t_fall=30p)
{ic}
* KLU: the waveform of Sparse 1.3 (crossings within 0.001 ps over 20 ns; the loop's figures at tt
* within 0.01 ps and 0.01 dB over the whole run), a quarter faster at this size
.options method=trap klu
.control
* ngspice cuts trtol from 7 to 1 whenever an XSPICE device is in the deck; here those are only
* the bridges and the digital co-simulation, no analog code model, so the loop keeps
* trtol 7 as the trim and oscillator decks have it: the same steps (3 ps) as the trim deck, so
* the tank's numerical frequency error (trapezoidal rule, (w h)^2/12) is the same in both
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 2p {tstop} 0 {tmax}
wrdata {dat} v(ref) v(outbp) v(outbn) i(vdd) v(xnep.outp) v(xnep.outn) v(xnep.vtune)
+ v(xnep.injg) v(xnep.win) v(xnep.clk16) v(inj_en) v(sel) v(q0) v(q1) v(q2) v(q3)
+ v(p0) v(p1) v(p2) v(p3) v(p4) v(d7) v(d6) v(d0)
.endc
.end
"""


def loop_deck(run_dir, vdd, preset, vvp):
    ics = ngrun_ic(vdd, preset)
    # ngspice lowercases the deck's text, quoted paths too: the logic's image is named relative
    # to the run folder (ngspice runs there), and the data file likewise
    return LOOP_DECK.format(pwl=ref_pwl(vdd), vvp=pathlib.Path(vvp).name, ic=ics, dat="loop.dat",
                            tstop=f"{T_FIRST + (N_REF - 1) * measure.TREF + 1.5e-9:.4e}",
                            tmax="3p")


def ngrun_ic(vdd, preset):
    """Start-up conditions, as the blocks' decks set them: the tank kicked with a small
    difference, and the injection switch's coupled nodes with it (osc_core's header); the CML
    divider off its balance; the TSPC stages' floating d nodes low; the GRO TDC at count 0,
    index 0 (s0..s4 = 1 1 0 1 0, its counter's inner nodes to match), which is the logic's
    PRESET_FINE = 0; vtune at the DAC's voltage for the preset code."""
    ic = {"xnep.outp": vdd + 0.05, "xnep.outn": vdd - 0.05,
          "xnep.xosc.pi": 0.25 * vdd + 0.05, "xnep.xosc.ni": 0.25 * vdd - 0.05,
          "xnep.xdc.d16p": vdd - 0.05, "xnep.vtune": preset["vtune"]}
    for node, bit in zip(("s0", "s1", "s2", "s3", "s4"), (1, 1, 0, 1, 0)):
        ic[f"xnep.xtdc.{node}"] = bit * vdd
    for q in ("q0", "q1", "q2", "q3"):
        ic[q] = 0.0
    # the counter's inner nodes at the count-0 state (gro_tdc's header; a .nodeset is not enough)
    ic.update({"xnep.xtdc.c0x": 0.0, "xnep.xtdc.c0y": vdd, "xnep.xtdc.xb1.y": vdd,
               "xnep.xtdc.xb2.y": vdd, "xnep.xtdc.xb3.y": vdd})
    lines = [".ic " + " ".join(f"v({n})={v:.5f}" for n, v in ic.items()),
             ".nodeset " + " ".join(f"v(xnep.xdc.xt{k}.d)=0" for k in range(1, 5))]
    return "\n".join(lines)


def loop(blk, preset):
    run_dir = RUN / "loop"
    run_dir.mkdir(parents=True, exist_ok=True)
    vvp = compile_logic(run_dir, preset)
    ngrun.run(loop_deck(run_dir, VDD, preset, vvp), run_dir, CORNER, "loop", timeout=3 * 3600)
    log = (run_dir / "loop.log").read_text()
    bad = [ln for ln in log.splitlines() if "Unable to open" in ln or "mismatched XSPICE" in ln]
    if bad:
        raise RuntimeError("the co-simulated logic did not run: " + "; ".join(bad[:3]))
    d = measure.read_wrdata(run_dir / "loop.dat")
    t = d["time"]
    if d["v(inj_en)"].max() < VDD / 2:
        raise RuntimeError("the logic never enabled injection: the co-simulation did not run")
    ref = measure.crossings(t, d["v(ref)"], VDD / 2, "rise")
    out = measure.crossings(t, d["v(outbp)"] - d["v(outbn)"], 0.0, "rise")
    if ref.size != N_REF:
        raise RuntimeError(f"{ref.size} reference edges in the run, not {N_REF}")
    locked, counts, pp = measure.lock(out, ref, n_last=20)
    say("locked", locked, "{:d}")
    say("loop_phase_pp_ps", pp * 1e12)
    say("loop_cycles_min", int(counts.min()), "{:d}")
    say("loop_cycles_max", int(counts.max()), "{:d}")
    t_step = T_FIRST + K_STEP * measure.TREF - measure.TREF / 2
    ph = measure.phase_at_ref(out, ref)
    result = {"corner": CORNER, "preset": preset, "ref_s": ref.tolist(), "phase_s": ph.tolist(),
              "t_step_s": t_step, "counts": counts.tolist(), "locked": locked}
    if locked:
        say("dj_pp_ps", measure.dj_pp(out, ref, n_last=10) * 1e12)
        t0 = ref[-17]
        say("spur_dbc", measure.spur_dbc(t, d["v(outbp)"] - d["v(outbn)"], t0, 16))
        say("power_mw", measure.mean_power(t, d["i(vdd)"], VDD, ref[-21], ref[-1]) * 1e3)
        # phase is output less reference, so the output's own shift is the change plus the
        # step; before the step only its last edge counts (the earlier ones are the start)
        ts, shift = measure.settling(ref, ph, t_step, STEP, n_before=1)
        say("loop_settle_ns", ts * 1e9)
        say("loop_out_shift_ps", (shift + STEP) * 1e12)
        result.update(settle_s=ts, out_shift_s=shift + STEP)
    (RUN / "loop.json").write_text(json.dumps(result, indent=1))


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "loop"):
        raise SystemExit(__doc__)
    RUN.mkdir(parents=True, exist_ok=True)
    # the loop bench measures the tuning curves and the DAC's range as blocks does, without
    # the other blocks' decks (the blocks bench runs those), to keep its time down
    blk, preset = blocks(None if argv[1] == "blocks" else ("dac_r2r8",))
    if argv[1] == "loop":
        dac = blk["dac_r2r8"]
        loop(blk, trim(preset, dac["dac_r2r8_vmin_v"], dac["dac_r2r8_vmax_v"]))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RuntimeError, measure.MeasureError) as e:
        raise SystemExit(f"nepilo_bench: {e}")
