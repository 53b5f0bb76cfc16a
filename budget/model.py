"""The noise budget's equations: random jitter from 10 kHz to 50 MHz as an estimate from
simulated sensitivities and device noise (at tt, on the run's
netlist: under signoff the extracted osc_core with the other blocks' schematics).

Four parts, each a function of plain numbers and arrays that returns its phase noise L(f)
(dBc/Hz as a ratio, one side of the carrier) at offsets f:
  osc_part   oscillator: impulse sensitivity (ISF) and device noise, Hajimiri-Lee, after the
             injection's realignment and the tuning loop
  tdc_part   TDC quantisation through the tuning loop (T_eff = T_raw sqrt(2 BW / F))
  dac_part   DAC noise at vtune (its filter included) through the oscillator's gain
  inj_part   the injection instant's timing noise, which the realignment passes on
jitter_rms integrates any of them. Transfer functions: Techniques for Low Jitter Clock
Multiplication (B. M. Helal), section 3.6.1 (noise model, eqs. 3.2 to 3.21). The tuning loop's
bandwidth is loop_bandwidth of the run's own figures (section 3.6.5, eq. 3.26); every function
that needs it takes it as an argument, with no default: BW_LOOP is the specification's aim,
for printing beside it only. Every input is checked: a missing, empty, non-numeric or
mis-sized one raises BudgetError.

Left out, with a bound: the injection switch's own channel noise while the pulse holds it on
(osc_core's xmi between the coupling nodes). The oscillator's noise is taken with the switch
off and the injection part kicks the pulse block's nodes only, so it is in neither; while the
switch conducts it sets the tank's state (the realignment), so the free tank's ISF does not
hold there. Its thermal noise, 4kTg with g about 0.28 S at 0.9 V of gate drive (square law),
over the 45 ps pulse leaves sqrt(2 kT g t) = 0.32 fC on the coupling nodes; against q_max =
1.04 pC and a sensitivity of at most 1 that is at most 3.1e-4 rad, 15 fs rms a pulse, against
the pulse edge's 38.5 fs: added it would raise the injection part by at most about 8 % (at tt
0.034 to 0.036 ps), under 0.1 % of rj_ps. docs/noise_budget.md, "Not in the budget".
"""
import math

import numpy as np

F0 = 3.2e9          # output frequency
FREF = 100e6        # reference: the injection's and the TDC's rate
BW_LOOP = 5e3       # the specification's aim for the tuning loop's bandwidth, printed beside the
                    # run's own (loop_bandwidth of its figures), never used in its place
ACC_FRAC_BITS = 12  # the accumulator's bits below the DAC code (acc[19:12] is the code)
F_LO, F_HI = 10e3, 50e6


class BudgetError(ValueError):
    """An input that can't give the figure: missing, empty, non-numeric, mis-sized or out of range."""


def num(name, x, positive=False, lo=None, hi=None):
    """x as a finite float, or BudgetError."""
    if x is None:
        raise BudgetError(f"{name}: missing")
    if isinstance(x, (str, bytes, bool, np.bool_)):
        raise BudgetError(f"{name}: not a number ({x!r})")
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise BudgetError(f"{name}: not a number ({x!r})") from None
    if not math.isfinite(v):
        raise BudgetError(f"{name}: not finite")
    if positive and v <= 0:
        raise BudgetError(f"{name}: must be positive, not {v:g}")
    if (lo is not None and v < lo) or (hi is not None and v > hi):
        raise BudgetError(f"{name}: {v:g} outside [{lo}, {hi}]")
    return v


def vec(name, x, size=None, ndim=1, positive=False, nonneg=False):
    """x as a finite float array of ndim dimensions (first dimension size if given), or BudgetError."""
    if x is None:
        raise BudgetError(f"{name}: missing")
    a = np.asarray(x)
    if a.dtype.kind not in "biuf":
        raise BudgetError(f"{name}: not numeric")
    a = a.astype(float)
    if a.ndim != ndim:
        raise BudgetError(f"{name}: {a.ndim}-D, not {ndim}-D")
    if a.size == 0:
        raise BudgetError(f"{name}: empty")
    if size is not None and a.shape[0] != size:
        raise BudgetError(f"{name}: {a.shape[0]} values, not {size}")
    if not np.all(np.isfinite(a)):
        raise BudgetError(f"{name}: holds a value that is not finite")
    if positive and np.any(a <= 0):
        raise BudgetError(f"{name}: must be positive")
    if nonneg and np.any(a < 0):
        raise BudgetError(f"{name}: must not be negative")
    return a


def freq_grid(lo=F_LO, hi=F_HI, n=400):
    """n offsets from lo to hi, evenly spaced in log f."""
    return np.geomspace(num("lo", lo, positive=True), num("hi", hi, positive=True), int(n))


# ---- the tuning loop's bandwidth ----------------------------------------------------------
def loop_gain(kdac, t_lsb, gain, fref=FREF, f0=F0, frac_bits=ACC_FRAC_BITS):
    """The tuning loop's gain per pair of reference periods: the fraction of a frequency error
    that one accumulator step removes (Techniques for Low Jitter Clock Multiplication, section
    3.6.5, the period-based model, eq. 3.26). A frequency error df leaves a time error of
    N df / f0^2 = df / (f0 fref) per reference period (N = f0 / fref cycles). Once the
    realignment has settled (its pole is at (1 - beta) a period: a few periods, against the
    loop's thousands) each pulse corrects exactly that drift, whatever the injection strength
    beta: the error left after a pulse is (1 - beta) x, so x = df / (f0 fref beta) before it
    and beta x = df / (f0 fref). The correlator's P - F is that correction, in TDC counts of
    t_lsb; the accumulator takes it times the GAIN register's factor (gain_factor: the logic's
    acc <= acc - ((e * m) <<< s), m = GAIN[7:4], 0 read as 1, s = GAIN[3:0]), the DAC its code
    frac_bits above (acc[19:12]), each code moving the tank by kdac (Hz):

        L = m 2^s / 2^frac_bits * kdac / (f0 fref t_lsb)

    (rtl/nepilo_ctrl.sv's estimate: 0.0625 counts a period for 1 MHz at 50 ps,
    L = 0.0625 Kdac[MHz] m 2^s / 4096). gain is the GAIN register's value, 0 to 255: 8 is the
    plain shift by 8 (e * 256), 0x74 the mantissa 7 and the shift 4 (e * 112). The project's model (model/nepilo_model.sv, whose
    injection cuts the phase error by inj_strength) gives the same rate with beta from 0.5 to
    1 (docs/noise_budget.md, "The tuning loop's bandwidth")."""
    kdac = num("DAC step in frequency", kdac, positive=True)
    t_lsb = num("TDC step", t_lsb, positive=True)
    factor = gain_factor(gain)
    frac_bits = num("accumulator's fraction bits", frac_bits, lo=0, hi=32)
    if frac_bits != int(frac_bits):
        raise BudgetError(f"accumulator's fraction bits: {frac_bits:g} is not a whole number")
    fref, f0 = num("reference frequency", fref, positive=True), num("f0", f0, positive=True)
    return factor / 2.0 ** int(frac_bits) * kdac / (f0 * fref * t_lsb)


def gain_factor(gain):
    """The accumulator's factor on a pair's e for the GAIN register's value gain (0..255):
    m 2^s with m = gain[7:4] (0 read as 1) and s = gain[3:0] (rtl/nepilo_ctrl.sv)."""
    g = num("GAIN register", gain, lo=0, hi=255)
    if g != int(g):
        raise BudgetError(f"GAIN register: {g:g} is not a whole number")
    g = int(g)
    m = (g >> 4) or 1
    return float(m * 2 ** (g & 15))


def loop_bandwidth(kdac, t_lsb, gain, fref=FREF, f0=F0, frac_bits=ACC_FRAC_BITS):
    """The tuning loop's -3 dB bandwidth (Hz) from its gain L per pair (loop_gain): a
    first-order loop (the accumulator is its one integrator) that leaves (1 - L) of the error
    each pair, 2/fref apart, has its pole at -ln(1 - L) fref/2 rad/s, so

        BW = -ln(1 - L) fref / (4 pi)      (L fref / (4 pi) for small L: eq. 3.26 with
                                            F_acc = fref/2, K_ext = 2^gain, FS/2^B Kv = kdac/2^frac_bits)

    L must lie in (0, 1): a loop that removes more than the whole error each pair has no
    such bandwidth."""
    lg = loop_gain(kdac, t_lsb, gain, fref, f0, frac_bits)
    if not 0 < lg < 1:
        raise BudgetError(f"loop bandwidth: the loop gain per pair {lg:.3g} is outside (0, 1)")
    return -math.log1p(-lg) * num("reference frequency", fref, positive=True) / (4 * math.pi)


# ---- part 1: the oscillator --------------------------------------------------------------
def kick_steps(rise, fall, kicks, settle):
    """The phase step of each kick in one free-running run, by least squares.

    The crossings of one kind (rising, or falling, zero crossings of the differential output)
    lie on  c_n = a + T n + b (n/N)^2 + sum_{k: t_k < c_n} dt_k : a free-running grid of
    period T (b a slow drift of it), each kick k at t_k moving every later crossing by dt_k
    (positive = later). Both kinds share T, b and every dt_k and have their own a. Crossings
    less than settle after a kick are left out (the amplitude relaxes there, and its AM-PM
    conversion with it). Returns (T, dt, rms residual)."""
    rise, fall = vec("rising crossings", rise), vec("falling crossings", fall)
    kicks = vec("kick times", kicks)
    settle = num("settle", settle, positive=True)
    if np.any(np.diff(kicks) <= 0) or np.any(np.diff(rise) <= 0) or np.any(np.diff(fall) <= 0):
        raise BudgetError("kick_steps: kick times and crossings must increase")
    k_n = kicks.size
    if rise.size < 3 or fall.size < 3:
        raise BudgetError("kick_steps: fewer than three crossings of a kind")
    t_est = float(np.median(np.diff(rise)))
    n_max = max(round((rise[-1] - rise[0]) / t_est), 1)
    rows, y = [], []
    for kind, c in enumerate((rise, fall)):
        n = np.round((c - c[0]) / t_est)
        for cn, nn in zip(c, n):
            kb = int(np.searchsorted(kicks, cn))
            if kb > 0 and cn < kicks[kb - 1] + settle:
                continue
            r = np.zeros(4 + k_n)
            r[kind], r[2], r[3] = 1.0, nn, (nn / n_max) ** 2
            r[4:4 + kb] = 1.0
            rows.append(r)
            y.append(cn)
    a = np.array(rows)
    y = np.array(y)
    # every kick needs crossings on both sides of it in the fit, and the start some before
    used = a[:, 4:].sum(axis=1)
    counts = np.bincount(used.astype(int), minlength=k_n + 1)
    if np.any(counts < 2):
        raise BudgetError("kick_steps: a segment between kicks holds fewer than two crossings "
                          "after its settling time")
    sol, *_ = np.linalg.lstsq(a, y - rise[0], rcond=None)
    sol[:2] += rise[0]
    resid = y - a @ sol
    return float(sol[2]), sol[4:], float(np.sqrt(np.mean(resid ** 2)))


def isf(dt, period, dq, q_max):
    """The impulse sensitivity Γ at each kick: the excess phase φ = -2π dt / T that a kick of
    charge dq leaves, normalised by q_max (the tank's charge swing, C_tank times the
    differential amplitude):   Γ = q_max dφ/dq = -2π (dt / T) q_max / dq.
    For v = A sin θ (θ after a rising crossing), an ideal tank gives Γ(θ) = cos θ."""
    dt = vec("phase steps", dt)
    period, dq, q_max = (num("period", period, positive=True), num("kick charge", dq),
                         num("q_max", q_max, positive=True))
    if dq == 0:
        raise BudgetError("kick charge: zero")
    return -2.0 * np.pi * dt / period * q_max / dq


def cycle_weights(theta):
    """Weights of a mean over one cycle from samples at positions theta (radians, any order,
    wrapped into [0, 2π)): each sample stands for half of the gap to each neighbour."""
    th = vec("positions", theta) % (2 * np.pi)
    if th.size < 3:
        raise BudgetError("cycle mean: three samples or more are needed")
    order = np.argsort(th)
    s = th[order]
    gaps = np.diff(np.concatenate((s, [s[0] + 2 * np.pi])))
    w_sorted = 0.5 * (gaps + np.roll(gaps, 1))
    w = np.empty_like(th)
    w[order] = w_sorted / (2 * np.pi)
    return w


def gamma_stats(theta, gamma):
    """Γ_rms = sqrt(<Γ²>) and Γ_dc = <Γ> over the cycle (cycle_weights)."""
    gamma = vec("ISF", gamma, size=np.size(theta))
    w = cycle_weights(theta)
    return float(np.sqrt(np.sum(w * gamma ** 2))), float(np.sum(w * gamma))


def osc_free_running(f, theta, gamma, q_max, s_white, flicker=()):
    """Free-running phase noise of the oscillator (Hajimiri-Lee) with cyclostationary sources:

        L(df) = [ <Γ² S_w>  +  sum_d <Γ a_d(df)>² ] / (8 π² q_max² df²)

    <.> is the mean over the cycle at the samples theta (cycle_weights); Γ the ISF (isf); S_w
    the white noise current into the tank at each sample (A²/Hz, single-sided; for a
    stationary source this is Γ_rms² i_n²/df / (8 π² df² q_max²)); a_d the signed amplitude
    of device d's flicker current into the tank at each sample and offset (A/sqrt(Hz), an
    array [sample, offset]), which only the mean of Γ times it upconverts (for a stationary
    source Γ_dc: the 1/f³ corner is then the device's flicker corner times (Γ_dc/Γ_rms)²)."""
    f = vec("offsets", f, positive=True)
    theta = vec("positions", theta)
    n = theta.size
    gamma = vec("ISF", gamma, size=n)
    s_white = vec("white noise", s_white, size=n, nonneg=True)
    q_max = num("q_max", q_max, positive=True)
    w = cycle_weights(theta)
    acc = np.full(f.size, np.sum(w * gamma ** 2 * s_white))
    for k, a in enumerate(flicker):
        a = vec(f"flicker amplitude {k}", a, size=n, ndim=2)
        if a.shape[1] != f.size:
            raise BudgetError(f"flicker amplitude {k}: {a.shape[1]} offsets, not {f.size}")
        acc = acc + (np.sum(w[:, None] * gamma[:, None] * a, axis=0)) ** 2
    return acc / (8 * np.pi ** 2 * q_max ** 2 * f ** 2)


def realign(f, beta, fref=FREF):
    """The injection's realignment, as the transfer G_ref of the injection instant's time
    error to the output's (Techniques for Low Jitter Clock Multiplication, section 3.6.1,
    eq. 3.4):

        G_ref = β / (1 - (1 - β) z^-1) · z^(-1/2) · sin(ωT/2) / (ωT/2),   z = exp(jωT), T = 1/fref

    the discrete first-order filter of the pulses (the error left after each pulse is
    (1 - β) times the error before it, plus β times the instant's own error) with the hold of
    the phase between pulses. The oscillator's own phase noise passes as H_rl = 1 - G_ref
    (eq. 3.2), a high-pass that is jωT (2 - β) / (2β) at low offsets. β = strength in (0, 1]."""
    f = vec("offsets", f, positive=True)
    beta = num("injection strength", beta, lo=1e-6, hi=1.0)
    t = 1.0 / num("reference frequency", fref, positive=True)
    w = 2 * np.pi * f
    z1 = np.exp(-1j * w * t)
    return beta / (1 - (1 - beta) * z1) * np.exp(-0.5j * w * t) * np.sinc(f * t)


def loop_lowpass(f, bw):
    """The tuning loop's closed-loop response G = 1 / (1 + j f / BW): first order (the
    accumulator is its one integrator), -3 dB at BW."""
    f = vec("offsets", f, positive=True)
    return 1.0 / (1.0 + 1j * f / num("loop bandwidth", bw, positive=True))


def osc_part(f, l_free, beta, bw, fref=FREF):
    """Part 1: the oscillator's phase noise at the output (eq. 3.13):
        L_out = L_free |1 - G_ref|² |1 - G|²"""
    f = vec("offsets", f, positive=True)
    l_free = vec("free-running phase noise", l_free, size=f.size, nonneg=True)
    return l_free * np.abs(1 - realign(f, beta, fref)) ** 2 * np.abs(1 - loop_lowpass(f, bw)) ** 2


# ---- part 2: TDC quantisation -------------------------------------------------------------
def t_eff(t_raw, bw, rate=FREF):
    """The TDC's effective resolution through the loop (section 3.4.1, eq. 3.1):
        T_eff = T_raw sqrt(2 BW / F)   (50 ps at 100 MHz in 10 kHz: 0.71 ps)"""
    t_raw = num("TDC step", t_raw, positive=True)
    bw, rate = num("loop bandwidth", bw, positive=True), num("TDC rate", rate, positive=True)
    if 2 * bw > rate:
        raise BudgetError("T_eff: the loop bandwidth is above half the TDC's rate")
    return t_raw * math.sqrt(2 * bw / rate)


def tdc_part(f, t_raw, bw, rate=FREF, f0=F0):
    """Part 2: TDC quantisation through the tuning loop. The budget takes the TDC's error as
    white with the per-sample variance T_raw^2 at the TDC's rate F, the variance that T_eff
    (eq. 3.1) assumes: S_t = 2 T_raw^2 / F (single-sided, so that S_t BW = T_eff^2), and passes
    it to the output's time error with the loop's low-pass G alone (eq. 3.11):
        L(f) = (2π f0)^2 S_t |G(f)|^2 / 2
    This is neither a bound above nor below. The reference's noise-shaped TDC after the
    correlator (eq. 3.15, T^2/12 times 4 = T^2/3 a sample) is a third of it; a GRO whose carried
    residues were white would give this detector (e = P - F, one per pair) 8/3 T_raw^2 / F, with
    an output offset of (2 - beta)/(2 beta) of the drift it reads: 1.33 at the strength in lock
    (0.55 at tt), so 2.4 times this power (0.44 at a single pulse's 0.93). The dithered GRO's
    residues are not white (they wander, and repeat near a whole-number advance);
    docs/noise_budget.md, part 2."""
    f = vec("offsets", f, positive=True)
    t_raw = num("TDC step", t_raw, positive=True)
    t_eff(t_raw, bw, rate)          # the same checks
    s_t = 2 * t_raw ** 2 / rate * np.abs(loop_lowpass(f, bw)) ** 2
    return (2 * np.pi * num("f0", f0, positive=True)) ** 2 * s_t / 2


# ---- part 3: DAC noise --------------------------------------------------------------------
def dac_part(f, s_v, kvco, beta, bw, fref=FREF):
    """Part 3: the DAC's noise at vtune (S_v, V²/Hz single-sided, its RC filter included) as
    frequency noise through the oscillator's gain Kv (Hz/V): phase 2π Kv ∫ v dt, shaped by
    the injection's realignment and the tuning loop (eq. 3.12):
        L(f) = Kv² S_v / (2 f²) · |1 - G_ref|² |1 - G|²"""
    f = vec("offsets", f, positive=True)
    s_v = vec("vtune noise", s_v, size=f.size, nonneg=True)
    kvco = num("oscillator gain", kvco, positive=True)
    return (kvco ** 2 * s_v / (2 * f ** 2) * np.abs(1 - realign(f, beta, fref)) ** 2
            * np.abs(1 - loop_lowpass(f, bw)) ** 2)


# ---- part 4: the injection instant --------------------------------------------------------
def edge_white(tau, h, s_w, tail=0.0):
    """Variance of an edge's time from white noise current into one node (or across one
    device) with the time-varying sensitivity h(τ) = dt/dq (s/C, from kicks at the times tau):

        σ² = ∫ h(τ)² S_w(τ) / 2 dτ      (S_w single-sided A²/Hz; trapezoid over tau)

    plus, for tail > 0, an exponential tail before the first point, h = h0 exp((τ - τ0)/tail)
    at the first point's noise:  h0² S_w0 / 2 · tail / 2."""
    tau = vec("kick times", tau)
    h = vec("sensitivity", h, size=tau.size)
    s_w = vec("white noise", s_w, size=tau.size, nonneg=True)
    tail = num("tail", tail)
    if np.any(np.diff(tau) <= 0):
        raise BudgetError("edge_white: kick times must increase")
    if tail < 0:
        raise BudgetError("edge_white: negative tail")
    y = h ** 2 * s_w / 2
    return float(np.trapezoid(y, tau) + y[0] * tail / 2)


def edge_flicker(tau, h, a_fl, tail=0.0):
    """The edge's time error from a device's flicker noise, slow against the edge, at each
    offset: the flicker current's signed amplitude a(τ, f) (A/sqrt(Hz), [time, offset]),
    coherent over the edge:

        S_t(f) = ( ∫ h(τ) a(τ, f) dτ  +  h0 a0(f) tail )²       (s²/Hz, single-sided)"""
    tau = vec("kick times", tau)
    h = vec("sensitivity", h, size=tau.size)
    a_fl = vec("flicker amplitude", a_fl, size=tau.size, ndim=2)
    tail = num("tail", tail)
    if np.any(np.diff(tau) <= 0) or tail < 0:
        raise BudgetError("edge_flicker: kick times must increase and the tail be positive")
    amp = np.trapezoid(h[:, None] * a_fl, tau, axis=0) + h[0] * a_fl[0] * tail
    return amp ** 2


def inj_part(f, var_white, s_flicker, beta, fref=FREF, f0=F0):
    """Part 4: the injection instant's timing noise at the output. Each pulse's time has the
    white variance σ² (independent from pulse to pulse: S_J = 2 σ² / F single-sided up to
    F/2) plus the flicker part S_fl(f); the realignment passes it with G_ref (eq. 3.4):
        L(f) = (2π f0)² |G_ref(f)|² (2 σ² / F + S_fl(f)) / 2"""
    f = vec("offsets", f, positive=True)
    var_white = num("white variance", var_white)
    if var_white < 0:
        raise BudgetError("white variance: negative")
    s_flicker = vec("flicker", s_flicker, size=f.size, nonneg=True)
    fref = num("reference frequency", fref, positive=True)
    s_j = 2 * var_white / fref + s_flicker
    return (2 * np.pi * num("f0", f0, positive=True)) ** 2 * np.abs(realign(f, beta, fref)) ** 2 * s_j / 2


# ---- integration ----------------------------------------------------------------------------
def jitter_rms(f, l, f0=F0, lo=F_LO, hi=F_HI):
    """Random jitter (s rms) of phase noise L (one side of the carrier) from lo to hi (eq. 3.21):
        σ_t = sqrt(2 ∫ L df) / (2π f0)
    trapezoid in f over the points of f within [lo, hi] and L at lo and hi themselves
    (interpolated between neighbours, in log f); f must span [lo, hi]."""
    f = vec("offsets", f, positive=True)
    l = vec("phase noise", l, size=f.size, nonneg=True)
    lo, hi = num("lower offset", lo, positive=True), num("upper offset", hi, positive=True)
    if np.any(np.diff(f) <= 0):
        raise BudgetError("jitter_rms: offsets must increase")
    if not (f[0] <= lo * (1 + 1e-9) and f[-1] >= hi * (1 - 1e-9) and lo < hi):
        raise BudgetError(f"jitter_rms: the offsets do not span {lo:g} to {hi:g} Hz")
    inner = (f > lo) & (f < hi)
    ends = np.interp(np.log([lo, hi]), np.log(f), l)
    fx = np.concatenate(([lo], f[inner], [hi]))
    lx = np.concatenate(([ends[0]], l[inner], [ends[1]]))
    return math.sqrt(2 * np.trapezoid(lx, fx)) / (2 * math.pi * num("f0", f0, positive=True))
