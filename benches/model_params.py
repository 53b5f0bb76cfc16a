"""The real-number model's parameters from this run's block benches, and the model against the
transistors.

The blocks bench (benches/nepilo_bench.py) measures every block at $SIGNOFF_CORNER; this module
turns those figures and a few more runs of the block decks into the model's parameters, prints
each as it is handed over ("param_* = number") and writes them into the model's params file
("key = value" lines, the model's own format) in the run folder. Then it runs the model there.

Extra runs (all at the corner of this run, one core each):
  - band frequencies: the tuning sweep measures at 3 ps steps from 1.2 ns, inside the start
    transient. The oscillator deck is run again at the loop's step (3 ps), measured from 15 ns
    (after the start transient), at points spread over the bands and codes and at the preset point; the
    correction rule (an offset or a ratio, whichever leaves the smaller residual) is fitted to
    those against the sweep's deck at the same points, and applied to every band's three points.
    At the code where the corrected curve of the preset band gives 3.2 GHz, the deck is run at
    3 ps (the model's frequency there against the transistors') and at 1.5 ps (the converged
    figure, for the datasheet; the blocks bench only), and the pull deck (benches/pull.sp, the
    tank side of the loop's circuit with injection on) gives the injection's pull on the tank
    (the loop bench only), its windows placed on clk1.6 by the framing rule with edge_gen_div's
    block figures (pull_figures);
  - injection strength: the oscillator deck's one pulse at positions across the cycle near its
    lock point (the zero of the phase step with rising slope), at the preset band and vtune;
    the slope of the phase step there (1 is a full phase reset);
  - DAC time constant: the DAC deck's step response (dac_r2r8_tau_ns).
Every key and where it comes from (this run, this corner):
  f_lo/mid/hi_hz.K   the tuning sweep's three points a band, by the correction rule (3 ps from
                     1.2 ns to 3 ps from 15 ns; points: band 0 at code 255, 8 at 0, 16 at the
                     middle, 24 at 255, 31 at 0, and the sweep's preset point)
  f_code_hz.K.C      dense points of the band that the logic tunes in and its two neighbours:
                     the sweep's deck at DENSE_CODES (every 16 codes), by the same rule, and the
                     3 ps run at the preset point (dense_runs)
  vtune_lo/hi_v      dac_r2r8_vmin_v, _vmax_v;  dac_tau_s  dac_r2r8_tau_ns (step response)
  tdc_lsb/offset_s   gro_tdc_fit_lsb_ps, _fit_offset_ps (the line width = lsb * count + offset)
  tdc_dith_frac      gro_tdc_dith_pct / 100: the step's change with the logic's dither bit
  det_offset_s       edge_gen_div_diff_ps;  win_extra_s  edge_gen_div_width0_ps less four 625 ps
                     cycles;  frame_open_s  edge_gen_div_open1_clk_ps;  fs_delay_s
                     edge_gen_div_fs_delay_ps (edge_gen_div's block deck)
  inj_strength       the injection's strength in lock: the two pull runs' corrections a period
                     against the tank's phase where their pulses meet it (lock_strength); the
                     injection sweep's slope at its rising zero is the single pulse's, printed
                     beside it (param_inj_single_slope)
  inj_curv           the sweep's curvature there per output cycle (the parabola's x^2
                     coefficient times the period), scaled as the strength: a pulse that meets
                     the tank x cycles past the lock point moves it by inj_strength x +
                     inj_curv x^2
  inj_cmax_fast      the largest correction a pulse makes in lock, retarding a fast tank and
  inj_cmax_slow      advancing a slow one: LOCK_EDGE_FAST and LOCK_EDGE_SLOW (the shares that the
                     lock-range runs at tt showed) of the sweep's largest steps a side
                     (step_extremes, from pulses further from the lock point: EXTREME_OFFSETS)
  inj_pull_hz        from the pull deck's P - F at the free-running 3.2 GHz code (its windows'
                     spans on clk1.6, without det_offset_s, which the model adds): locked, the
                     32 periods between injections and the injection's step make 10 ns, and P
                     holds the step, so the period between injections is T0 - (P - F)/32; its
                     frequency less the model's own free-running frequency at that code
  inj_pull_f_hz      the model's own free-running frequency at that code (the band's
                     corrected lines); the pull is taken against it, so that the model's
                     frequency between pulses is the pull deck's there whatever the curve's error
  inj_pull_slope     the same at a second code, PULL_STEP codes above the first (below it at the
                     DAC's top): the pull's change per Hz of free-running frequency (the pull
                     is a line through the two points; it is not the same at every code)
  inj_mem_tau_s      the coupling capacitors' memory (the model's (3a)): the pull-step deck
  inj_mem_gain       (benches/pull_step.sp, the pull deck's circuit at pull_op's band, code and
                     length, the reference later by 31.25 ps from edge MEM_STEP_EDGE on): the
                     tank's last crossing before each pulse less pull_op's (memory_figures),
                     fitted by the model's recursion with its own inj_strength and inj_curv
                     about the pull's steady correction (memory_fit): the time constant and the
                     lock point's move a pulse leaves per cycle of its correction, and
  inj_mem_self       the share of its own charge's move a pulse realigns to (the loop bench
                     measures them only with MEM_HAND_OVER, off in this state: then the
                     model has none, 0, 100 ns, 0, as the blocks bench's model)
  t_inj_s            inj_pulse_edge_delay_ns (ref 50 % to pulse 50 % rise)
  inj_lead_s         half of inj_pulse_edge_width_ps (to the pulse's centre) plus the sweep's
                     lead of the centre before the output's zero crossing at the lock point
The model's figures (cold start, lock loss, settled codes, lock point) follow, and for the loop
bench the step case from the transistor loop's preset, against the transistors' settling.

Where no band's range holds 3.2 GHz (rail_preset: every band too fast, or every band too slow)
there is no preset and no free-running 3.2 GHz code: the runs above take the band and DAC code
at which the logic's band search ends before it sets cal_fail (band 31 at code 0, or band 0 at
code 255), with a note; the figures of the preset, the search's band and the fitted mid point
print nothing. The model's cold start then waits its whole COLDSTART_MAX_US (600 us) without
the lock flag and stops with cal_fail (no_lock_stop reads that from the model's own output):
coldstart_us is printed as that wait, a bound above the cold_start row's 500 us, with a note;
the lock-loss case (it starts from a lock) is not run and its figure, the settled codes and the
gain there print nothing. Any other stop of the model ends the bench with an error.
"""
import json
import math
import pathlib
import re

import numpy as np

import measure

F0 = 3.2e9
N_BANDS = 32
N_DIV = 32
STEP = 31.25e-12
LOCK_GUESS = 17e-12     # the lock point sits about this far before a zero crossing (osc_core header)

KEYS = ([f"f_{p}_hz.{k}" for k in range(N_BANDS) for p in ("lo", "mid", "hi")]
        + ["vtune_lo_v", "vtune_hi_v", "dac_tau_s", "tdc_lsb_s", "tdc_offset_s", "det_offset_s",
           "win_extra_s", "inj_strength", "inj_curv", "inj_pull_hz", "inj_pull_f_hz", "inj_pull_slope", "t_inj_s",
           "inj_lead_s", "frame_open_s", "fs_delay_s", "tdc_dith_frac", "inj_cmax_fast", "inj_cmax_slow",
           "inj_mem_gain",
           "inj_mem_tau_s", "inj_mem_self"])
DENSE_KEY = re.compile(r"^f_code_hz\.(?:[0-9]|[12][0-9]|3[01])\.(?:[0-9]{1,2}|1[0-9]{2}|2[0-4][0-9]|25[0-5])$")
T_CLK16 = 625e-12       # clk1.6 period
# the tuning sweep's largest step (benches/nepilo_bench.py's osc_freq sets it): the correction
# runs' 'sweep' kind repeats the sweep's run exactly, so that the correction rule maps the
# sweep's figures, at its step, onto the loop's step after the start transient
SWEEP_TMAX = "5p"
WIN_CYCLES = 4          # edge_gen_div's windows: four clk1.6 cycles


def window_params(egd):
    """The model's window keys from edge_gen_div's block deck figures (ps): det_offset_s the
    P window less the F window (edge_gen_div_diff_ps), win_extra_s what the block adds to both
    windows beyond their four cycles of the deck's 1.6 GHz (edge_gen_div_width0_ps less
    2500 ps), frame_open_s the opening after its clk1.6 edge (edge_gen_div_open1_clk_ps),
    fs_delay_s the framing sampler's delay after the pulse (edge_gen_div_fs_delay_ps). A
    missing figure raises MeasureError."""
    names = ("edge_gen_div_diff_ps", "edge_gen_div_width0_ps", "edge_gen_div_open1_clk_ps",
             "edge_gen_div_fs_delay_ps")
    vals = {}
    for n in names:
        v = egd.get(n)
        if v is None or not math.isfinite(float(v)):
            raise measure.MeasureError(f"edge_gen_div's deck gave no {n}")
        vals[n] = float(v) * 1e-12
    return {"det_offset_s": vals["edge_gen_div_diff_ps"],
            "win_extra_s": vals["edge_gen_div_width0_ps"] - WIN_CYCLES * T_CLK16,
            "frame_open_s": vals["edge_gen_div_open1_clk_ps"],
            "fs_delay_s": vals["edge_gen_div_fs_delay_ps"]}
PULL_STEP = 8           # codes between the two pull points of the pull's line


# ---- measurements (plain numbers in, MeasureError on an input that can't give the figure) ----
def _finite(name, *arrays):
    out = []
    for a in arrays:
        a = np.asarray(a, dtype=float)
        if a.ndim != 1 or not np.all(np.isfinite(a)):
            raise measure.MeasureError(f"{name}: inputs must be 1-D arrays of finite numbers")
        out.append(a)
    if len({a.size for a in out}) != 1:
        raise measure.MeasureError(f"{name}: inputs of unequal length")
    return out


def fit_correction(f_sweep, f_ref):
    """The rule that takes the sweep's frequencies to the reference ones: an offset
    (f_ref = f_sweep + a) or a ratio (f_ref = r f_sweep), least squares, whichever leaves the
    smaller rms residual. Returns a dict: rule ('offset' or 'ratio'), offset_hz, ratio, the rms
    and largest residual of the rule chosen (resid_hz, resid_max_hz) and of both (rms)."""
    fs, fr = _finite("fit_correction", f_sweep, f_ref)
    if fs.size < 3:
        raise measure.MeasureError("fit_correction: three points or more are needed for a residual")
    if np.any(fs <= 0) or np.any(fr <= 0):
        raise measure.MeasureError("fit_correction: frequencies must be positive")
    a = float(np.mean(fr - fs))
    r = float(np.dot(fs, fr) / np.dot(fs, fs))
    res_a = fr - (fs + a)
    res_r = fr - r * fs
    rms_a = float(np.sqrt(np.mean(res_a ** 2)))
    rms_r = float(np.sqrt(np.mean(res_r ** 2)))
    rule = "offset" if rms_a <= rms_r else "ratio"
    res = res_a if rule == "offset" else res_r
    return {"rule": rule, "offset_hz": a, "ratio": r,
            "resid_hz": min(rms_a, rms_r), "resid_max_hz": float(np.max(np.abs(res))),
            "resid_offset_hz": rms_a, "resid_ratio_hz": rms_r}


def apply_correction(corr, f):
    f = np.asarray(f, dtype=float)
    if corr["rule"] == "offset":
        return f + corr["offset_hz"]
    if corr["rule"] == "ratio":
        return f * corr["ratio"]
    raise measure.MeasureError(f"unknown correction rule {corr['rule']!r}")


def inj_slope(positions, shifts, window=25e-12):
    """(slope, zero position) of inj_fit: the injection strength and the lock point."""
    slope, x0, _ = inj_fit(positions, shifts, window)
    return slope, x0


def inj_fit(positions, shifts, window=25e-12):
    """Injection strength from a sweep of one pulse's position in the cycle: shifts[k] is the
    output's phase step (positive = later) for a pulse at positions[k] (any order).

    The step is a sawtooth in the position: it grows along each ramp and turns down at the
    ramp's end. The lock point is a zero of the step with rising slope (between two neighbours
    on one ramp, the earlier below zero); the strength is the slope there (1 is a full phase
    reset): of a least-squares parabola through the ramp's points within window of the zero
    when there are four or more, else of a line. With two such zeros the one with the most
    points on its ramp is taken. Returns (slope, zero position, curvature): the curvature is
    the parabola's x^2 coefficient (1/s; 0 for a line), the step at an offset d from the zero
    being slope d + curvature d^2 near it."""
    x, y = _finite("inj_slope", positions, shifts)
    if x.size < 3:
        raise measure.MeasureError("inj_slope: three positions or more are needed")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise measure.MeasureError("inj_slope: two pulses at the same position")
    best = None
    for i in range(x.size - 1):
        if not (y[i] < 0 <= y[i + 1]):
            continue
        # the ramp through the pair: neighbours while the step keeps growing
        lo, hi = i, i + 1
        while lo > 0 and y[lo - 1] < y[lo]:
            lo -= 1
        while hi < x.size - 1 and y[hi + 1] > y[hi]:
            hi += 1
        x0 = x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])
        sel = [k for k in range(lo, hi + 1) if abs(x[k] - x0) <= window] or [i, i + 1]
        sel = sorted(set(sel) | {i, i + 1})
        if best is None or len(sel) > len(best[2]):
            best = (i, x0, sel)
    if best is None:
        raise measure.MeasureError("inj_slope: the phase step has no zero with rising slope in the sweep")
    _, x0, sel = best
    xs, ys = x[sel] - x0, y[sel]
    if len(sel) >= 4:
        c = np.polyfit(xs, ys, 2)
        roots = [r.real for r in np.roots(c) if abs(r.imag) < 1e-30 or abs(r.imag) < 1e-6 * window]
        if not roots:
            raise measure.MeasureError("inj_slope: the fitted ramp has no zero")
        z = min(roots, key=abs)
        slope = float(np.polyval(np.polyder(c), z))
        curv = float(c[0])
    else:
        slope, icpt = np.polyfit(xs, ys, 1)
        z = -icpt / slope if slope != 0 else 0.0
        curv = 0.0
    if slope <= 0:
        raise measure.MeasureError("inj_slope: the fitted slope at the zero is not positive")
    return float(slope), float(x0 + z), curv


# the tuning sweep's dense points: the oscillator deck at these DAC codes of the band that the
# logic tunes in and its two neighbours (the model's (1): a band's straight lines through its
# points; the varactors' S-shaped curve is flat near the DAC's ends and steep between, and three
# points miss it between them by up to about 12 MHz)
DENSE_CODES = tuple(range(16, 256, 16))


def code_vtune(vts, code):
    """The DAC's voltage at code (a real number; vts: the DAC's bottom, middle and top)."""
    return float(vts[0]) + float(code) * (float(vts[2]) - float(vts[0])) / 255


def curve(vts, f3, dense=None):
    """A band's points in the order of vtune, as the model takes them (its equation (1)): the
    three sweep points f3 at vts (the DAC's bottom, middle and top) and dense, {DAC code: Hz}
    (the codes at the DAC's voltage, code_vtune). Returns (v, f) arrays."""
    vts, f3 = _finite("curve", vts, f3)
    if vts.size != 3 or len(set(vts.tolist())) != 3:
        raise measure.MeasureError("curve: three distinct vtune points are needed")
    pts = {float(v): float(f) for v, f in zip(vts, f3)}
    for code, f in (dense or {}).items():
        if not 0 <= float(code) <= 255 or not math.isfinite(float(f)) or float(f) <= 0:
            raise measure.MeasureError(f"curve: a dense point at code {code} is not usable")
        pts[code_vtune(vts, code)] = float(f)
    v = np.array(sorted(pts))
    return v, np.array([pts[x] for x in v])


def curve_at(pts, v):
    """The band's frequency at vtune v: straight lines between its points, flat past the ends."""
    vs, fs = pts
    return float(np.interp(float(v), vs, fs))


def gain_hz_per_v(pts, v):
    """The slope (Hz/V) of the band's line at vtune v: the segment that holds v (the last one at
    the top point), 0 past the ends, as the model's (1)."""
    vs, fs = pts
    v = float(v)
    if v < vs[0] or v > vs[-1]:
        return 0.0
    k = min(int(np.searchsorted(vs, v, side="right")) - 1, vs.size - 2)
    return float((fs[k + 1] - fs[k]) / (vs[k + 1] - vs[k]))


def params_curve(params, band):
    """The band's points from the model's own parameters (f_lo/mid/hi_hz.B and f_code_hz.B.C)."""
    lo, hi = params["vtune_lo_v"], params["vtune_hi_v"]
    f3 = [params[f"f_{p}_hz.{int(band)}"] for p in ("lo", "mid", "hi")]
    pre = f"f_code_hz.{int(band)}."
    dense = {int(k[len(pre):]): v for k, v in params.items() if k.startswith(pre)}
    return curve([lo, 0.5 * (lo + hi), hi], f3, dense)


def model_gain(params, band, v):
    """The oscillator's gain (Hz/V) at vtune v in band, from the model's own parameters: the
    slope of its band's line there (the model's (1))."""
    return gain_hz_per_v(params_curve(params, band), v)


def tuning_band(fm, band, target=F0):
    """The band that the logic goes on tuning in after its band search took band: band itself
    when target lies within its range (the least and the largest of its three points, fm[band]:
    [band, 3] in Hz, the DAC's bottom, middle and top), else the first band that holds it one
    rail step after another towards the frequency, as the sequencer's rail rule steps (in TUNE a
    DAC code held at a rail steps the band one towards the frequency, and again at the next
    band's rail: band + 1 when even the bottom is too fast, band - 1 when even the top is too
    slow). Fails where the steps reach the end band without a band that holds target, or turn
    back (a gap between two bands, where the rail rule would step to and fro). The search
    decides by the mid-code counts alone, within a count of 3.125 MHz, and the varactors give
    less range below mid code than above it, so the search's band can miss target by a few MHz;
    at a process, supply and temperature point away from the three corners, by more."""
    fm = np.asarray(fm, dtype=float)
    if fm.ndim != 2 or fm.shape[1] != 3 or not np.all(np.isfinite(fm)):
        raise measure.MeasureError("tuning_band: the band frequencies must be a finite [bands, 3] array")
    if not 0 <= int(band) < fm.shape[0]:
        raise measure.MeasureError(f"tuning_band: no band {band}")
    b = int(band)
    step = 1 if fm[b].min() > target else -1
    while not fm[b].min() <= target <= fm[b].max():
        here = 1 if fm[b].min() > target else -1
        if here != step:
            raise measure.MeasureError(f"tuning_band: the rail steps from band {band} turn back at band {b}: "
                                       f"no band between holds {target:.6g} Hz (a gap)")
        if not 0 <= b + step < fm.shape[0]:
            raise measure.MeasureError(f"tuning_band: the rail steps from band {band} reach end band {b}, "
                                       f"which does not hold {target:.6g} Hz")
        b += step
    return b


def _crossings(pts, target):
    """The vtunes where the band's lines cross target (a crossing at a point counted once)."""
    vs, fs = pts
    out = []
    for k in range(vs.size - 1):
        a, b = fs[k] - target, fs[k + 1] - target
        if a == 0 and (not out or out[-1] != vs[k]):
            out.append(float(vs[k]))
        elif a * b < 0:
            out.append(float(vs[k] + (vs[k + 1] - vs[k]) * a / (a - b)))
    if fs[-1] == target and (not out or out[-1] != vs[-1]):
        out.append(float(vs[-1]))
    return out


def vtune_for(pts, target=F0):
    """The one vtune where the band's lines (curve) give target."""
    roots = _crossings(pts, target)
    if len(roots) != 1:
        raise measure.MeasureError(f"vtune_for: the curve crosses {target:.6g} Hz {len(roots)} times")
    return roots[0]


def vtune_or_rail(pts, target=F0):
    """(vtune, side): vtune_for's vtune and side None where the band's lines cross target once;
    where they do not cross it at all, the DAC's end that the logic's loop runs to, as the band
    search's end probe takes it (rtl/band_search.sv: every band too fast, band 31 at code 0; too
    slow, band 0 at code 255): the bottom and 'fast' when the curve lies above target over the
    whole range, the top and 'slow' when below. Two crossings raise MeasureError as vtune_for
    does."""
    vs, fs = pts
    if not (np.all(np.isfinite(vs)) and np.all(np.isfinite(fs))):
        raise measure.MeasureError("vtune_or_rail: the curve's points must be finite")
    roots = _crossings(pts, target)
    if len(roots) == 1:
        return roots[0], None
    if roots:
        raise measure.MeasureError(f"vtune_or_rail: the curve crosses {target:.6g} Hz {len(roots)} times")
    side = "fast" if fs[0] > target else "slow"
    return float(vs[0] if side == "fast" else vs[-1]), side


def rail_preset(f, vts, target=F0):
    """Where no band's range holds target (the sweep's f: [band, 3], Hz at vts, the DAC's
    bottom, middle and top), the band and code that the logic's band search ends at, as the
    parameters' runs then take them (rtl/band_search.sv: its end probe, band 31 at DAC code 0
    when every band is too fast, band 0 at code 255 when every band is too slow, then cal_fail):
    a dict band, dac, vtune (the DAC's voltage at that code) and rail ('fast' or 'slow').
    None where a band's range holds target (the normal preset applies); MeasureError where no
    band holds it but bands lie on both sides of it (a gap between two bands, which the band
    search does not end in cal_fail)."""
    f = np.asarray(f, dtype=float)
    if f.ndim != 2 or f.shape != (N_BANDS, 3) or not np.all(np.isfinite(f)):
        raise measure.MeasureError(f"rail_preset: the band frequencies must be a finite [{N_BANDS}, 3] array")
    lo, hi = f.min(axis=1), f.max(axis=1)
    if np.any((lo <= target) & (target <= hi)):
        return None
    if np.all(lo > target):
        band, code, side = N_BANDS - 1, 0, "fast"
    elif np.all(hi < target):
        band, code, side = 0, 255, "slow"
    else:
        raise measure.MeasureError(f"rail_preset: no band holds {target:.6g} Hz, but bands lie on "
                                   "both sides of it (a gap between bands)")
    v_lo, v_hi = float(vts[0]), float(vts[2])
    return {"band": band, "dac": code, "vtune": v_lo + code * (v_hi - v_lo) / 255, "rail": side}


RAIL_WORDS = {"fast": "every band too fast", "slow": "every band too slow"}


def inj_pull_hz(p_minus_f, f_free, f0=F0, n_div=N_DIV):
    """The injection's pull on the tank from the detector's windows. Locked, the output's 32
    periods between injections (T_b each) plus the injection's phase step d make one reference
    period 32 T0; P holds the step and F does not, so P - F = d = 32 (T0 - T_b). Returns the
    frequency between injections 1/T_b less the free-running frequency f_free at that code."""
    e, ff = float(p_minus_f), float(f_free)
    if not (math.isfinite(e) and math.isfinite(ff)) or ff <= 0:
        raise measure.MeasureError("inj_pull_hz: P - F and the free-running frequency must be finite")
    tb = 1.0 / f0 - e / n_div
    if tb <= 0:
        raise measure.MeasureError("inj_pull_hz: P - F is larger than the period allows")
    return 1.0 / tb - ff


# the memory's keys are measured (the pull-step run) and handed to the model only with
# MEM_HAND_OVER; without it the loop bench makes no pull-step run. Fitted at pull_op's code, they brought the model's settling at slow within
# 15.5 % of the transistors' (41.4 without) but took tt to 36.3 % and fast to 74.8 % (0.26 and
# 13.1 without) in the loop benches of 2026-12-21 (the failure note on the coupling
# capacitors' memory): the form does not yet hold at the loop's own operating point; on the
# re-centred drawing's extraction at tt the fit fell on the edge of its grid (2026-12-21)
MEM_HAND_OVER = False
MEM_STEP_EDGE = 3        # the pull-step deck's first later reference edge (edges from 0 at 2 ns)
MEM_AFTER = 0.5e-9       # the tank's crossing after a pulse is read this long after it (past its 55 ps)
MEM_BEFORE = 0.1e-9      # and before it, this long before it


def memory_figures(base, step, vdd, k_step=MEM_STEP_EDGE, step_s=STEP, t0=1 / F0,
                   after=MEM_AFTER, before=MEM_BEFORE):
    """The step's own response from the pull-step run (step: its waveform, pull_step.dat) and
    the pull deck's run at the same code (base: pull.dat), two runs of one circuit from one
    start that differ by the reference's step from edge k_step on. For each pulse of the base
    run, the tank's last rising crossing earlier than before the pulse and its first later than
    after it, and the step run's crossings nearest them: the step run's less the base run's is
    the output's move before and after the pulse. Returns a dict (cycles of t0, from the
    step's first pulse on: what the output still lacks of the step, (step_s - move) / t0):
    x before each pulse, y after it; pre_max_s (the largest move before the step), pulses, and
    pini_v (the step run's mean of pi - ni over each reference period from edge 1, when the run
    has them). MeasureError when a waveform lacks a node, the runs' pulses differ in number,
    the runs differ before the step by over 0.1 ps (not the same circuit and start) or the step
    run's output does not move within half a cycle of the base's."""
    for name, d in (("pull run", base), ("pull-step run", step)):
        lost = [k for k in ("time", "v(outp)", "v(outn)", "v(injg)") if k not in d]
        if lost:
            raise measure.MeasureError(f"the {name}'s waveform has no {', '.join(lost)}")
    tb, ts = base["time"], step["time"]
    up_b = measure.crossings(tb, base["v(outp)"] - base["v(outn)"], 0.0, "rise")
    up_s = measure.crossings(ts, step["v(outp)"] - step["v(outn)"], 0.0, "rise")
    inj_b = measure.crossings(tb, base["v(injg)"], vdd / 2, "rise")
    inj_s = measure.crossings(ts, step["v(injg)"], vdd / 2, "rise")
    if inj_b.size < k_step + 3 or inj_b.size != inj_s.size:
        raise measure.MeasureError(f"the pull and pull-step runs have {inj_b.size} and {inj_s.size} "
                                   f"pulses, not the same number, {k_step + 3} or more")
    t_end = min(tb[-1], ts[-1])

    def moved(cb):
        if up_s.size == 0:
            raise measure.MeasureError("the pull-step run's tank has no crossing")
        cs = float(up_s[np.argmin(np.abs(up_s - cb))])
        if abs(cs - cb) > t0 / 2:
            raise measure.MeasureError("the pull-step run's tank is not within half a cycle of the pull run's")
        return cs - cb

    pre_m, post_m = [], []
    for p in inj_b:
        ca, cz = up_b[up_b < p - before], up_b[up_b > p + after]
        if ca.size == 0 or cz.size == 0 or cz[0] > t_end - t0:
            break
        pre_m.append(moved(float(ca[-1])))
        post_m.append(moved(float(cz[0])))
    pre_m, post_m = np.array(pre_m), np.array(post_m)
    # pulse n is that of reference edge n + 1 (the decks inject from edge 1 on)
    k0 = k_step - 1
    if pre_m.size < k0 + 6:
        raise measure.MeasureError("the runs hold too few pulses after the step")
    pre = float(max(np.max(np.abs(pre_m[:k0 + 1])), np.max(np.abs(post_m[:k0])))) if k0 > 0 else 0.0
    if pre > 0.1e-12:
        raise measure.MeasureError(f"the pull and pull-step runs differ by {pre * 1e12:.3f} ps before "
                                   "the step: not the same circuit and start")
    out = {"pulses": int(pre_m.size), "x": ((step_s - pre_m[k0:]) / t0).tolist(),
           "y": ((step_s - post_m[k0:]) / t0).tolist(), "pre_max_s": pre}
    if "v(xosc.pi)" in step and "v(xosc.ni)" in step:
        dv = step["v(xosc.pi)"] - step["v(xosc.ni)"]
        means = []
        for n in range(1, 200):
            a, b = (2 + 10 * n) * 1e-9, (12 + 10 * n) * 1e-9
            if b > ts[-1]:
                break
            sel = (ts >= a) & (ts <= b)
            means.append(float(np.sum(0.5 * (dv[sel][1:] + dv[sel][:-1]) * np.diff(ts[sel])) / (ts[sel][-1] - ts[sel][0])))
        out["pini_v"] = means
    return out


def _law(e, s, curv):
    return s * e + curv * e * e


def steady_error(c_ss, s, curv):
    """The error x_ss (cycles) before each pulse at which the injection's law (3) corrects c_ss
    a period, the root nearest c_ss / s."""
    if curv == 0:
        return c_ss / s
    d = s * s + 4 * curv * c_ss
    if d < 0:
        raise measure.MeasureError("steady_error: no error gives that correction")
    return (-s + math.sqrt(d)) / (2 * curv)


def _correction(w, k, s, curv, c_ss=0.0):
    """The correction q (less c_ss) that the law s e + curv e^2 makes at e = w - k q: the
    root of curv k^2 q^2 - (1 + s k + 2 curv w k) q + (s w + curv w^2 - c_ss) = 0 that goes to
    the plain law as k goes to 0 (nan where there is none)."""
    a = curv * k * k
    b = -(1 + s * k + 2 * curv * w * k)
    d = s * w + curv * w * w - c_ss
    disc = b * b - 4 * a * d
    with np.errstate(invalid="ignore", divide="ignore"):
        return np.where(disc >= 0, 2 * d / (-b + np.sqrt(np.abs(disc))), np.nan)


def memory_response(x0, n, tau, gain, self_, s, curv=0.0, x_ss=0.0, t_ref=measure.TREF):
    """The model's recursion (3), (3a) after a step, as deviations from a steady lock: x0 the
    error (cycles, positive: the output ahead) before the first pulse after it; each pulse
    corrects c (less the steady c_ss = law(x_ss)) where the law (s e + curv e^2) takes
    e = x_ss + x - u - self_ gain c (its own charge), u <- u + gain c, and u decays with tau
    until the next pulse. Returns x before each of n pulses (x[0] = x0). Vectorised: tau,
    gain and self_ may be arrays of one shape."""
    tau, gain, self_ = np.broadcast_arrays(np.asarray(tau, float), np.asarray(gain, float),
                                           np.asarray(self_, float))
    a = np.exp(-t_ref / tau)
    x = np.full(tau.shape, float(x0))
    u = np.zeros(tau.shape)
    out = []
    for _ in range(n):
        out.append(x)
        c = _correction_dev(x_ss, x - u, self_ * gain, s, curv)
        x = x - c
        u = (u + gain * c) * a
    return np.array(out)


def _correction_dev(x_ss, z, k, s, curv):
    """The deviation q of the correction about the steady lock (error x_ss, correction
    law(x_ss)): law(x_ss + z - k q) - law(x_ss) = q, solved as _correction does."""
    return _correction(x_ss + z, k, s, curv, _law(x_ss, s, curv))


def memory_fit(x, x0, s, curv=0.0, c_ss=0.0, t_ref=measure.TREF, self_max=4.0):
    """The memory's time constant, gain and self share from the step's response x
    (memory_figures: the error before each pulse from the step's, cycles; x0 the step in
    cycles) with the model's own injection law (s, curv: inj_strength, inj_curv) about the
    steady correction c_ss (the static pull's, cycles a period): least squares of
    memory_response over x[1:], tau, gain and the self share on grids, refined about the best.
    Returns a dict: tau_s, gain, self, rms (cycles), x1_plain (the law's own residue after the
    first pulse, with no memory), tail_x (the fit at x[2]), x_ss and lam_tau_s (the slow
    decay of the closed recursion: what the phase's tail shows). MeasureError when x holds
    fewer than 6 points or is not finite, x0 is 0, x[0] is not x0 within 2 % (the step is not
    the deck's), the best lies on a grid's edge, or the fit misses x[1:] by over a tenth of the
    tail."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 6 or not np.all(np.isfinite(x)):
        raise measure.MeasureError("memory_fit: six finite points or more are needed")
    if not math.isfinite(x0) or x0 == 0:
        raise measure.MeasureError("memory_fit: the step must be finite and not 0")
    if abs(x[0] - x0) > 0.02 * abs(x0):
        raise measure.MeasureError(f"memory_fit: the error before the step's first pulse, {x[0]:.4g} "
                                   f"cycles, is not the step's {x0:.4g}")
    if not 0 < s <= 1.5:
        raise measure.MeasureError("memory_fit: the injection strength must be within 0..1.5")
    x_ss = steady_error(c_ss, s, curv)
    n = x.size
    # with no self share the first pulse's residue is the law's whatever the memory: the fit
    # takes the errors from the second on
    first = 1 if self_max > 0 else 2
    lt = np.linspace(np.log(5e-9), np.log(2e-6), 81)            # tau on a log grid
    gg = np.linspace(-0.5, 0.5, 101)                             # the model's range
    hh = np.linspace(0.0, self_max, 41 if self_max > 0 else 1)
    step = {"lt": lt[1] - lt[0], "g": gg[1] - gg[0], "h": (hh[1] - hh[0]) if hh.size > 1 else 0.0}
    best = None
    for it in range(8):
        if best is not None:
            f = 0.35 ** it
            lt = np.log(best[1]) + np.linspace(-4, 4, 25) * step["lt"] * f
            gg = best[2] + np.linspace(-4, 4, 25) * step["g"] * f
            hh = np.clip(best[3] + np.linspace(-4, 4, 25) * step["h"] * f, 0.0, self_max)
        T, G, H = np.meshgrid(np.exp(lt), gg, hh, indexing="ij")
        r = memory_response(x0, n, T, G, H, s, curv, x_ss, t_ref)
        err = np.sum((r[first:] - x[first:, None, None, None]) ** 2, axis=0)
        err = np.where(np.isfinite(err), err, np.inf)
        i, j, k = np.unravel_index(np.argmin(err), err.shape)
        if it == 0 and (i in (0, lt.size - 1) or j in (0, gg.size - 1) or (k == hh.size - 1 and self_max > 0)):
            raise measure.MeasureError("memory_fit: the best fit lies on the edge of its grid")
        best = (float(err[i, j, k]), float(np.exp(lt[i])), float(gg[j]), float(hh[k]))
    err, tau, gain, self_ = best
    xf = memory_response(x0, n, tau, gain, self_, s, curv, x_ss, t_ref)
    x1_plain = float(memory_response(x0, 2, tau, 0.0, 0.0, s, curv, x_ss, t_ref)[1])
    rms = float(np.sqrt(err / (n - first)))
    tail = float(xf[2])
    if not math.isfinite(rms) or rms > 0.1 * max(abs(tail), 1e-4):
        raise measure.MeasureError(f"memory_fit: the recursion misses the response by {rms:.2e} cycles rms")
    # the closed recursion's slow eigenvalue, linear about x_ss: with s' the law's slope there
    # and the self term, c = s'' (x - u), s'' = s' / (1 + s' self gain);
    # x' = x - s'' (x - u), u' = a (u + gain s'' (x - u))
    a = math.exp(-t_ref / tau)
    sl = s + 2 * curv * x_ss
    sl = sl / (1 + sl * self_ * gain)
    mat = np.array([[1 - sl, sl], [a * gain * sl, a * (1 - gain * sl)]])
    lam = float(np.max(np.abs(np.linalg.eigvals(mat))))
    return {"tau_s": tau, "gain": gain, "self": self_, "rms": rms, "x1_plain": x1_plain,
            "tail_x": tail, "x_ss": x_ss,
            "lam_tau_s": float(-t_ref / math.log(lam)) if 0 < lam < 1 else float("inf")}


def agreement(model, transistors):
    """|model - transistors| / |transistors| in %, as the specification's block page defines the
    model rows. A missing, non-finite or zero transistor figure, or a missing model one, fails."""
    if transistors is None or model is None:
        raise measure.MeasureError("agreement: a figure is missing")
    m, t = float(model), float(transistors)
    if not (math.isfinite(m) and math.isfinite(t)):
        raise measure.MeasureError("agreement: a figure is not finite")
    if t == 0:
        raise measure.MeasureError("agreement: the transistors' figure is zero")
    return abs(m - t) / abs(t) * 100.0


def compare_step(model_figs, loop_result):
    """The model rows from the model's step case and the transistor loop's loop.json: returns
    {settle_err_pct, phase_err_pct} and both sides' figures (ns and ps)."""
    tr_settle = loop_result.get("settle_s")
    tr_shift = loop_result.get("out_shift_s")
    if tr_settle is None or tr_shift is None:
        raise measure.MeasureError("the transistor loop gave no settling time or shift (not locked?)")
    m_settle = model_figs.get("model_settle_ns")
    m_shift = model_figs.get("model_shift_ps")
    if m_settle is None or m_shift is None:
        raise measure.MeasureError("the model's step case gave no settling time or shift")
    return {"settle_err_pct": agreement(m_settle * 1e-9, tr_settle),
            "phase_err_pct": agreement(m_shift * 1e-12, tr_shift),
            "model_settle_ns": float(m_settle), "loop_settle_ns": float(tr_settle) * 1e9,
            "model_shift_ps": float(m_shift), "loop_shift_ps": float(tr_shift) * 1e12}


def params_text(params, source=""):
    """The params file: every key of the model once, "key = value", nothing else but comments."""
    missing = [k for k in KEYS if k not in params]
    dense = sorted((k for k in params if DENSE_KEY.match(k)),
                   key=lambda k: tuple(int(x) for x in k.split(".")[1:]))
    extra = [k for k in params if k not in KEYS and k not in dense]
    if missing or extra:
        raise measure.MeasureError(f"params: missing {missing[:5]}, unknown {extra[:5]}")
    lines = [f"# the model's parameters{': ' + source if source else ''}"]
    for k in KEYS + dense:
        v = float(params[k])
        if not math.isfinite(v):
            raise measure.MeasureError(f"params: {k} is not finite")
        lines.append(f"{k} = {v:.10g}")
    return "\n".join(lines) + "\n"


# ---- the extra runs, through the bench script's helpers (bench = benches/nepilo_bench.py) ----
def _osc(bench, tag, band, vt, tmax, tmeas, ncyc, tstop, **more):
    """One run of the oscillator deck; its figures."""
    base = (bench.ROOT / "benches/blocks/osc_core.sp").read_text()
    deck = bench.set_params(base, band=band, vt=f"{vt:.6f}", tmax=tmax, tmeas=tmeas, ncyc=ncyc,
                            tstop=tstop, **more)
    log = bench.ngrun.run(deck, bench.RUN / "params" / tag, bench.CORNER, "osc")
    return bench.figures(log, "osc_core_")


def _freq(bench, tag, band, vt, kind):
    """Frequency without injection: kind 'sweep' (the tuning sweep's run), '3ps' or '1p5ps'
    (from 15 ns over 20 cycles; the pulse moved past the end). From 15 ns rather than 30: with
    the block deck's 20 mV kick the tank starts near its steady amplitude, and from 15 ns the
    frequency read within 0.02 MHz and the amplitude within 0.2 mV of the reading from 30 ns
    (schematic, hand runs 2026-12-21, build/run/t15: tt band 15 at 0.67 V and band 0 at the DAC's
    top, slow band 9 at 0.64 V and band 31 at 0 V, fast band 22 at 0.85 V and band 0 at the top)."""
    if kind == "sweep":
        figs = _osc(bench, tag, band, vt, SWEEP_TMAX, "1.2n", 6, "4.0n", inj=0)
    else:
        figs = _osc(bench, tag, band, vt, {"3ps": "3p", "1p5ps": "1.5p"}[kind], "15n", 20, "23.5n",
                    inj=0, tref="40n")
    if "osc_core_freq_ghz" not in figs:
        raise measure.MeasureError(f"no frequency from the oscillator deck ({tag})")
    return figs["osc_core_freq_ghz"] * 1e9


def sweep_deck_same(bench, band, vt):
    """True when the deck that _freq's 'sweep' kind runs is, to the character, the one that the
    bench's tuning sweep runs at the same band and vtune (bench.sweep_deck)."""
    base = (bench.ROOT / "benches/blocks/osc_core.sp").read_text()
    mine = bench.set_params(base, band=band, vt=f"{vt:.6f}", tmax=SWEEP_TMAX, tmeas="1.2n",
                            ncyc=6, tstop="4.0n", inj=0)
    return mine == bench.sweep_deck(band, vt)


def correction_runs(bench, f, vts, preset):
    """The correction rule from runs at 3 ps after the start transient, against the sweep's
    deck at the same points; the band frequencies handed to the model."""
    pts = [(0, 2), (8, 0), (16, 1), (24, 2), (31, 0)]
    runs = [(b, vts[j], f"b{b:02d}_{j}") for b, j in pts]
    runs.append((preset["band"], preset["vtune"], f"b{preset['band']:02d}_preset"))
    # the sweep's frequency at the sweep's own points is the tuning sweep's run of the same
    # deck (sweep_deck_same, tested), taken from f; only the preset's point runs the sweep's deck
    for b, j in pts:
        if not sweep_deck_same(bench, b, vts[j]):
            raise measure.MeasureError(f"the sweep's deck at band {b}, vtune {vts[j]:.4f} V is not the tuning sweep's")
    jobs = [(b, v, tag, "3ps") for b, v, tag in runs] + [runs[-1] + ("sweep",)]
    got = bench.pool_map(lambda p: _freq(bench, f"{p[2]}_{p[3]}", p[0], p[1], p[3]), jobs)
    fs = np.array([f[b, j] for b, j in pts] + [got[-1]])
    f3 = np.array(got[:-1])
    corr = fit_correction(fs, f3)
    for (b, v, _), a, c in zip(runs, fs, f3):
        print(f"param_fcorr_point band {b} vtune {v:.4f} V: sweep {a / 1e9:.6f} GHz, 3 ps from 15 ns "
              f"{c / 1e9:.6f} GHz", flush=True)
    bench.say("param_fcorr_rule_ratio", 1 if corr["rule"] == "ratio" else 0, "{:d}")
    bench.say("param_fcorr_offset_mhz", corr["offset_hz"] / 1e6)
    bench.say("param_fcorr_ratio", corr["ratio"], "{:.8f}")
    bench.say("param_fcorr_resid_mhz", corr["resid_hz"] / 1e6)
    bench.say("param_fcorr_resid_max_mhz", corr["resid_max_hz"] / 1e6)
    bench.say("param_fcorr_resid_other_mhz",
              (corr["resid_ratio_hz"] if corr["rule"] == "offset" else corr["resid_offset_hz"]) / 1e6)
    corr = dict(corr, preset_3ps_hz=float(f3[-1]))
    return corr, apply_correction(corr, f)


def dense_runs(bench, corr, vts, bands, codes=DENSE_CODES):
    """The tuning sweep's deck (its 'sweep' kind: the sweep's own run) at each of codes in each
    band, through the correction rule corr: {band: {code: Hz}}, each point printed."""
    jobs = [(b, c) for b in bands for c in codes]
    got = bench.pool_map(lambda p: _freq(bench, f"dense_b{p[0]:02d}_c{p[1]:03d}", p[0],
                                         code_vtune(vts, p[1]), "sweep"), jobs)
    f = apply_correction(corr, np.array(got))
    out = {}
    for (b, c), x in zip(jobs, f):
        out.setdefault(b, {})[c] = float(x)
    return out


def lock_strength(a, b, min_dph=2.0, max_drift=6.25):
    """The injection's strength in lock from two pull runs (pull_figures) at two codes in one
    lock state: each pulse corrects P - F (pull_span_e_ps) once locked, and the tank's phase
    before it (its last rising crossing before the pulse, pull_pre_ph_ps, ahead when smaller) is
    where the pulse meets it, so strength = -d(P - F) / d(phase). Both runs must be
    locked (|pull_drift_ps| below max_drift ps) in one lock state (same_state), their phases at
    least min_dph ps apart, and the strength within (0, 1]."""
    for r in (a, b):
        for k in ("pull_span_e_ps", "pull_pre_ph_ps", "pull_drift_ps"):
            if k not in r or not math.isfinite(float(r[k])):
                raise measure.MeasureError(f"lock_strength: a pull run gave no {k}")
        if abs(float(r["pull_drift_ps"])) >= max_drift:
            raise measure.MeasureError(f"lock_strength: a pull run is not locked (drift {r['pull_drift_ps']:.2f} ps a period)")
    if not same_state(a, b):
        raise measure.MeasureError("lock_strength: the two pull runs are in different lock states")
    dph = float(a["pull_pre_ph_ps"]) - float(b["pull_pre_ph_ps"])
    if abs(dph) < min_dph:
        raise measure.MeasureError(f"lock_strength: the two runs' phases are {dph:.3f} ps apart, too close")
    s = -(float(a["pull_span_e_ps"]) - float(b["pull_span_e_ps"])) / dph
    if not 0 < s <= 1:
        raise measure.MeasureError(f"lock_strength: the strength in lock, {s:.3f}, is outside (0, 1]")
    return s


def pull_slope(f1, pull1, f2, pull2):
    """The pull's change per Hz of free-running frequency from two pull points (free-running
    frequency and pull at each); the two frequencies must differ."""
    vals = [float(x) for x in (f1, pull1, f2, pull2)]
    if not all(math.isfinite(x) for x in vals):
        raise measure.MeasureError("pull_slope: the pull points must be finite")
    if vals[0] == vals[2]:
        raise measure.MeasureError("pull_slope: the two pull points have the same frequency")
    return (vals[3] - vals[1]) / (vals[2] - vals[0])


def same_state(a, b, t16=2 * 312.5):
    """Two runs in the same lock state: the first falling clk1.6 edges after the reference
    edge (pull_clk_ph_ps) within an eighth of a clk1.6 period (t16, ps) of each other, modulo a
    period. A run without that figure fails."""
    if "pull_clk_ph_ps" not in a or "pull_clk_ph_ps" not in b:
        raise measure.MeasureError("same_state: a run gave no clk1.6 phase")
    d = (float(a["pull_clk_ph_ps"]) - float(b["pull_clk_ph_ps"])) % t16
    return min(d, t16 - d) < t16 / 8


def pull_points(extra, band):
    """The pull deck's runs that the hand-over made at band ({code: figures})."""
    out = {}
    for key in ("op", "op2"):
        part = extra.get(key, {})
        if part.get("pull") is not None and extra["op"].get("band") == band:
            out[int(part["dac"])] = part["pull"]
    return out


def pull_figures(d, vdd, npair, win):
    """The pull deck's figures (ps, ns) from its waveform d (pull.dat): at rising reference edge
    n = npair (2 ns + 10 ns n) and its pulse, the detector's windows on clk1.6 as the framing
    rule places them (measure.clk_windows, with edge_gen_div's fs_delay_s and frame_open_s from
    win, window_params): pull_span_e_ps, P's span less F's, and pull_e_ps, that plus
    edge_gen_div's det_offset_s (the detector's P - F as the model takes it); the same at edge
    n - 2 (pull_e_prev_ps: how far it still moves); pull_p_open_inj_ps, P's opening less the
    pulse; pull_inj_ns, the pulse after the edge; pull_tfree_ps, the tank's mean period over 22
    cycles from 2.3 ns after edge n; pull_tinj_ps, the tank's cycle in which the pulse starts;
    pull_drift_ps, the tank's first rising crossing after edge n + 1 less that after edge n, less
    10 ns (about +-312 ps where the lock slipped); pull_tank_ph_ps and pull_clk_ph_ps, the
    tank's first rising and clk1.6's first falling crossing after edge n (the lock state);
    pull_pre_ph_ps, the tank's last rising crossing before the pulse less edge n (negative where
    it comes before the edge): where the pulse meets the tank.
    Raises MeasureError where the waveform gives no such figure."""
    lost = [k for k in ("time", "v(outp)", "v(outn)", "v(clk16)", "v(injg)") if k not in d]
    if lost:
        raise measure.MeasureError(f"the pull run's waveform has no {', '.join(lost)}")
    t = d["time"]
    tank = d["v(outp)"] - d["v(outn)"]
    clk = measure.crossings(t, d["v(clk16)"], vdd / 2, "rise")
    clk_f = measure.crossings(t, d["v(clk16)"], vdd / 2, "fall")
    inj = measure.crossings(t, d["v(injg)"], vdd / 2, "rise")
    up = measure.crossings(t, tank, 0.0, "rise")

    def edge(n):
        return (2 + 10 * n) * 1e-9

    def pulse(n):
        p = inj[(inj > edge(n)) & (inj < edge(n) + 3e-9)]
        if p.size != 1:
            raise measure.MeasureError(f"the pull run has {p.size} pulses after reference edge {n}, not one")
        return float(p[0])

    def after(x, t0):
        x = x[x > t0]
        if x.size == 0:
            raise measure.MeasureError("the pull run ends before a crossing it needs")
        return float(x[0])

    n = int(npair)
    p = pulse(n)
    e, _, _, p_open = measure.clk_windows(clk, p, win["fs_delay_s"], win["frame_open_s"])
    e_prev = measure.clk_windows(clk, pulse(n - 2), win["fs_delay_s"], win["frame_open_s"])[0]
    free = up[up > edge(n) + 2.3e-9]
    if free.size < 23 or free[22] > edge(n + 1):
        raise measure.MeasureError("the pull run has no 22 free tank cycles after the pulse")
    cyc = up[up <= p]
    if cyc.size == 0:
        raise measure.MeasureError("the pull run has no tank crossing before the pulse")
    ph_n, ph_n1 = after(up, edge(n)), after(up, edge(n + 1))
    return {"pull_span_e_ps": e * 1e12, "pull_e_ps": (e + win["det_offset_s"]) * 1e12,
            "pull_e_prev_ps": (e_prev + win["det_offset_s"]) * 1e12,
            "pull_p_open_inj_ps": p_open * 1e12, "pull_inj_ns": (p - edge(n)) * 1e9,
            "pull_tfree_ps": float(free[22] - free[0]) / 22 * 1e12,
            "pull_tinj_ps": float(after(up, cyc[-1]) - cyc[-1]) * 1e12,
            "pull_drift_ps": (ph_n1 - ph_n - 10e-9) * 1e12,
            "pull_tank_ph_ps": (ph_n - edge(n)) * 1e12,
            "pull_pre_ph_ps": (float(cyc[-1]) - edge(n)) * 1e12,
            "pull_clk_ph_ps": (after(clk_f, edge(n)) - edge(n)) * 1e12}


def pull_run(bench, band, code, vt, tag, win):
    """The pull deck (benches/pull.sp: the tank side of the loop's circuit, injection on) at one
    band and DAC code, its figures printed as param_TAG_* (pull_figures, win: window_params)."""
    base = (bench.ROOT / "benches/pull.sp").read_text()
    npair = int(re.search(r"^\.param npair=(\d+)", base, re.M).group(1))
    deck = bench.set_params(base, band=band, code=code, vt=f"{vt:.6f}")
    run_dir = bench.RUN / "params" / tag
    bench.ngrun.run(deck, run_dir, bench.CORNER, "pull")
    figs = pull_figures(measure.read_wrdata(run_dir / "pull.dat"), bench.VDD, npair, win)
    for k, v in figs.items():
        bench.say(f"param_{tag}_{k[len('pull_'):]}", v)
    return figs


def pull_step_run(bench, band, code, vt, tag="pull_step"):
    """The pull-step deck (benches/pull_step.sp) at one band and DAC code, as long as the pull
    deck (its npair), the reference later by STEP from edge MEM_STEP_EDGE on (the bench's
    ref_pwl, the pull deck's edges otherwise). Returns its waveform (pull_step.dat)."""
    npair = int(re.search(r"^\.param npair=(\d+)", (bench.ROOT / "benches/pull.sp").read_text(),
                          re.M).group(1))
    base = (bench.ROOT / "benches/pull_step.sp").read_text()
    deck = bench.set_params(base, band=band, code=code, vt=f"{vt:.6f}", npair=npair)
    deck, n = bench.REF_LINE.subn(lambda _: bench.ref_pwl(npair + 2, MEM_STEP_EDGE, STEP, 2e-9), deck)
    if n != 1:
        raise measure.MeasureError(f"the pull-step deck has {n} reference lines, not one")
    run_dir = bench.RUN / "params" / tag
    bench.ngrun.run(deck, run_dir, bench.CORNER, "pull_step")
    return measure.read_wrdata(run_dir / "pull_step.dat")


def memory_params(bench, base, step, s, curv, c_ss, tag="mem"):
    """The memory's keys (inj_mem_tau_s, inj_mem_gain) from the pull run's and the pull-step
    run's waveforms (memory_figures, memory_fit with the model's injection law s, curv about
    the steady correction c_ss), each figure printed as param_TAG_*."""
    figs = memory_figures(base, step, bench.VDD)
    fit = memory_fit(figs["x"], STEP * F0, s, curv, c_ss)
    bench.say(f"param_{tag}_pre_max_ps", figs["pre_max_s"] * 1e12)
    for key, when in (("x", "before"), ("y", "0.5 ns after")):
        print(f"param_{tag}_{key} {when} each pulse from the step's (ps): "
              + " ".join(f"{v / F0 * 1e12:+.3f}" for v in figs[key]), flush=True)
    xf = memory_response(STEP * F0, len(figs["x"]), fit["tau_s"], fit["gain"], fit["self"], s, curv,
                         fit["x_ss"])
    print(f"param_{tag}_fit before each pulse (ps): " + " ".join(f"{v / F0 * 1e12:+.3f}" for v in xf),
          flush=True)
    bench.say(f"param_{tag}_tau_ns", fit["tau_s"] * 1e9)
    bench.say(f"param_{tag}_gain", fit["gain"])
    bench.say(f"param_{tag}_rms_ps", fit["rms"] / F0 * 1e12)
    bench.say(f"param_{tag}_tail_ps", fit["tail_x"] / F0 * 1e12)
    bench.say(f"param_{tag}_x1_ps", figs["x"][1] / F0 * 1e12)
    bench.say(f"param_{tag}_self", fit["self"])
    bench.say(f"param_{tag}_x1_plain_ps", fit["x1_plain"] / F0 * 1e12)
    bench.say(f"param_{tag}_phase_tau_ns", fit["lam_tau_s"] * 1e9)
    bench.say(f"param_{tag}_steady_ps", fit["gain"] * c_ss * math.exp(-measure.TREF / fit["tau_s"])
              / (1 - math.exp(-measure.TREF / fit["tau_s"])) / F0 * 1e12)
    pini = figs.get("pini_v")
    if pini:
        print(f"param_{tag}_pini_mv a period from edge 1: " + " ".join(f"{v * 1e3:+.2f}" for v in pini),
              flush=True)
    return fit, figs


# the corner at which the oscillator deck also runs at 1.5 ps steps beside the 3 ps run: a check
# of the time step's frequency error ((w h)^2 / 12, nearly the same at every corner) that no
# row and no parameter takes, so it is made at one corner only, and by the blocks bench only
# (the loop bench, which holds the same oscillator deck, leaves it out), to keep CI's time
CHECK_1P5PS_CORNER = "tt"


def operating_point_runs(bench, pts, vts, band, win=None, rail=None):
    """At the DAC code nearest the vtune where the corrected curve of band (pts: its points,
    curve) gives 3.2 GHz (the free-running 3.2 GHz code): the oscillator deck at 3 ps (and at 1.5 ps at
    CHECK_1P5PS_CORNER in the blocks bench, win None), and with win (window_params: the loop
    bench) the pull deck there (pull_run). rail ('fast' or 'slow': no band's range holds
    3.2 GHz, rail_preset): where the curve does not cross 3.2 GHz, the DAC's end code that the
    logic runs to (vtune_or_rail) instead; without rail a curve that does not cross it fails.
    With win, the pull deck also runs at the second pull point, PULL_STEP codes above the code
    (below it at the DAC's top), beside the first. Returns (code, vt, f_3ps, f_1p5ps or None,
    the pull run's figures or None, the pull-step run's waveform or None, (the second code, its
    vt, its pull run's figures or None))."""
    lsb = (vts[2] - vts[0]) / 255
    if rail is None:
        v_op = vtune_for(pts, F0)
    else:
        v_op, side = vtune_or_rail(pts, F0)
        if side is not None:
            print(f"# param_op: band {band}'s corrected curve does not cross 3.2 GHz ({RAIL_WORDS[side]}): "
                  f"the runs below are at the DAC's end code that the logic runs to, not at a "
                  f"free-running 3.2 GHz code", flush=True)
    code = int(np.clip(round((v_op - vts[0]) / lsb), 0, 255))
    vt = vts[0] + code * lsb

    code2 = code + PULL_STEP if code <= 255 - PULL_STEP else code - PULL_STEP
    vt2 = vts[0] + code2 * lsb

    def one(kind):
        if kind == "pull":
            return pull_run(bench, band, code, vt, "pull_op", win)
        if kind == "pull2":
            return pull_run(bench, band, code2, vt2, "pull_op2", win)
        if kind == "pull_step":
            return pull_step_run(bench, band, code, vt)
        return _freq(bench, f"op_{kind}", band, vt, kind)

    check = bench.CORNER == CHECK_1P5PS_CORNER and win is None
    # the pull-step run only where its memory figures are handed to the model (MEM_HAND_OVER):
    # no figure of the bench needs it otherwise
    kinds = ((["pull", "pull2"] + (["pull_step"] if MEM_HAND_OVER else [])) if win is not None else []) \
        + (["1p5ps"] if check else []) + ["3ps"]
    got = dict(zip(kinds, bench.pool_map(one, kinds)))
    return (code, vt, got["3ps"], got.get("1p5ps"), got.get("pull"), got.get("pull_step"),
            (code2, vt2, got.get("pull2")))


# the single-pulse sweep's positions about the lock point found, for its largest steps: the
# step rises to its largest about 70 ps after the lock point and falls to its least about 45 ps
# before it (tt, band 13, extracted core, hand runs 2026-12-23), turning to the other lock
# point's branch about 90 ps after and 66 ps before it
EXTREME_OFFSETS = (-60e-12, -52e-12, -44e-12, -36e-12, 44e-12, 56e-12, 64e-12, 72e-12, 80e-12)


# The lock range's largest steady corrections against the single pulse's largest steps: the
# pull deck at tt, band 13, extracted core, 35 reference periods a code (hand runs 2026-12-23,
# build/lockrange): locked at codes 144 to 168 (-2.27 to +6.57 MHz free-running), slipping at
# 140 and 172, where the most that the pulses corrected was -10.8 and +23.1 ps a period; the
# single pulse's largest steps there (the oscillator deck at code 160) were -27.2 and +53.2 ps.
# In lock each pulse meets the charge that the pulses before it left on the coupling capacitors
# (the tank creeps back after a pulse that advanced it), so the steady correction stays well
# below what one pulse makes. These two shares carry that to the other corners, where the lock
# range is not measured by such runs (typed in from those runs; the row frame_lock checks the
# lock at tt's framing codes on transistors)
LOCK_EDGE_FAST = 23.1 / 53.2
LOCK_EDGE_SLOW = 10.8 / 27.2


def step_extremes(positions, shifts, x0):
    """The single pulse's largest steps on each side of its lock point x0: (late, early) in s,
    late the largest positive step of a pulse after x0, early the largest negative step's size
    of a pulse before it (a pulse past the unstable point belongs to the other branch and has
    the other sign, so it is not counted). Fails where a side has no such step."""
    x, y = _finite("step_extremes", positions, shifts)
    late = y[(x > x0) & (y > 0)]
    early = y[(x < x0) & (y < 0)]
    if late.size == 0 or early.size == 0:
        raise measure.MeasureError("step_extremes: the sweep has no positive step after the lock "
                                   "point or no negative step before it")
    return float(late.max()), float(-early.min())


def injection_runs(bench, band, vt, offsets=(-27e-12, -18e-12, -9e-12, 0.0, 9e-12, 18e-12, 27e-12),
                   extremes=EXTREME_OFFSETS):
    """One pulse at positions near the expected lock point (LOCK_GUESS before the falling zero
    crossing of the differential output, half a period after the rising one), plus the deck's
    own position; the slope of the phase step at its rising zero. The pulse is inj_pulse_edge's
    from one reference edge at tref (the oscillator deck's header): the pulse follows the edge
    by the block's own delay, so moving tref moves the pulse by as much, and each run's pulse
    position (osc_core_inj_at_ps) is the one measured on the switch's gate."""
    def one(tref):
        figs = _osc(bench, f"inj_{tref * 1e12:.0f}", band, vt, "3p", "1.2n", 6,
                    f"{(tref + 1.6e-9) * 1e9:.4f}n", inj=1, tref=f"{tref * 1e9:.5f}n")
        need = ("osc_core_freq_ghz", "osc_core_inj_at_ps", "osc_core_inj_shift_ps")
        if any(k not in figs for k in need):
            raise measure.MeasureError(f"the oscillator deck gave no injection figures (reference edge at {tref:.4g} s)")
        return figs
    t0 = 3.825e-9
    first = one(t0)
    period = 1e-9 / first["osc_core_freq_ghz"]
    target = period / 2 - LOCK_GUESS
    at0 = first["osc_core_inj_at_ps"] * 1e-12
    trefs = [t0 + (target + d - at0) % period for d in offsets]
    rest = bench.pool_map(one, trefs)
    pos, sh = [], []
    for figs in [first] + rest:
        at = figs["osc_core_inj_at_ps"] * 1e-12
        at -= period * round((at - target) / period)    # unwrap about the target
        pos.append(at)
        sh.append(figs["osc_core_inj_shift_ps"] * 1e-12)
    for a, s in sorted(zip(pos, sh)):
        print(f"param_inj_point pulse {a * 1e12:.1f} ps after a rising crossing: step {s * 1e12:+.2f} ps",
              flush=True)
    slope, x0, curv = inj_fit(pos, sh)
    # the largest steps, from pulses further from the lock point found
    far = bench.pool_map(one, [t0 + (x0 + d - at0) % period for d in extremes])
    for figs in far:
        at = figs["osc_core_inj_at_ps"] * 1e-12
        at -= period * round((at - x0) / period)
        pos.append(at)
        sh.append(figs["osc_core_inj_shift_ps"] * 1e-12)
        print(f"param_inj_point pulse {at * 1e12:.1f} ps after a rising crossing: step "
              f"{sh[-1] * 1e12:+.2f} ps", flush=True)
    late, early = step_extremes(pos, sh, x0)
    return slope, x0, period, curv, late, early


def hand_over(bench, blk, f, vts, preset, pull=True):
    """Every parameter of the model from this run, each printed; the params dict and the
    figures behind it (for model.json).

    pull (both benches): the pull deck's two runs give the injection's pull and its strength in
    lock; without them (pull=False, or where no band's range holds 3.2 GHz, rail_preset) the
    pull is left at none (inj_pull_hz 0, slope 0) and the law is the single pulse's, scaled by
    1, with its largest corrections limited as in lock, and the bench says so."""
    need = {"dac_r2r8": ("dac_r2r8_vmin_v", "dac_r2r8_vmax_v", "dac_r2r8_tau_ns"),
            "gro_tdc": ("gro_tdc_fit_lsb_ps", "gro_tdc_fit_offset_ps", "gro_tdc_dith_pct"),
            "edge_gen_div": ("edge_gen_div_diff_ps", "edge_gen_div_width0_ps",
                             "edge_gen_div_open1_clk_ps", "edge_gen_div_fs_delay_ps"),
            "inj_pulse_edge": ("inj_pulse_edge_delay_ns", "inj_pulse_edge_width_ps")}
    for deck, names in need.items():
        for n in names:
            if n not in blk.get(deck, {}):
                raise measure.MeasureError(f"the {deck} deck gave no {n}: the model's parameters are incomplete")
    dac, tdc = blk["dac_r2r8"], blk["gro_tdc"]
    corr, fm = correction_runs(bench, f, vts, preset)
    # the band that the logic's own search takes (the model's band search: injection off, mid
    # code, so only the band frequencies matter): the pull and the injection are measured there
    rail = preset.get("rail")
    band = search_band(bench, fm, dac, tdc, blk, rail)
    if rail is None:
        bench.say("param_search_band", band, "{:d}")
        # the band that the logic tunes in: the search's, or, where 3.2 GHz lies outside its
        # corrected range, the neighbour that the sequencer's rail rule steps to (one band
        # towards the frequency)
        band = tuning_band(fm, band)
        bench.say("param_tune_band", band, "{:d}")
    else:
        # no band's range holds 3.2 GHz (rail_preset): the search ends with cal_fail at its end
        # band, and the parameters' runs take that band at the end probe's DAC code
        print(f"# param_search_band, param_tune_band: none: the model's band search ended with "
              f"cal_fail ({RAIL_WORDS[rail]}) at band {band}, the end band it probed last; the "
              f"runs below take band {band} at DAC code {preset['dac']}, its end probe's code",
              flush=True)
    # the dense points of the band that the logic tunes in and its two neighbours (the rail
    # rule's steps), through the correction rule; at the preset point the 3 ps run after the
    # start transient itself, where the sweep's deck runs at 3.2 GHz
    dense = dense_runs(bench, corr, vts, [b for b in (band - 1, band, band + 1) if 0 <= b < N_BANDS])
    if rail is None and int(preset["band"]) in dense:
        dense[int(preset["band"])][int(preset["dac"])] = corr["preset_3ps_hz"]
    pts = curve(vts, fm[band], dense.get(band))
    win = window_params(blk["edge_gen_div"])
    if pull and rail is not None:
        print("# param_pull, param_inj_lock_strength: not measured: no band's range holds 3.2 GHz, "
              "so the tank locks at no code of the band taken (no pull runs); the model takes the "
              "single pulse's law", flush=True)
        pull = False
    code_op, vt_op, f3_op, f15_op, pl, pl_step, second = operating_point_runs(
        bench, pts, vts, band, win if pull else None, rail)
    bench.say("param_op_band", band, "{:d}")
    bench.say("param_op_dac", code_op, "{:d}")
    bench.say("param_op_vtune_v", vt_op)
    # the converged figure (1.5 ps steps) beside the loop's (3 ps), both after the start transient
    bench.say("param_op_f_3ps_ghz", f3_op / 1e9, "{:.6f}")
    if f15_op is not None:
        bench.say("param_op_f_1p5ps_ghz", f15_op / 1e9, "{:.6f}")
    else:
        print(f"# param_op_f_1p5ps_ghz: the 1.5 ps check runs in the blocks bench at "
              f"{CHECK_1P5PS_CORNER} only", flush=True)
    # the model's frequency there (the band's lines through its corrected points) less the
    # oscillator deck's at 3 ps: what the model's settled code inherits
    f_model = curve_at(pts, vt_op)
    bench.say("param_op_model_ferr_mhz", (f_model - f3_op) / 1e6)
    if not pull:
        f_pull, slope_pull, code2, vt2, pl, pl2, pull2 = 0.0, 0.0, None, None, None, None, None
    else:
        # the pull's slope and the strength in lock: a second pull point PULL_STEP codes above
        # the first (towards the middle of the lock range, which lies above the free-running
        # 3.2 GHz code: the tank takes a larger correction when it runs fast than slow), below
        # it at the top of the DAC's range; the model's pull is the line through the two points
        code2, vt2, pl2 = second
        # the pull is taken from the windows' spans, without edge_gen_div's det_offset_s, which
        # the model adds to its P windows itself; and against the model's own curve at that code
        # (not the oscillator deck's frequency there): the model then runs, between pulses, at the
        # frequency that the pull deck (the loop's tank side) measured, whatever its curve's
        # error at the code
        f_pull = inj_pull_hz(pl["pull_span_e_ps"] * 1e-12, f_model)
        f_model2 = curve_at(pts, vt2)
        pull2 = inj_pull_hz(pl2["pull_span_e_ps"] * 1e-12, f_model2)
        # the line holds within one lock state of the tank and divider (their P - F curves differ,
        # docs/failures/loop-detector-lock-state.md): two points in different states give no slope
        same = same_state(pl, pl2)
        bench.say("param_pull_same_state", int(same), "{:d}")
        slope_pull = pull_slope(f_model, f_pull, f_model2, pull2) if same else 0.0
        bench.say("param_op2_dac", code2, "{:d}")
        bench.say("param_op2_pull_mhz", pull2 / 1e6)
        # the pull deck's own period between injections, as a check of the pull from P - F
        bench.say("param_op_pull_tfree_mhz", (1e12 / pl["pull_tfree_ps"] - f3_op) / 1e6)
    slope, x0, period, curv, c_late, c_early = injection_runs(bench, band, vt_op)
    bench.say("param_inj_single_slope", slope)
    bench.say("param_inj_single_late_ps", c_late * 1e12)
    bench.say("param_inj_single_early_ps", c_early * 1e12)
    # the strength in lock (the two pull points' corrections against their phases) and the
    # single pulse's law scaled to it: its slope, curvature and largest steps (the lock range)
    if pull:
        s_lock = lock_strength(pl, pl2)
        bench.say("param_inj_lock_strength", s_lock)
        ratio = s_lock / slope
    else:
        ratio = 1.0
        print("# param_inj_lock_strength: not measured (no pull runs): the single pulse's law", flush=True)
    bench.say("param_inj_lock_ratio", ratio)
    bench.say("param_inj_lock_at_ps", x0 * 1e12)
    # the step's curvature about the lock point, per output cycle: the model's realignment is
    # slope x + curvature x^2 (x the phase error in cycles), as the sweep's parabola gives it
    bench.say("param_inj_curv_per_cycle", curv * period)
    before = period / 2 - x0
    bench.say("param_inj_lock_before_zero_ps", before * 1e12)
    mem = None
    if pull and MEM_HAND_OVER:
        # the coupling capacitors' memory (the model's (3a)): the pull-step run against pull_op
        # at the same code, fitted with the model's own law (3) about the correction that the
        # pull at that code needs a period (the model's frequency there with the pull, times
        # 10 ns, less 32 cycles)
        c_ss = (f_model + f_pull) * measure.TREF - N_DIV
        bench.say("param_mem_c_ss_ps", c_ss / F0 * 1e12)
        mem, _ = memory_params(bench, measure.read_wrdata(bench.RUN / "params" / "pull_op" / "pull.dat"),
                               pl_step, slope, curv * period, c_ss)
    if pull and not MEM_HAND_OVER:
        print("# param_mem: the coupling capacitors' memory is not measured here: it is handed to "
              "the model only with MEM_HAND_OVER (benches/pull_step.sp, memory_fit)", flush=True)
    params = {}
    for k in range(N_BANDS):
        for j, p in enumerate(("lo", "mid", "hi")):
            params[f"f_{p}_hz.{k}"] = float(fm[k, j])
    params.update({
        "vtune_lo_v": dac["dac_r2r8_vmin_v"], "vtune_hi_v": dac["dac_r2r8_vmax_v"],
        "dac_tau_s": dac["dac_r2r8_tau_ns"] * 1e-9,
        "tdc_lsb_s": tdc["gro_tdc_fit_lsb_ps"] * 1e-12, "tdc_offset_s": tdc["gro_tdc_fit_offset_ps"] * 1e-12,
        "tdc_dith_frac": tdc["gro_tdc_dith_pct"] / 100,
        **window_params(blk["edge_gen_div"]),
        "inj_strength": ratio * slope, "inj_curv": ratio * curv * period,
        "inj_cmax_fast": LOCK_EDGE_FAST * c_late / period,
        "inj_cmax_slow": LOCK_EDGE_SLOW * c_early / period,
        "inj_pull_hz": f_pull, "inj_pull_f_hz": f_model,
        "inj_pull_slope": slope_pull,
        # the coupling capacitors' memory (the model's (1a)): the pull-step run against pull_op
        "inj_mem_gain": mem["gain"] if mem and MEM_HAND_OVER else 0.0,
        "inj_mem_tau_s": mem["tau_s"] if mem and MEM_HAND_OVER else 100e-9,
        "inj_mem_self": mem["self"] if mem and MEM_HAND_OVER else 0.0,
        "t_inj_s": blk["inj_pulse_edge"]["inj_pulse_edge_delay_ns"] * 1e-9,
        # t_inj_s is the pulse's 50 % rise; the lock point's zero crossing comes half the
        # pulse's width later (its centre, as the oscillator deck places its pulse) plus the
        # sweep's lead of the centre before the zero crossing
        "inj_lead_s": blk["inj_pulse_edge"]["inj_pulse_edge_width_ps"] * 0.5e-12 + before})
    for b in sorted(dense):
        for c in sorted(dense[b]):
            params[f"f_code_hz.{b}.{c}"] = float(dense[b][c])
        print(f"param_band_dense {b:2d}: " + " ".join(f"{c}:{dense[b][c] / 1e9:.6f}" for c in sorted(dense[b]))
              + " GHz", flush=True)
    for k in range(N_BANDS):
        print(f"param_band {k:2d}: " + " ".join(f"{params[f'f_{p}_hz.{k}'] / 1e9:.6f}"
                                               for p in ("lo", "mid", "hi")) + " GHz", flush=True)
    for key in KEYS[3 * N_BANDS:]:
        bench.say("param_" + key.replace(".", "_"), params[key])
    bench.say("param_dac_lsb_v", (params["vtune_hi_v"] - params["vtune_lo_v"]) / 255)
    extra = {"memory": mem, "correction": corr, "op": {"band": band, "dac": code_op, "vtune_v": vt_op, "f_3ps_hz": f3_op,
                                        "f_1p5ps_hz": f15_op, "pull": pl},
             "op2": {"dac": code2, "vtune_v": vt2, "pull": pl2, "pull_hz": pull2},
             "inj": {"slope": slope, "zero_at_s": x0, "period_s": period}}
    return params, extra


def search_band(bench, fm, dac, tdc, blk, rail=None):
    """The band that the model's band search takes with these band frequencies: the model's
    calfail case (the band search and the DAC search of the band taken, start mode off) with
    the framing sample held low (+fs_stuck=0: no code qualifies, so FRAME fails and idles with
    injection off, and nothing runs with the neutral keys below), for SEARCH_MAX_US, read as the
    band with which FRAME was entered (frame_in_band: after the DAC search's band step, if any).
    The keys that only matter with injection on are given neutral values (no injection in the
    search). Fails when the search found no band, unless rail ('fast' or 'slow': the sweep
    puts every band on that side of 3.2 GHz, rail_preset) says so too: then the end band that
    the search ended at with cal_fail, which must be rail's end band with the logic's cal_fast
    (STATUS[5]) saying the same side."""
    import model_run
    probe = {f"f_{p}_hz.{k}": float(fm[k, j]) for k in range(N_BANDS)
             for j, p in enumerate(("lo", "mid", "hi"))}
    probe.update({"vtune_lo_v": dac["dac_r2r8_vmin_v"], "vtune_hi_v": dac["dac_r2r8_vmax_v"],
                  "dac_tau_s": dac["dac_r2r8_tau_ns"] * 1e-9,
                  "tdc_lsb_s": tdc["gro_tdc_fit_lsb_ps"] * 1e-12,
                  "tdc_offset_s": tdc["gro_tdc_fit_offset_ps"] * 1e-12,
                  "tdc_dith_frac": tdc["gro_tdc_dith_pct"] / 100,
                  "inj_strength": 0.9, "inj_curv": 0.0, "inj_pull_hz": 0.0,
                  "inj_pull_f_hz": F0, "inj_pull_slope": 0.0, "inj_mem_gain": 0.0,
                  "inj_mem_tau_s": 100e-9, "inj_mem_self": 0.0,
                  "t_inj_s": blk["inj_pulse_edge"]["inj_pulse_edge_delay_ns"] * 1e-9,
                  "inj_lead_s": 0.0, **window_params(blk["edge_gen_div"])})
    figs = model_run.run(model_binary(bench), probe, "calfail", bench.RUN / "model" / "band_search",
                         max_us=SEARCH_MAX_US, fs_stuck=0)
    return search_result(figs, rail)


# the band search (57.6 to 83.5 us), the DAC search (up to two of about 133 us, and a code-0
# probe) and the framing's failure (28.7 us), with margin
SEARCH_MAX_US = 500


def search_result(figs, rail=None):
    """search_band's reading of the calfail case's figures (see there)."""
    if "final_band" not in figs or figs.get("cal_fail") not in (0, 1):
        raise measure.MeasureError("the model's band search printed no final band or cal_fail")
    if figs["cal_fail"] == 0:
        if int(figs.get("frame_in_band", -1)) < 0:
            raise measure.MeasureError("the model's band search had not ended (no FRAME entered)")
        return int(figs["frame_in_band"])
    if rail is None:
        raise measure.MeasureError("the model's band search found no band at this corner")
    end = N_BANDS - 1 if rail == "fast" else 0
    if figs.get("cal_fast") != (1 if rail == "fast" else 0) or int(figs["final_band"]) != end:
        raise measure.MeasureError(
            f"the model's band search ended with cal_fail at band {figs['final_band']:g}, cal_fast "
            f"{figs.get('cal_fast')}, where the sweep puts {RAIL_WORDS[rail]} (end band {end})")
    return end


def model_binary(bench):
    """The model, built once in this run's folder (benches/model_run.py)."""
    import model_run
    return model_run.build(bench.RUN / "model_build")

def run_model(bench, params, extra):
    """The model's cold start (with its trace) and lock loss at this corner's parameters;
    prints the model rows' figures and writes model.json. Returns the cold start's figures, the
    model's binary and the oscillator's gain (Hz/V) at the settled code (param_kvco_mhz_per_v)."""
    import model_run
    (bench.RUN / "model.params").write_text(params_text(params, f"corner {bench.CORNER}, run {bench.RUN}"))
    binary = model_binary(bench)
    # the settled code is the mean over the last 250 us of a 400 us hold after the lock flag:
    # the 5 kHz loop still moves the code for about 150 us after the flag rises (tt: code 147.0
    # after a 50 us hold against 159.8 after 200 us and after 600 us), and the locked code
    # wanders under the GRO's carried quantisation with a period near 100 us (slow, 2026-12-21:
    # 50 us means from 130.7 to 134.3 codes between 135 and 385 us, their 250 us mean 132.5,
    # where the trim points' line, the pull's two points then, put the detector's zero at 133.2), so a mean over 50 us can
    # sit two codes off the zero (docs/failures/loop-slow-divider-framed.md)
    trace = bench.RUN / "model" / "coldstart_trace.csv"
    cold = coldstart(binary, params, bench.RUN / "model" / "coldstart", trace)
    if not cold["locked"]:
        return no_lock_figures(bench, params, extra, cold, binary)
    loss = model_run.run(binary, params, "lockloss", bench.RUN / "model" / "lockloss")
    for name in ("coldstart_us", "model_band", "model_dac", "model_dac_frac", "lock_point_ps", "lock_half"):
        if name not in cold:
            raise measure.MeasureError(f"the model's cold start printed no {name}")
    if "lockloss_cycles" not in loss:
        raise measure.MeasureError("the model's lock-loss case printed no lockloss_cycles")
    bench.say("coldstart_us", cold["coldstart_us"])
    bench.say("lockloss_cycles", loss["lockloss_cycles"])
    t_us, dac = trace_codes(trace)
    t_end = float(t_us[-1])
    if int(cold.get("lock_rises", 1)) > 1:
        # the flag fell and the hold began again: the last SETTLE_AVG_US of the final hold cover
        # only part of the locked code's wander, so the settled code is the trace's mean from
        # SETTLE_HOLD_US - SETTLE_AVG_US after the first lock to the end, as one unbroken hold's
        # window would start (with one rise the model's own mean, over the same window)
        t_lock = first_lock_us(trace)
        m = trace_mean(t_us, dac, t_lock + SETTLE_HOLD_US - SETTLE_AVG_US, t_end)
        bench.say("model_dac_final_hold", int(cold["model_dac"]) + float(cold["model_dac_frac"]))
        print(f"# model_dac: the flag rose {int(cold['lock_rises'])} times; the settled code is the "
              f"mean from {t_lock + SETTLE_HOLD_US - SETTLE_AVG_US:.1f} to {t_end:.1f} us", flush=True)
        cold = dict(cold, model_dac=float(int(m)), model_dac_frac=m - int(m))
    bench.say("model_band", int(cold["model_band"]), "{:d}")
    bench.say("model_dac", int(cold["model_dac"]), "{:d}")
    bench.say("model_dac_frac", cold["model_dac_frac"])
    # how far the locked code wanders: the spread of its 10 us means over the averaging window
    bench.say("model_dac_wander_codes",
              measure.code_wander(t_us, dac, t_end - SETTLE_AVG_US, t_end, block=10.0))
    # the lock point (model): phase at the reference edges, and which of the two it is
    bench.say("model_lock_point_ps", cold["lock_point_ps"])
    bench.say("model_lock_half", int(cold["lock_half"]), "{:d}")
    lsb = (params["vtune_hi_v"] - params["vtune_lo_v"]) / 255
    code = int(cold["model_dac"]) + float(cold["model_dac_frac"])
    kv = model_gain(params, cold["model_band"], params["vtune_lo_v"] + code * lsb)
    bench.say("param_kvco_mhz_per_v", kv / 1e6)
    bench.say("param_kvco_khz_per_code", kv * lsb / 1e3)
    # the tuning loop's bandwidth where the model settles (budget/model.py, loop_bandwidth: this
    # run's TDC step, the DAC's step there with injection on, the logic's GAIN), at every corner
    from budget.model import loop_bandwidth
    bench.say("param_loop_bw_khz", loop_bandwidth(kv * lsb * (1.0 + params["inj_pull_slope"]),
                                                  params["tdc_lsb_s"], bench.GAIN) / 1e3)
    (bench.RUN / "model.json").write_text(json.dumps({
        "corner": bench.CORNER, "view": bench.ngrun.view(),
        "source": f"model (real-number), parameters from this run's block decks ({bench.ngrun.view()})",
        "params": params, "coldstart": cold, "lockloss": loss,
        "kvco_hz_per_v": kv, "kvco_hz_per_code": kv * lsb, **extra}, indent=1))
    return cold, binary, kv


# the cold start's longest wait for the lock flag (the model's +max_us, its own default): above
# the specification's 500 us (row cold_start; tests/test_model_params.py reads the row's
# bound), so that the wait, printed as coldstart_us for a cold start that never locked, can
# only fail the row
COLDSTART_MAX_US = 600.0


def coldstart(binary, params, run_dir, trace):
    """The model's cold start (run_model's hold, average and steady limits, its trace) with
    the lock flag awaited for COLDSTART_MAX_US: its figures and locked = True; or, where the run
    ended without the lock flag and with cal_fail (no_lock_stop on its output), that reading
    and locked = False. Any other stop raises."""
    import model_run
    # a log of an earlier run in the folder is never read as this run's
    (pathlib.Path(run_dir) / "model.log").unlink(missing_ok=True)
    try:
        figs = model_run.run(binary, params, "coldstart", run_dir, trace=str(pathlib.Path(trace).resolve()),
                             hold_us=SETTLE_HOLD_US, avg_us=SETTLE_AVG_US, steady_max_us=SETTLE_MAX_US,
                             max_us=COLDSTART_MAX_US)
    except model_run.ModelError as e:
        log = pathlib.Path(run_dir) / "model.log"
        if not log.is_file():
            raise
        try:
            stop = no_lock_stop(log.read_text(), COLDSTART_MAX_US)
        except measure.MeasureError as why:
            raise measure.MeasureError(f"{e} ({why})") from None
        return dict(stop, locked=False)
    return dict(figs, locked=True)


NO_LOCK_LINE = re.compile(r"^nepilo_model: no lock within ([0-9.]+) us "
                          r"\(mode (\d+), band (\d+), DAC (\d+)\)\s*$")
# the model's own lines of a cold start that waited for the flag to the end (model_top.sv)
NO_LOCK_OK = (re.compile(r"^nepilo_model: case coldstart, parameters "),
              re.compile(r"^nepilo_model: oscillator started at "), NO_LOCK_LINE)
M_BAND = 1              # the sequencer's BAND mode, where it idles after cal_fail (rtl/sequencer.sv)


M_FRAME = 5             # the sequencer's FRAME mode, where it idles after frame_fail


def no_lock_stop(log, max_us=COLDSTART_MAX_US):
    """The output (model.log) of the model's cold-start case that exited non-zero, read as a
    cold start that ended without the lock flag: the case waited max_us for the flag
    ('no lock within max_us us (mode M, band B, DAC D)', the model's to_lock), the flag never
    rose (lock_rises_seen = 0), and the logic idles after a failure flag: cal_fail
    (cal_fail_seen = 1) in BAND (mode 1), or frame_fail (frame_fail_seen = 1: no DAC code of the
    framing's tries locked the tank) in FRAME (mode 5). Returns {wait_us, fail ('cal' or
    'frame'), cal_fast (STATUS[5]: 1 every band too fast, 0 too slow), mode, band, dac,
    frame_in_dac, frame_in_band (where the framing's first try read its codes; -1 none)}.
    Raises MeasureError on any other output: another stop (an assertion, no steady lock after
    a lock, a parameter refused), a wait other than max_us, a missing or garbled figure, the
    flag seen, no failure flag, or a flag that does not match the mode."""
    import model_run
    lines = log.splitlines()
    own = [ln.strip() for ln in lines if ln.strip().startswith("nepilo_model:")]
    other = [ln for ln in own if not any(rx.match(ln) for rx in NO_LOCK_OK)]
    if other:
        raise measure.MeasureError(f"the cold start stopped otherwise: {other[0]}")
    stops = [NO_LOCK_LINE.match(ln) for ln in own if NO_LOCK_LINE.match(ln)]
    if len(stops) != 1:
        raise measure.MeasureError(f"the cold start's output has {len(stops)} lines 'no lock within', not one")
    fatal = [ln for ln in lines if "%Fatal" in ln]
    if len(fatal) != 1 or "nepilo_model: the case could not run to its end" not in fatal[0]:
        raise measure.MeasureError("the cold start's output has no single stop of the case itself")
    wait, mode, band, dac = float(stops[0].group(1)), int(stops[0].group(2)), int(stops[0].group(3)), \
        int(stops[0].group(4))
    if abs(wait - max_us) > 0.05:
        raise measure.MeasureError(f"the cold start waited {wait:g} us for the flag, not the {max_us:g} us asked")
    figs = model_run.figures(log)
    names = ("cal_fail_seen", "cal_fast_seen", "lock_rises_seen", "frame_fail_seen", "frame_in_dac",
             "frame_in_band")
    for name in names:
        hits = [ln for ln in lines if re.match(rf"^\s*{name}\s*=", ln)]
        if len(hits) != 1 or name not in figs:
            raise measure.MeasureError(f"the cold start's output has no single figure {name}")
    if figs["lock_rises_seen"] != 0:
        raise measure.MeasureError(f"the cold start saw the lock flag rise {figs['lock_rises_seen']:g} times")
    for name in ("cal_fail_seen", "cal_fast_seen", "frame_fail_seen"):
        if figs[name] not in (0, 1):
            raise measure.MeasureError(f"the cold start's {name} is {figs[name]:g}, not 0 or 1")
    if figs["cal_fail_seen"] == 1 and figs["frame_fail_seen"] == 0:
        fail, want = "cal", M_BAND
    elif figs["frame_fail_seen"] == 1 and figs["cal_fail_seen"] == 0:
        fail, want = "frame", M_FRAME
    else:
        raise measure.MeasureError(f"the cold start ended without the lock flag with cal_fail_seen "
                                   f"{figs['cal_fail_seen']:g} and frame_fail_seen {figs['frame_fail_seen']:g} "
                                   "(one failure flag wanted)")
    if mode != want:
        raise measure.MeasureError(f"the cold start ended with {fail}_fail in mode {mode}, not {want}")
    return {"wait_us": wait, "fail": fail, "cal_fast": int(figs["cal_fast_seen"]), "mode": mode,
            "band": band, "dac": dac, "frame_in_dac": int(figs["frame_in_dac"]),
            "frame_in_band": int(figs["frame_in_band"])}


def no_lock_figures(bench, params, extra, stop, binary):
    """run_model's figures for a cold start that never locked (no_lock_stop): coldstart_us is
    the wait, a bound that fails the cold_start row; the figures that need a lock (the lock-loss
    case's, the settled codes, the lock point, the gain at the settled code) print nothing. The
    lock-loss case starts from the same cold start and its lock, so it is not run. Writes
    model.json; returns (stop, binary, None)."""
    if stop["fail"] == "cal":
        side = "every band too fast" if stop["cal_fast"] else "every band too slow"
        print(f"# cold start: no lock flag within {stop['wait_us']:g} us; cal_fail ({side}); the logic "
              f"idles in BAND at band {stop['band']}, DAC {stop['dac']}", flush=True)
    else:
        print(f"# cold start: no lock flag within {stop['wait_us']:g} us; frame_fail: the tank locked "
              f"at none of the framing's DAC codes (the first at band {stop['frame_in_band']}, DAC "
              f"{stop['frame_in_dac']}); the logic idles in FRAME at band {stop['band']}, DAC "
              f"{stop['dac']} with injection off", flush=True)
    print(f"# coldstart_us: the cold start's whole wait for the lock flag, {stop['wait_us']:g} us, "
          "a bound below the lock time that never came (not a lock time)", flush=True)
    bench.say("coldstart_us", stop["wait_us"])
    print("# lockloss_cycles: not measured: the lock-loss case starts from the cold start's lock, "
          "and the cold start never locked (case not run)", flush=True)
    print("# model_band, model_dac, model_dac_frac, model_dac_wander_codes, model_lock_point_ps, "
          "model_lock_half, param_kvco_mhz_per_v, param_kvco_khz_per_code: not measured (no lock)",
          flush=True)
    (bench.RUN / "model.json").write_text(json.dumps({
        "corner": bench.CORNER, "view": bench.ngrun.view(),
        "source": f"model (real-number), parameters from this run's block decks ({bench.ngrun.view()})",
        "params": params, "coldstart": stop, "lockloss": None, "kvco_hz_per_v": None, **extra}, indent=1))
    return stop, binary, None


SETTLE_HOLD_US = 400     # the cold start's hold after the lock flag (run_model)
SETTLE_AVG_US = 250      # the settled code's averaging window, the last of the hold
# the time after the first lock within which the hold must be found: the flag can fall when the
# locked code wanders under the GRO's carried quantisation (docs/failures/model-tdc-deadzone.md)
# and the hold starts again at each rise; with the loop bench's parameters at slow
# (2026-12-21, the pull 4.77 MHz, curvature 0.56) it rose at 64.6, 80.0 and 274.5 us, 10 us too
# late for the model's default of 600 us. A hold that is found earlier gives the same figures.
SETTLE_MAX_US = 1200


def trace_codes(path):
    """The model's cold-start trace (time_us, ..., dac, ...): its times (us) and DAC codes.
    Raises MeasureError on a missing file, a missing column or no rows."""
    import csv
    try:
        rows = list(csv.DictReader(open(path)))
        t = np.array([float(r["time_us"]) for r in rows])
        dac = np.array([float(r["dac"]) for r in rows])
    except (OSError, KeyError, ValueError, TypeError) as e:
        raise measure.MeasureError(f"the model's trace {path} can't be read: {e}") from None
    if t.size == 0:
        raise measure.MeasureError(f"the model's trace {path} has no rows")
    return t, dac


def first_lock_us(path):
    """The time (us) of the first row of the model's cold-start trace with the lock flag high.
    Raises MeasureError on a missing file or column, or a trace where the flag never rose."""
    import csv
    try:
        rows = list(csv.DictReader(open(path)))
        hit = [float(r["time_us"]) for r in rows if int(r["locked"]) == 1]
    except (OSError, KeyError, ValueError, TypeError) as e:
        raise measure.MeasureError(f"the model's trace {path} can't be read: {e}") from None
    if not hit:
        raise measure.MeasureError(f"the model's trace {path}: the lock flag never rose")
    return hit[0]


def trace_mean(t, code, t0, t1):
    """The time-weighted mean of a stepwise code (each value held until the next row) over
    t0..t1. Raises MeasureError when the window holds fewer than two rows."""
    t, code = _finite("trace_mean", t, code)
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 2:
        raise measure.MeasureError(f"trace_mean: fewer than two rows within {t0:.4g} to {t1:.4g}")
    ts, cs = t[sel], code[sel]
    return float(np.sum(cs[:-1] * np.diff(ts)) / (ts[-1] - ts[0]))


def model_preset(params, cold):
    """The transistor loop's preset from the model's settled codes: band, DAC code, its
    fraction, and the DAC's voltage at code + fraction."""
    if not cold.get("locked", True) or "model_dac" not in cold:
        raise measure.MeasureError("the model's cold start never locked: it gives no settled codes")
    lsb = (params["vtune_hi_v"] - params["vtune_lo_v"]) / 255
    dac, frac = int(cold["model_dac"]), float(cold["model_dac_frac"])
    if not (0 <= dac <= 255 and 0 <= frac < 1):
        raise measure.MeasureError(f"the model's settled code {dac} + {frac} is out of range")
    return {"band": int(cold["model_band"]), "dac": dac, "frac": frac,
            "vtune": params["vtune_lo_v"] + (dac + frac) * lsb}


ACC_FRAC_BITS = 12        # the accumulator's fraction below the DAC code (rtl/nepilo_ctrl.sv: acc[11:0])


def acc_preset(preset):
    """The accumulator's 20-bit preset for a preset's DAC code and its fraction: code << 12 plus
    the fraction in 1/4096 (rounded, at most 4095), the one value that the transistor loop's
    logic (PRESET_ACC) and the model's step case (dac, frac) both start from, and whose DAC
    voltage is the start's vtune. Raises ValueError for a code outside 0..255 or a fraction
    outside [0, 1)."""
    dac, frac = int(preset["dac"]), float(preset.get("frac", 0.0))
    if not (0 <= dac <= 255 and 0.0 <= frac < 1.0) or float(preset["dac"]) != dac:
        raise ValueError(f"acc_preset: code {preset['dac']!r} and fraction {frac!r} out of range")
    return (dac << ACC_FRAC_BITS) + min(int(round(frac * (1 << ACC_FRAC_BITS))), (1 << ACC_FRAC_BITS) - 1)


def run_step(bench, binary, params, preset, k_step, step, n_ref, gain):
    """The model's step case from the transistor loop's preset (band, DAC code and its
    fraction as the accumulator, fine count 0, the loop-gain shift gain), its reference edges
    later by step from edge k_step on (the transistor bench's numbering: edge 0 the first),
    n_ref edges in all, as the transistor run has them."""
    import model_run
    acc = acc_preset(preset)
    frac = acc & ((1 << ACC_FRAC_BITS) - 1)
    figs = model_run.run(binary, params, "step", bench.RUN / "model" / "step",
                         band=int(preset["band"]), dac=acc >> ACC_FRAC_BITS, frac=frac, fine=0,
                         gain=int(gain), step_edge=int(k_step), step_ps=step * 1e12, edges=int(n_ref),
                         align=1)
    for name in ("model_settle_ns", "model_shift_ps"):
        if name not in figs:
            raise measure.MeasureError(f"the model's step case printed no {name}")
    return figs
