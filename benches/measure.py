"""Measurements of Nepilo's transient runs, as the specification's block page defines each figure.

Every function takes plain numpy arrays (times in seconds) and raises MeasureError when its
input is missing, garbled or too short to measure: a figure that can't be measured is never
given a value.
"""
import numpy as np

T0 = 312.5e-12    # output period at 3.2 GHz
TREF = 10e-9      # reference period
N_DIV = 32        # output cycles per reference period


class MeasureError(ValueError):
    """The input can't give the figure asked for."""


def read_wrdata(path):
    """Read an ngspice 'wrdata' file written with wr_singlescale and wr_vecnames.

    Returns a dict name -> numpy array; the first column is the scale (time).
    """
    try:
        with open(path) as f:
            names = f.readline().split()
            rows = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise MeasureError(f"can't read {path}: {e}") from None
    if len(names) < 2:
        raise MeasureError(f"{path}: no vector names in the first line")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    if any(len(r) != len(names) for r in rows):
        raise MeasureError(f"{path}: a row does not have {len(names)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: the scale column goes backwards")
    return {n: data[:, i] for i, n in enumerate(names)}


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("time or value holds a non-finite sample")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backwards")
    return t, v


def crossings(t, v, level=0.0, edge="rise"):
    """Times at which v crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    t, v = _check(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    d = v - level
    if edge == "rise":
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    frac = d[idx] / (d[idx] - d[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def periods(times):
    """Differences of consecutive crossing times."""
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise MeasureError("fewer than two crossings: no period")
    return np.diff(times)


def cycles_per_period(out_edges, ref_edges):
    """Output crossings in each reference period [ref_k, ref_k+1)."""
    out_edges = np.asarray(out_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasureError("fewer than two reference edges: no reference period")
    counts = np.searchsorted(out_edges, ref_edges[1:]) - np.searchsorted(out_edges, ref_edges[:-1])
    return counts


def phase_at_ref(out_edges, ref_edges, t_out=T0):
    """For each reference edge, the time from it to the first output crossing at or after it,
    unwrapped by whole output periods against the last edge's value (a whole-cycle slip shows
    in cycles_per_period instead)."""
    out_edges = np.asarray(out_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 1 or out_edges.size < 1:
        raise MeasureError("no edges")
    i = np.searchsorted(out_edges, ref_edges)
    if np.any(i >= out_edges.size):
        raise MeasureError("a reference edge has no output crossing after it")
    ph = out_edges[i] - ref_edges
    return ph - t_out * np.round((ph - ph[-1]) / t_out)


def mid_shift(out_edges, ref_edges, n_last, t_out=T0):
    """The time (0 to t_out) by which to move the last n_last + 1 reference edges so that the
    output's crossings lie half an output period from them: T/2 less the circular mean of each
    edge's time to its first crossing (modulo t_out). Counting crossings between edges that lie
    within a few ps of a crossing can read a locked tank's period as 31 or 33 cycles; between
    the moved edges it cannot."""
    out_edges = np.asarray(out_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < n_last + 1 or n_last < 1:
        raise MeasureError(f"{ref_edges.size} reference edges: {n_last} periods need {n_last + 1}")
    if not (np.all(np.isfinite(out_edges)) and np.all(np.isfinite(ref_edges))) or out_edges.size < 1:
        raise MeasureError("the edges must be finite and there must be output crossings")
    last = ref_edges[-(n_last + 1):]
    i = np.searchsorted(out_edges, last)
    if np.any(i >= out_edges.size):
        raise MeasureError("a reference edge has no output crossing after it")
    a = 2 * np.pi * ((out_edges[i] - last) % t_out) / t_out
    m = (np.angle(np.mean(np.exp(1j * a))) % (2 * np.pi)) / (2 * np.pi) * t_out
    return float((m + t_out / 2) % t_out)


def lock(out_edges, ref_edges, n_last=20, n_div=N_DIV, tol=0.02 * T0):
    """The specification's lock criterion over the last n_last reference periods.

    Returns (locked, counts, phase_pp): locked is 1 when every one of those periods holds
    exactly n_div output crossings and the output's crossing at each of those reference edges
    moves by less than tol peak to peak.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < n_last + 1:
        raise MeasureError(f"{ref_edges.size} reference edges: {n_last} whole periods need {n_last + 1}")
    last = ref_edges[-(n_last + 1):]
    counts = cycles_per_period(out_edges, last)
    ph = phase_at_ref(out_edges, last)
    pp = float(np.ptp(ph))
    ok = bool(np.all(counts == n_div) and pp < tol)
    return int(ok), counts, pp


def _last_periods(out_edges, ref_edges, n_last):
    """Crossings and reference edges as arrays, checked: 1-D, finite, increasing, and at least
    n_last + 1 reference edges (n_last whole periods)."""
    out_edges = np.asarray(out_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if out_edges.ndim != 1 or ref_edges.ndim != 1:
        raise MeasureError("crossings and reference edges must be 1-D arrays")
    if not (np.all(np.isfinite(out_edges)) and np.all(np.isfinite(ref_edges))):
        raise MeasureError("a crossing or reference edge is not finite")
    if np.any(np.diff(out_edges) <= 0) or np.any(np.diff(ref_edges) <= 0):
        raise MeasureError("crossings and reference edges must increase")
    if n_last < 1 or ref_edges.size < n_last + 1:
        raise MeasureError(f"{ref_edges.size} reference edges: {n_last} periods need {n_last + 1}")
    return out_edges, ref_edges


def dj_pp_edges(out_edges, ref_edges, n_last=10, n_div=N_DIV, t_out=T0):
    """One kind of crossing (rising or falling): in each of the last n_last reference periods,
    the time error of each of those output crossings against an ideal grid of period t_out
    aligned to that period's reference edge, peak to peak; the worst period's value. Each
    period must hold n_div crossings."""
    out_edges, ref_edges = _last_periods(out_edges, ref_edges, n_last)
    worst = 0.0
    for r0, r1 in zip(ref_edges[-(n_last + 1):-1], ref_edges[-n_last:]):
        e = out_edges[(out_edges >= r0) & (out_edges < r1)]
        if e.size != n_div:
            raise MeasureError(f"a reference period holds {e.size} output crossings, not {n_div}")
        err = e - r0 - t_out * np.arange(n_div)
        worst = max(worst, float(np.ptp(err)))
    return worst


def dj_pp(rise_edges, fall_edges, ref_edges, n_last=10, n_div=N_DIV, t_out=T0):
    """Deterministic jitter as the specification's block page defines it: the time error of
    the output's rising crossings, and apart from them of its falling crossings, each against
    an ideal grid of period t_out aligned to the reference, peak to peak over a reference
    period; the worse of the two, worst of the last n_last periods. Measuring both kinds keeps
    the figure from depending on which of the two lock points (half an output period apart)
    the loop reached: a disturbance of one crossing a period falls on a rising crossing at one
    and on a falling one at the other. Returns (worse, rising, falling)."""
    r = dj_pp_edges(rise_edges, ref_edges, n_last, n_div, t_out)
    f = dj_pp_edges(fall_edges, ref_edges, n_last, n_div, t_out)
    return max(r, f), r, f


def period_err(out_edges, ref_edges, n_last=20, t_free=TREF / 2, t_out=T0):
    """The specification's period error: over each of the last n_last reference periods, the
    mean output period over its second half (from t_free after the reference edge to the next
    edge, where the tank runs free), from the first and last crossing there; the mean of those
    over the periods, less t_out. Positive: the free-running tank is slow. out_edges are one
    kind of crossing (rising); each half period must hold at least two. Returns
    (error, per-period errors)."""
    out_edges, ref_edges = _last_periods(out_edges, ref_edges, n_last)
    errs = []
    for r0, r1 in zip(ref_edges[-(n_last + 1):-1], ref_edges[-n_last:]):
        e = out_edges[(out_edges >= r0 + t_free) & (out_edges < r1)]
        if e.size < 2:
            raise MeasureError("a reference period's second half holds fewer than two crossings")
        errs.append((e[-1] - e[0]) / (e.size - 1) - t_out)
    errs = np.array(errs)
    return float(errs.mean()), errs


def lock_point(phase, t_out=T0):
    """Which of the two lock points the loop reached: phase holds the output's offset at the
    reference edges (phase_at_ref) over the periods judged. Returns (phase, half): the mean
    phase reduced to [0, t_out), and 0 when it is nearer 0 (or t_out) than t_out / 2, else 1."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 1 or not np.all(np.isfinite(phase)):
        raise MeasureError("the lock point needs one finite phase or more")
    if np.ptp(phase) > t_out / 4:
        raise MeasureError("the phase moves by more than a quarter period: no single lock point")
    ph = float(np.mean(phase)) % t_out
    half = int(abs(ph - t_out / 2) < t_out / 4)
    return ph, half


def spur_dbc(t, v, t_start, n_periods, f_ref=1 / TREF, f_out=N_DIV / TREF, per_cycle=64):
    """Reference spur: FFT of v over n_periods whole reference periods from t_start, resampled
    uniformly (per_cycle points an output cycle); the larger sideband at f_out +- f_ref against
    the carrier, in dBc."""
    t, v = _check(t, v)
    t_end = t_start + n_periods / f_ref
    if n_periods < 1 or t_start < t[0] or t_end > t[-1] * (1 + 1e-12):
        raise MeasureError("the FFT window is not inside the run")
    n = int(round(n_periods * f_out / f_ref * per_cycle))
    tu = t_start + np.arange(n) * (t_end - t_start) / n
    vu = np.interp(tu, t, v)
    spec = np.abs(np.fft.rfft(vu - vu.mean()))
    df = 1.0 / (t_end - t_start)
    k0 = int(round(f_out / df))
    ks = int(round(f_ref / df))
    carrier = spec[k0]
    if carrier <= 0:
        raise MeasureError("no carrier in the FFT window")
    side = max(spec[k0 - ks], spec[k0 + ks])
    return 20 * np.log10(max(side, 1e-300) / carrier)


def mean_power(t, i_supply, vdd, t0, t1):
    """Mean power delivered by a supply of vdd volts whose source current (ngspice sign:
    negative when delivering) is i_supply, over [t0, t1]."""
    t, i = _check(t, i_supply)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("the power window is not inside the run")
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    ii = np.interp(tt, t, i)
    return float(-vdd * np.trapezoid(ii, tt) / (t1 - t0))


def half_cycle_peaks(t, v, t0, t1, min_half=50e-12):
    """The peak of |v| in every whole half-cycle of v (between successive zero crossings, either
    edge) inside [t0, t1]: a differential swing's peak each half-cycle. Returns (mean, least,
    largest) in v's unit. Raises MeasureError when the window holds fewer than four whole
    half-cycles, or a half-cycle shorter than min_half (a glitch, not a swing)."""
    t, v = _check(t, v)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("the swing window is not inside the run")
    edges = np.sort(np.concatenate((crossings(t, v, 0.0, "rise"), crossings(t, v, 0.0, "fall"))))
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size < 5:
        raise MeasureError(f"{max(edges.size - 1, 0)} whole half-cycles in the swing window, not 4 or more")
    if np.any(np.diff(edges) < min_half):
        raise MeasureError("a half-cycle shorter than the glitch bound in the swing window")
    k = np.searchsorted(t, edges)
    peaks = np.array([np.abs(v[a:b]).max() for a, b in zip(k[:-1], k[1:]) if b > a])
    if peaks.size < 4:
        raise MeasureError("too few samples between the crossings of the swing window")
    return float(peaks.mean()), float(peaks.min()), float(peaks.max())


def settling(ref_edges, phase, t_step, step, n_settled=5, frac=0.1, n_before=None):
    """Response of the output phase at the reference edges to a reference phase step at t_step.

    phase[k] is the output's offset at ref_edges[k] (phase_at_ref). The settled shift is the
    mean phase of the last n_settled edges less the mean of the last n_before edges before the
    step (default n_settled); the settling time runs
    from t_step until the phase error stays within frac of the step, interpolated between edges.
    Returns (settling_time, settled_shift).
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if ref_edges.shape != phase.shape or ref_edges.size < n_settled + 2:
        raise MeasureError("reference edges and phases must be equal arrays, long enough")
    before = phase[ref_edges < t_step]
    after = ref_edges >= t_step
    if before.size < 1 or after.sum() < n_settled + 1 or step == 0:
        raise MeasureError("the run needs edges before the step and settled edges after it")
    if n_settled < 2:
        raise MeasureError("the settled phase needs two edges or more")
    final = phase[-n_settled:].mean()
    if np.ptp(phase[-n_settled:]) > frac * abs(step):
        raise MeasureError("the phase has not settled by the end of the run")
    nb = n_settled if n_before is None else n_before
    if nb < 1:
        raise MeasureError("the phase before the step needs one edge or more")
    shift = final - before[-min(nb, before.size):].mean()
    err = np.abs(phase - final)
    tol = frac * abs(step)
    ka = np.nonzero(after)[0]
    outside = ka[err[ka] > tol]
    if outside.size == 0:
        return 0.0, float(shift)
    k = outside[-1]
    if k + 1 >= ref_edges.size:
        raise MeasureError("the phase has not settled by the end of the run")
    # interpolate the time where err falls through tol between edge k and edge k+1
    e0, e1 = err[k], err[k + 1]
    x = (e0 - tol) / (e0 - e1) if e0 != e1 else 1.0
    t_settle = ref_edges[k] + x * (ref_edges[k + 1] - ref_edges[k])
    return float(t_settle - t_step), float(shift)


def slow_tail(phase, k_from, t_ref=TREF, min_tail=0.05e-12):
    """The slow part of a phase response: phase[k] for k >= k_from (one value a reference
    edge, t_ref apart) fitted by c + a r^(k - k_from), 0 < r < 1, least squares. Returns
    (c, a, tau): the settled phase the tail tends to, the tail at edge k_from, and its time
    constant -t_ref / ln r. Raises MeasureError when there are fewer than 6 edges, a value is
    not finite, the tail is below min_tail (no time constant to measure), the best r lies at
    the end of its range (no decay within the run) or the fit misses the phases by more than
    a tenth of the tail (not one exponential)."""
    y = np.asarray(phase, dtype=float)[k_from:]
    if y.ndim != 1 or y.size < 6:
        raise MeasureError("the tail fit needs six edges or more")
    if not np.all(np.isfinite(y)):
        raise MeasureError("a phase is not finite")
    x = np.arange(y.size)
    best = None
    for r in np.linspace(0.3, 0.995, 1391):
        m = np.vstack((np.ones_like(x, dtype=float), r ** x)).T
        sol = np.linalg.lstsq(m, y, rcond=None)[0]
        err = float(np.sum((m @ sol - y) ** 2))
        if best is None or err < best[0]:
            best = (err, r, sol)
    err, r, (c, a) = best
    if abs(a) < min_tail:
        raise MeasureError(f"the tail ({a * 1e12:.3f} ps) is too small to measure")
    if r in (0.3, 0.995):
        raise MeasureError("the tail does not decay within the run")
    if np.sqrt(err / y.size) > 0.1 * abs(a):
        raise MeasureError("the phases are not one exponential tail")
    return float(c), float(a), float(-t_ref / np.log(r))



def windows(t, win, level):
    """Every whole window of win (high through level: a rising, then the next falling
    crossing): arrays of the openings and closings. A window still open at the run's end, or
    one open from its start, is left out."""
    t, win = _check(t, win)
    rises = crossings(t, win, level, "rise")
    falls = crossings(t, win, level, "fall")
    opens, closes = [], []
    for r in rises:
        after = falls[falls > r]
        if after.size:
            opens.append(r)
            closes.append(after[0])
    return np.array(opens), np.array(closes)


def window_pairs(t, win, sel, read_edges, level):
    """The detector's windows as the GRO sees them, read at the falling reference edges: in
    each interval [read_k, read_k+1) between two reads the one window (win high through level,
    rising then falling before read_k+1), and sel at its opening (above level: the
    post-injection window P, else the free window F). The logic pairs the P read at one edge
    with the F read at the next. Returns a list of (k, p, f): the interval of P and the two
    widths, for every such pair. An interval that holds no window, more than one, or one still
    open at the next read raises MeasureError."""
    t, win = _check(t, win)
    _, sel = _check(t, sel)
    read_edges = np.asarray(read_edges, dtype=float)
    if read_edges.ndim != 1 or read_edges.size < 3 or np.any(np.diff(read_edges) <= 0):
        raise MeasureError("window pairs need three increasing read edges or more")
    rises = crossings(t, win, level, "rise")
    falls = crossings(t, win, level, "fall")
    widths, is_p = [], []
    for k, (r0, r1) in enumerate(zip(read_edges[:-1], read_edges[1:])):
        up = rises[(rises >= r0) & (rises < r1)]
        if up.size != 1:
            raise MeasureError(f"read interval {k} holds {up.size} window openings, not one")
        down = falls[falls > up[0]]
        if down.size == 0 or down[0] >= r1:
            raise MeasureError(f"the window of read interval {k} is still open at the next read")
        widths.append(down[0] - up[0])
        is_p.append(bool(np.interp(up[0], t, sel) > level))
    return [(k, widths[k], widths[k + 1]) for k in range(len(widths) - 1)
            if is_p[k] and not is_p[k + 1]]


T16 = 2 * T0      # clk1.6 period: one frame code


def window_sel(t, sel, t_open, level, span=(1.3e-9, 0.25e-9)):
    """Which code a window of edge_gen_div was framed with: the match that opens it is taken by
    r1 in the clk1.6 cycle that ends its sampling edge, about 0.3 to 0.6 ns before the opening,
    so sel over [t_open - span[0], t_open - span[1]] chose it. Returns 1 (sel high there: the
    post code fp), 0 (low: ff) or None (sel changed within that stretch, or it lies outside the
    run)."""
    t, sel = _check(t, sel)
    t0, t1 = t_open - span[0], t_open - span[1]
    if t0 < t[0] or t1 > t[-1]:
        return None
    i = (t >= t0) & (t <= t1)
    vals = np.concatenate(([np.interp(t0, t, sel), np.interp(t1, t, sel)], sel[i]))
    if np.all(vals > level):
        return 1
    if np.all(vals < level):
        return 0
    return None


def frame_rule(w_open, w_close, t_s, code, n_codes=16, t16=T16):
    """The framing rule (the logic's): the codes whose window holds the framing sample t_s are
    4 (or 5) consecutive ones; the rule takes the second latest. The window of code X + k
    opens k clk1.6 cycles (t16) after that of code X, mod n_codes, so one window [w_open,
    w_close] of code X gives every code's. Returns a dict: codes (the holding set, earliest
    opening first), frame (the rule's code), open_s and close_s (the chosen window's opening
    and closing less t_s) and k (the chosen code less X, in cycles). A window shorter than
    three cycles or longer than six, or a set that is not 4 or 5 codes, raises MeasureError."""
    vals = [float(x) for x in (w_open, w_close, t_s)]
    if not all(np.isfinite(vals)):
        raise MeasureError("the framing rule needs a finite window and sample")
    o, c, ts = vals
    if not 3 * t16 < c - o < 6 * t16:
        raise MeasureError(f"the window ({(c - o) * 1e12:.0f} ps) is not four clk1.6 cycles long")
    if int(code) != code or not 0 <= code < n_codes:
        raise MeasureError(f"the window's code {code} is not one of 0..{n_codes - 1}")
    # code X + k holds t_s when o + k t16 <= t_s <= c + k t16
    k_lo = int(np.ceil((ts - c) / t16))
    k_hi = int(np.floor((ts - o) / t16))
    ks = list(range(k_lo, k_hi + 1))
    if len(ks) not in (4, 5):
        raise MeasureError(f"{len(ks)} codes hold the framing sample, not 4 or 5")
    k = ks[-2]
    return {"codes": [int((code + j) % n_codes) for j in ks], "frame": int((code + k) % n_codes),
            "open_s": o + k * t16 - ts, "close_s": c + k * t16 - ts, "k": k}


def first_fall_after(t, v, edges, level):
    """For each time in edges, the time from it to v's first falling crossing of level after
    it (the lock state's clk1.6 phase, as the trim deck gives it)."""
    falls = crossings(t, v, level, "fall")
    edges = np.asarray(edges, dtype=float)
    i = np.searchsorted(falls, edges)
    if edges.size < 1 or np.any(i >= falls.size):
        raise MeasureError("an edge has no falling crossing after it")
    return falls[i] - edges


def code_wander(t, code, t0, t1, block):
    """Peak-to-peak spread of the means of code over consecutive blocks of length block within
    [t0, t1] (any one time unit): how far a locked loop's code wanders beyond its modulator's
    dither. Needs at least two whole blocks, each with a sample."""
    t, code = _check(t, code)
    if not (block > 0 and t1 > t0):
        raise MeasureError("code_wander: block > 0 and t1 > t0")
    n = int((t1 - t0) // block)
    if n < 2:
        raise MeasureError("code_wander: fewer than two whole blocks in the window")
    means = []
    for k in range(n):
        sl = (t >= t0 + k * block) & (t < t0 + (k + 1) * block)
        if not np.any(sl):
            raise MeasureError(f"code_wander: no sample in block {k}")
        means.append(float(np.mean(code[sl])))
    return float(np.ptp(means))


def clk_windows(clk_rises, pulse, fs_delay, open_clk, m=12, n_win=4):
    """The detector's post and free windows at one pulse, on the rising clk1.6 edges
    (clk_rises) that open and close them, as the framing rule places them: the framing sample
    is the pulse plus fs_delay; a window opens open_clk after a rising edge and lasts n_win
    cycles; the latest window opening before the sample, and the one before it, hold it, and the
    rule takes that one (the second latest) as P; F opens m cycles after P. Returns
    (P - F, P's span, F's span, P's opening less the pulse) in seconds, the spans edge to
    edge (what the windows add beyond them is edge_gen_div's). Raises MeasureError where the
    edges do not reach the windows."""
    c = np.asarray(clk_rises, dtype=float)
    if c.ndim != 1 or c.size < 2 or not np.all(np.isfinite(c)) or np.any(np.diff(c) <= 0):
        raise MeasureError("clk_windows: the clk1.6 edges must be finite and rising in time")
    if not all(np.isfinite([pulse, fs_delay, open_clk])) or not n_win >= 1 or not m >= n_win:
        raise MeasureError("clk_windows: a finite pulse, fs delay and opening, m >= n_win >= 1")
    ts = pulse + fs_delay
    before = np.nonzero(c + open_clk < ts)[0]
    if before.size < 2:
        raise MeasureError("clk_windows: no clk1.6 edge opens a window before the framing sample")
    k = int(before[-1]) - 1
    if k + m + n_win >= c.size:
        raise MeasureError("clk_windows: the run ends before the free window closes")
    p = c[k + n_win] - c[k]
    f = c[k + m + n_win] - c[k + m]
    return float(p - f), float(p), float(f), float(c[k] + open_clk - pulse)


RATING_V = 1.65   # thin-oxide MOS: |Vgs| at most 1.65 V (SG13G2 Process Specification, 2.1, 2.2)
PAIRS = (("gs", 2, 1), ("gd", 0, 1), ("ds", 2, 0))   # (name, index of the - node, of the + node)


def worst_vmargin(t, v, devices, t0, t1, rating=RATING_V):
    """The device-voltage figure: over t0 <= t <= t1, for every device (name, d, g, s) with its
    nodes' waveforms in v (node name -> array on t; node '0' is ground), the largest |Vgs|,
    |Vgd| and |Vds|; the margin is rating less the largest. Returns (margin, device, pair,
    peak, t_peak) of the least margin (negative: past the rating), and a list of (margin,
    device, pair, peak, t_peak) for every device, least margin first. A missing node, an empty
    window or a device list with no device raises MeasureError."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasureError("the time must be a finite, non-decreasing 1-D array of two samples or more")
    if not devices:
        raise MeasureError("no device to measure")
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 2:
        raise MeasureError(f"the window {t0:.4g} to {t1:.4g} s holds fewer than two samples")
    zero = np.zeros(int(sel.sum()))

    def wave(n):
        if n == "0":
            return zero
        if n not in v:
            raise MeasureError(f"no waveform for node {n}")
        w = np.asarray(v[n], dtype=float)
        if w.shape != t.shape or not np.all(np.isfinite(w)):
            raise MeasureError(f"node {n}: its waveform is not a finite array on the time")
        return w[sel]
    ts = t[sel]
    rows = []
    for dev in devices:
        if len(dev) != 4:
            raise MeasureError(f"a device is (name, d, g, s), not {dev!r}")
        name, *ns = dev
        w = [wave(n) for n in ns]
        best = None
        for pair, lo, hi in PAIRS:
            x = np.abs(w[hi] - w[lo])
            k = int(np.argmax(x))
            if best is None or x[k] > best[2]:
                best = (pair, k, float(x[k]))
        pair, k, peak = best
        rows.append((rating - peak, name, pair, peak, float(ts[k])))
    rows.sort(key=lambda r: r[0])
    return rows[0], rows


def worst_by_block(rows, owners, blocks):
    """The least margin of each block: rows as worst_vmargin returns them (margin, device,
    pair, peak, t_peak), owners {device: block}. Returns {block: row} for every block of
    blocks. A row whose device has no block, a block of blocks with no row, or a block not in
    blocks raises MeasureError."""
    out = {}
    for r in rows:
        if r[1] not in owners:
            raise MeasureError(f"device {r[1]} belongs to no block")
        b = owners[r[1]]
        if b not in blocks:
            raise MeasureError(f"device {r[1]}: its block {b} is not one of {', '.join(blocks)}")
        if b not in out or r[0] < out[b][0]:
            out[b] = r
    missing = [b for b in blocks if b not in out]
    if missing:
        raise MeasureError(f"no device of {', '.join(missing)}")
    return out
