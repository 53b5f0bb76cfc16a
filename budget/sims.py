"""The noise budget's simulations (on the run's netlist: under signoff the extracted osc_core), each short
and limited by counts: ngspice through benches/ngrun.py at the bench's corner, one thread,
the default sparse solver (KLU breaks .noise), run folders under the bench's run folder.

bench is benches/nepilo_bench.py as a module (ROOT, CORNER, ngrun, set_params, pool_map).

  osc_isf        the oscillator deck (coil_pi, the real tank loads) with small charge kicks
                 across the tank at points of one cycle, in one transient: the ISF
  coil_henry     the coil's differential inductance (AC of coil_pi), for the tank's q_max
  osc_noise      .noise at the cycle's bias points: the noise current into the tank
  dac_noise      .noise of dac_r2r8 at vtune at a code
  inj_edge       inj_pulse_edge's deck (benches/blocks/inj_pulse_edge.sp): a reference run,
                 then one run per kick (a node, a time along the edge), and .noise of every
                 device at the edge's bias points
"""
import pathlib
import re

import numpy as np

from budget.model import BudgetError, num

KICK_W = 5e-12             # half base of the tank kicks' triangle
FL_FREQS = (1e4, 1e5, 1e6, 1e7)   # .noise offsets for flicker (log-log between them)
F_WHITE_EDGE = 1e9         # white level of the edge's devices (above their flicker corners)


# ---- ngspice output --------------------------------------------------------------------
def read_raw(path):
    """An ngspice ASCII raw file (one plot): (names, data [point, variable])."""
    try:
        lines = pathlib.Path(path).read_text().split("\n")
        nv = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        npt = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        iv, ival = lines.index("Variables:"), lines.index("Values:")
        names = [lines[iv + 1 + k].split("\t")[2] for k in range(nv)]
        vals = [float(ln.split()[-1]) for ln in lines[ival + 1:] if ln.strip()]
    except (OSError, StopIteration, ValueError, IndexError) as e:
        raise BudgetError(f"can't read the raw file {path}: {e}") from None
    if len(vals) != nv * npt:
        raise BudgetError(f"{path}: {len(vals)} values, not {nv} x {npt}")
    return names, np.array(vals).reshape(npt, nv)


def device_noise(names, data, prefix):
    """{device: (total, flicker)} density (A²/Hz through a 1 ohm sense, per point) of every
    device whose noise vectors start with prefix ('onoise_n.' and 'onoise_r.' for the
    kit's and ideal elements inside subcircuits): the total is the vector that the device's
    generators extend, the flicker the sum of its 1/f generators."""
    pre = [(k, n) for k, n in enumerate(names) if n.startswith(prefix)]
    index = {n: k for k, n in pre}
    dev, gens = {}, {}
    for k, n in pre:
        # every name that this one extends ('total_generator') is a device's total
        for i in [i for i, ch in enumerate(n) if ch == "_" and i > len(prefix)]:
            if n[:i] in index:
                gens.setdefault(n[:i], []).append((k, n))
    for t, g in gens.items():
        fl = [k for k, n in g if "flicker" in n or "1/f" in n or "1overf" in n]
        tot = data[:, index[t]] ** 2
        dev[t[len(prefix):]] = (tot, np.sum(data[:, fl] ** 2, axis=1) if fl else 0 * tot)
    return dev


def loglog(fx, y, f):
    """y(fx) at f, linear in log-log (end slopes beyond); y > 0 is floored at 1e-300."""
    lx, ly = np.log(np.asarray(fx, float)), np.log(np.maximum(np.asarray(y, float), 1e-300))
    lf = np.log(np.asarray(f, float))
    out = np.interp(lf, lx, ly)
    lo, hi = lf < lx[0], lf > lx[-1]
    out[lo] = ly[0] + (lf[lo] - lx[0]) * (ly[1] - ly[0]) / (lx[1] - lx[0])
    out[hi] = ly[-1] + (lf[hi] - lx[-1]) * (ly[-1] - ly[-2]) / (lx[-1] - lx[-2])
    return np.exp(out)


def wrdata(path):
    import measure
    try:
        return measure.read_wrdata(path)
    except measure.MeasureError as e:
        raise BudgetError(str(e)) from None


def crossings(t, v, level, edge):
    import measure
    return measure.crossings(t, v, level, edge)


def body(deck):
    """The deck without its .control block and .end: the circuit, sources and .params."""
    if ".control" not in deck:
        raise BudgetError("the deck has no .control block")
    return deck[:deck.index(".control")]


def no_ic(text):
    """The circuit without its .ic lines (and their continuations): a transient's start."""
    out, skip = [], False
    for ln in text.splitlines():
        if ln.lower().startswith(".ic"):
            skip = True
            continue
        if skip and ln.startswith("+"):
            continue
        skip = False
        out.append(ln)
    return "\n".join(out) + "\n"


# ---- part 1: the oscillator -------------------------------------------------------------
def osc_isf(bench, run_dir, band, vt, bias_ua, n_kicks=24, cycles=16, settle=12, t_start=12e-9,
            dq=10e-15, tmax="3p", f_guess=3.2e9):
    """One transient of the oscillator deck (injection off, its pulse moved past the end) at
    band and vt, with n_kicks triangular charge kicks of dq (KICK_W half base) pushed into
    outp and out of outn, cycles apart and a 1/n_kicks cycle later each (after t_start, when
    the start has settled); kick_steps fits the steps from crossings settle cycles and more
    after each kick. Returns the kicks' positions (radians after a rising zero crossing of
    v(outp) - v(outn)), their steps, the period, the amplitude and the bias at each position
    on a clean cycle before the first kick (outp, outn and the coupling nodes pi, ni)."""
    from budget import model
    t_nom = 1.0 / f_guess
    kicks = t_start + np.arange(n_kicks) * (cycles + 1.0 / n_kicks) * t_nom
    tstop = kicks[-1] + cycles * t_nom
    pts = ["0 0"]
    for t in kicks:
        pts += [f"{t - KICK_W:.7e} 0", f"{t:.7e} {dq / KICK_W:.7e}", f"{t + KICK_W:.7e} 0"]
    src = "* charge kicks across the tank (into outp, out of outn)\nikick outn outp pwl(" + " ".join(pts) + ")\n"
    deck = bench.set_params(osc_deck(bench, bias_ua), band=band,
                            vt=f"{vt:.6f}", inj=0, tmax=tmax, tstop=f"{tstop * 1e9:.4f}n",
                            tref=f"{(tstop + 1e-9) * 1e9:.4f}n")
    deck = body(deck) + src + f""".control
tran 1p {tstop:.7e} 0 {tmax}
set wr_singlescale
set wr_vecnames
wrdata isf.dat v(outp) v(outn) v(xosc.pi) v(xosc.ni)
.endc
.end
"""
    bench.ngrun.run(deck, run_dir, bench.CORNER, "isf")
    d = wrdata(pathlib.Path(run_dir) / "isf.dat")
    t, vd = d["time"], d["v(outp)"] - d["v(outn)"]
    rise, fall = crossings(t, vd, 0.0, "rise"), crossings(t, vd, 0.0, "fall")
    t_fit = t_start - 6 * t_nom
    r, f = rise[rise > t_fit], fall[fall > t_fit]
    period, dt, resid = model.kick_steps(r, f, kicks, settle * t_nom)
    before = rise[rise < kicks[0] - KICK_W - period]
    if before.size < 2:
        raise BudgetError("osc_isf: no clean cycle before the first kick")
    last = np.array([rise[rise < tk][-1] for tk in kicks])
    theta = 2 * np.pi * (kicks - last) / period
    c0 = before[-1] - period                  # a clean cycle, whole, before the first kick
    clean = (t >= c0) & (t <= c0 + period)
    amp = 0.5 * float(np.ptp(vd[clean]))
    tb = c0 + theta / (2 * np.pi) * period
    bias = {k: np.interp(tb, t, d[f"v({k})"]) for k in ("outp", "outn", "xosc.pi", "xosc.ni")}
    return {"kicks_s": kicks, "theta": theta, "dt_s": dt, "period_s": period, "resid_s": resid,
            "amp_v": amp, "dq_c": dq, "bias": bias, "settle_cycles": settle, "cycles": cycles}


def coil_henry(bench, run_dir, f=100e6):
    """coil_pi's differential inductance, Im(Z)/ω at f (centre tap grounded; its AC deck)."""
    deck = f"""coil_pi differential inductance
x1 la lb ct 0 coil_pi
vct ct 0 0
ip 0 la dc 0 ac 1
in 0 lb dc 0 ac -1
.control
ac lin 1 {f:.6e} {f:.6e}
let z = v(la)-v(lb)
let lh = imag(z)/(2*pi*{f:.6e})
echo "coil_lh = $&lh"
.endc
.end
"""
    log = bench.ngrun.run(deck, run_dir, bench.CORNER, "coil")
    val = bench.figures(log, "coil_lh").get("coil_lh")
    if val is None or not val > 0:
        raise BudgetError("coil_henry: the coil's AC run gave no inductance")
    return val


BIAS_BETA = "xbias ibias ibd ibb vdd 0 bias_beta\n"


def ideal_bias(bias_ua):
    """The ideal sources in place of bias_beta: bias_ua {'osc', 'div', 'buf'} in uA, the run's
    own bias_beta outputs (its block deck's bias_beta_iosc_ua, _idiv_ua, _ibuf_ua)."""
    vals = {k: num(f"bias_beta's {k} output (uA)", bias_ua.get(k) if bias_ua else None, positive=True)
            for k in ("osc", "div", "buf")}
    return (f"iref vdd ibias {vals['osc']:.4g}u\nibb vdd ibb {vals['buf']:.4g}u\n"
            f"ibd vdd ibd {vals['div']:.4g}u\n")


def osc_deck(bench, bias_ua):
    """The oscillator deck (benches/blocks/osc_core.sp) with ideal sources at this run's
    bias_beta output currents (bias_ua, ideal_bias) in place of bias_beta itself: the budget's
    oscillator part is the core's, the coil's and its loads' noise; bias_beta's own noise is
    left out. With bias_beta in the deck (a hand run at tt, 2026-12-19) the free-running flicker
    and white parts did not cross within the budget's offsets, so the flicker corner could not
    be given; not examined further. Raises BudgetError when the deck's bias line is not the one
    it replaces."""
    text = (bench.ROOT / "benches/blocks/osc_core.sp").read_text()
    if text.count(BIAS_BETA) != 1:
        raise BudgetError("osc_deck: the oscillator deck has no line of bias_beta's to replace")
    return text.replace(BIAS_BETA, ideal_bias(bias_ua))


# the oscillator's devices whose flicker the budget follows with its sign: the pair, the tail
# and its mirror diode. Each is found by its terminals in the netlist that the run simulates
# (the schematic's one device with its fingers, or the extraction's one device a finger):
# name: (drain node, source node as top-level names; gate net and channel nets inside osc_core)
OSC_FLICKER = {"xm1": ("outp", "xosc.tail", "outn", {"outp", "tail"}),
               "xm2": ("outn", "xosc.tail", "outp", {"outn", "tail"}),
               "xmt": ("xosc.tail", "0", "tg", {"tail", "vss"}),
               "xmd": ("ibias", "0", "ibias", {"ibias", "vss"})}


def osc_fingers(netlist_text):
    """{name of OSC_FLICKER: [its instances as 'xosc.NAME', lower case]} from the osc_core
    subcircuit of a netlist (instance lines 'xNAME d g s b sg13_lv_nmos ...'). Raises
    BudgetError when the subcircuit is missing or a followed device has no instance."""
    m = re.search(r"^\.subckt\s+osc_core\b[^\n]*\n(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise BudgetError("osc_fingers: no .subckt osc_core in the netlist")
    out = {k: [] for k in OSC_FLICKER}
    for ln in m.group(1).lower().splitlines():
        w = ln.split()
        if len(w) < 6 or not w[0].startswith("x") or w[5] != "sg13_lv_nmos":
            continue
        d, g, s_ = w[1], w[2], w[3]
        for k, (_, _, gate, chan) in OSC_FLICKER.items():
            if g == gate and {d, s_} == chan:
                out[k].append("xosc." + w[0])
    empty = [k for k, v in out.items() if not v]
    if empty:
        raise BudgetError(f"osc_fingers: no instance of {', '.join(empty)} in osc_core")
    return out


def osc_noise(bench, run_dir, band, vt, bias_ua, bias, f0, offsets):
    """.noise of the oscillator deck's circuit at each of the cycle's bias points: outp and
    outn held by voltage sources (the tank's port, short at AC), the coupling nodes pi, ni
    held at DC through 1 kH (open at AC); the rest of the circuit takes its operating point
    there (quasi-static). The output is the port's differential short-circuit current
    (i(vhp) - i(vhn))/2 through 1 ohm. Per point: the IP's white noise current at f0 (the
    bench's own resistors left out), and for each device of OSC_FLICKER its flicker at the
    offsets with the sign of its transfer to the port (AC of a current across the device, at
    1e4 Hz); every other device's flicker, signless. Returns s_white [point], flicker
    {device: signed amplitude [point, offset]}, other flicker [point, offset]."""
    n = len(bias["outp"])
    deck = bench.set_params(osc_deck(bench, bias_ua), band=band,
                            vt=f"{vt:.6f}", inj=0)
    text = no_ic(body(deck)) + """* the tank's port held (short at AC); pi, ni held at DC only
vhp outp 0 dc 1.2
vhn outn 0 dc 1.2
lhpi xosc.pi hpi 1e3
vhpi hpi 0 dc 0.3
lhni xosc.ni hni 1e3
vhni hni 0 dc 0.3
hp nout nmid vhp 0.5
hn nmid 0 vhn -0.5
* the noise analysis's input (isolated)
vnin nin 0 dc 0 ac 1
rnin nin 0 1
"""
    for k, (dn, sn, _, _) in enumerate(OSC_FLICKER.values()):
        text += f"iac{k} {dn} {sn} dc 0 ac 0\n"
    ctl = [".control", "set filetype=ascii"]
    for j in range(n):
        ctl += [f"alter vhp dc = {bias['outp'][j]:.6f}", f"alter vhn dc = {bias['outn'][j]:.6f}",
                f"alter vhpi dc = {bias['xosc.pi'][j]:.6f}", f"alter vhni dc = {bias['xosc.ni'][j]:.6f}",
                f"noise v(nout) vnin dec 1 {FL_FREQS[0]:g} {FL_FREQS[-1]:g} 1", "setplot noise1",
                f"write nfl{j}.raw", "destroy all",
                f"noise v(nout) vnin lin 1 {f0:.6e} {f0:.6e} 1", "setplot noise1",
                f"write nw{j}.raw", "destroy all"]
        for k in range(len(OSC_FLICKER)):
            ctl += [f"alter iac{k} acmag = 1", "ac lin 1 1e4 1e4", "let re = real(v(nout))",
                    f'echo "acsign {j} {k} $&re"', f"alter iac{k} acmag = 0", "destroy all"]
    text += "\n".join(ctl) + "\n.endc\n.end\n"
    log = bench.ngrun.run(text, run_dir, bench.CORNER, "oscnoise")
    _, netlist = bench.ngrun.header_and_netlist(pathlib.Path(run_dir), bench.CORNER)
    fingers = osc_fingers(pathlib.Path(netlist).read_text())
    sign = np.zeros((n, len(OSC_FLICKER)))
    got = 0
    for ln in log.splitlines():
        m = re.match(r"^acsign (\d+) (\d+) ([-+0-9.eE]+)\s*$", ln.strip())
        if m:
            sign[int(m.group(1)), int(m.group(2))] = float(m.group(3))
            got += 1
    if got != n * len(OSC_FLICKER) or np.any(sign == 0):
        raise BudgetError("osc_noise: the AC runs gave no sign for every device and point")
    s_white = np.zeros(n)
    flick = {d: np.zeros((n, len(offsets))) for d in OSC_FLICKER}
    other = np.zeros((n, len(offsets)))
    found = {d: 0 for d in OSC_FLICKER}
    for j in range(n):
        nw, dw = read_raw(pathlib.Path(run_dir) / f"nw{j}.raw")
        nf, df = read_raw(pathlib.Path(run_dir) / f"nfl{j}.raw")
        fl_f = df[:, 0]
        if fl_f.size != len(FL_FREQS):
            raise BudgetError("osc_noise: the flicker sweep has the wrong offsets")
        white = device_noise(nw, dw, "onoise_n.") | device_noise(nw, dw, "onoise_r.")
        s_white[j] = sum(float(tot[0] - fl[0]) for tot, fl in white.values())
        for name, (tot, fl) in (device_noise(nf, df, "onoise_n.") | device_noise(nf, df, "onoise_r.")).items():
            dev = next((d for d, insts in fingers.items()
                        if any(name.startswith(i + ".") for i in insts)), None)
            if dev is not None:
                found[dev] += 1
            if np.all(fl <= 0):
                continue
            amp = np.sqrt(loglog(fl_f, fl, offsets))
            if dev is None:
                other[j] += amp ** 2
            else:
                # a device's fingers are uncorrelated: their powers add, under the device's sign
                flick[dev][j] = np.sign(sign[j, list(OSC_FLICKER).index(dev)]) * np.hypot(flick[dev][j], amp)
    if any(v != n * len(fingers[d]) for d, v in found.items()):
        raise BudgetError(f"osc_noise: a followed device is missing from the .noise output ({found})")
    if not np.all(s_white > 0):
        raise BudgetError("osc_noise: a bias point gave no white noise")
    return s_white, flick, np.sqrt(other)


# ---- part 3: the DAC --------------------------------------------------------------------
def dac_noise(bench, run_dir, codes, offsets):
    """.noise at vtune of dac_r2r8 as its deck loads it (200 fF at vtune, each input from a
    static level through 1 kohm) at each code: vtune's noise density (V²/Hz) at the offsets
    (its .noise in ten points a decade over them), one array per code."""
    lo, hi = float(min(offsets)), float(max(offsets))
    out = []
    for c in codes:
        bits = [(int(c) >> k) & 1 for k in range(8)]
        src = "\n".join(f"vs{k} s{k} 0 {{vdd*{b}}}\nr{k} s{k} a{k} 1k" for k, b in enumerate(bits))
        deck = f"""dac_r2r8 vtune noise at code {c}
vsup vdd 0 {{vdd}}
{src}
x1 a0 a1 a2 a3 a4 a5 a6 a7 vt vdd 0 dac_r2r8
cl vt 0 200f
vnin nin 0 dc 0 ac 1
rnin nin 0 1
.control
noise v(vt) vnin dec 10 {lo / 1.5:.6e} {hi * 1.5:.6e}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata dacnoise.dat onoise_spectrum
.endc
.end
"""
        d = pathlib.Path(run_dir) / f"code{c}"
        bench.ngrun.run(deck, d, bench.CORNER, "dacnoise")
        w = wrdata(d / "dacnoise.dat")
        fx, v = w["frequency"], w["onoise_spectrum"]
        if fx.size < 3 or np.any(v <= 0):
            raise BudgetError(f"dac_noise: no noise density at code {c}")
        out.append(loglog(fx, v ** 2, offsets))
    return out


# ---- part 4: the injection instant --------------------------------------------------------
# the block that makes the injection pulse, and its deck in the blocks bench (load: the real
# osc_core's switch gate; reference from 50 ohm with 40 ps edges)
INJ_BLOCK = "inj_pulse_edge"
INJ_DECK = "benches/blocks/inj_pulse_edge.sp"
# each kick moves its node by about INJ_KICK_V (charge = INJ_KICK_V x the node's estimated C).
# The block's nodes cross at 18 to 64 V/ns: a 2 mV kick moves the pulse by tens of fs, where
# the transient's own step errors (a few fs) spoil the check with the opposite charge, so the
# kick is 10 mV (that check stays, at the two nodes with the largest steps)
INJ_KICK_V = 10e-3
INJ_KICK_W = 1.5e-12
# the kick runs' largest time step: with the block deck's 2 ps the pulse's centre carries an
# error of about 18 fs against a 0.4 ps step (s1's largest kick at tt read 417 and -398 fs,
# 0.956 in the check with the opposite charge); with 0.5 ps 399 and -402 fs (1.009; hand runs
# at tt, 2026-12-21, build/run/lin_check)
INJ_TMAX = "0.5p"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim")
# the node capacitance estimate's densities: MIM 1.5 fF/um2; MOS gate 12.5 fF/um2 of channel
# plus 0.3 fF/um of overlap a side; a drain or source 1 fF/um (junction and overlap)
C_MIM, C_OX, C_OV, C_SD = 1.5e-3, 12.5e-3, 0.3e-9, 1.0e-9
# kick grids: an RC node's tail span before its departure, the lead before a node departs, the
# time after the pulse's fall, the grid's spacing
TAIL_SPAN, PRE, POST, GRID_DT = 0.6e-9, 0.02e-9, 0.01e-9, 0.04e-9
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_num(x):
    """A SPICE number ('4.9u', '1e-3', '2meg') as a float, or BudgetError."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", str(x).strip().lower())
    if not m:
        raise BudgetError(f"not a SPICE number: {x!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def inj_netlist(block_text, deck_text, block=INJ_BLOCK):
    """The pulse block's devices [(name, nodes, model, params)] from its subcircuit, its ports,
    the deck's node of each port (its xdut line) and its plain capacitors [(name, a, b, farad)]
    (wire loads). Raises BudgetError on a missing subcircuit, an unknown device model or a
    deck without the block's xdut line with every port."""
    m = re.search(rf"^\.subckt\s+{block}\s+([^\n]*)\n(.*?)^\.ends", block_text, re.M | re.S | re.I)
    if not m:
        raise BudgetError(f"no .subckt {block} in its file")
    ports = m.group(1).split()
    devs, wires = [], []
    for ln in m.group(2).splitlines():
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower().startswith("c") and len(w) >= 4:
            wires.append((w[0], w[1], w[2], spice_num(w[3])))
            continue
        if not w[0].lower().startswith("x"):
            continue
        k = next((i for i, x in enumerate(w) if x in MODELS), None)
        if k is None:
            raise BudgetError(f"{block}: no known device model in line {ln.strip()!r}")
        devs.append((w[0], w[1:k], w[k], " ".join(w[k + 1:])))
    if not devs:
        raise BudgetError(f"{block}: no device in its subcircuit")
    xl = re.search(rf"^xdut\s+(.*)\s+{block}\s*$", deck_text, re.M)
    if not xl or len(xl.group(1).split()) != len(ports):
        raise BudgetError(f"the deck has no xdut line of {block} with every port")
    return devs, ports, dict(zip(ports, xl.group(1).split())), wires


def inj_topology(devs, wires, rails=("vdd", "vss")):
    """Each node's estimated capacitance (F; MOS gates, drains and sources, MIM plates, wire
    loads), the nodes whose channels each node's gate controls, and the RC nodes (a resistor's
    terminal that also holds a capacitor: a MIM plate or a MOS capacitor, drain tied to source)."""
    cap, drives, has_r, has_c = {}, {}, set(), set()

    def add(n, c):
        if n not in rails:
            cap[n] = cap.get(n, 0.0) + c
    for name, nodes, mdl, params in devs:
        p = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", params)}
        if mdl.startswith("sg13_"):
            if len(nodes) != 4 or "w" not in p or "l" not in p:
                raise BudgetError(f"{name}: a MOS device needs four nodes, w and l")
            d, g, s = nodes[0], nodes[1], nodes[2]
            w, l = spice_num(p["w"]), spice_num(p["l"])
            add(g, w * l * C_OX + 2 * w * C_OV)
            if d == s:
                has_c.add(g)
            else:
                add(d, w * C_SD)
                add(s, w * C_SD)
                drives.setdefault(g, set()).update(n for n in (d, s) if n not in rails)
        elif mdl == "cap_cmim":
            c = spice_num(p["w"]) * spice_num(p["l"]) * C_MIM
            for n in nodes[:2]:
                add(n, c)
                has_c.add(n)
        else:
            has_r.update(nodes[:2])
    for _, a, b, c in wires:
        add(a, c)
        add(b, c)
    return cap, drives, sorted((has_r & has_c) - set(rails))


def inj_grids(t, v, vdd, t_ref, t_pf, drives, rc_nodes):
    """Kick times of each node that moves with the edge. A node moves when it leaves its value
    at the reference's crossing by 5 % of vdd before the pulse ends; its grid runs from just
    before it departs (by 2 % of vdd) until the nodes that it drives have arrived (within 10 %
    of vdd of their rail after their last vdd/2 crossing in the window; a node that drives
    none, the pulse, until it has arrived itself), at most until POST after the pulse's fall,
    every GRID_DT or so (3 to 10 points). An RC node's grid has two points before it
    departs (its tail) and four along its ramp and three after its crossing. Returns
    ({node: times}, {node: its first vdd/2 crossing or None})."""
    t = np.asarray(t, float)
    t0, t1 = t_ref - 0.05e-9, t_pf + 0.02e-9
    sl = (t >= t0) & (t <= t1)
    ts = t[sl]
    if ts.size < 3:
        raise BudgetError("inj_grids: the reference run has no points along the edge")
    info = {}
    for n, wave in v.items():
        w = np.asarray(wave, float)[sl]
        v0 = float(np.interp(t_ref, t, wave))
        dev = np.abs(w - v0)
        if dev.max() < 0.05 * vdd:
            continue
        k_dep = int(np.argmax(dev > 0.02 * vdd))
        c = sorted((x, e) for e in ("rise", "fall") for x in crossings(ts, w, vdd / 2, e))
        tx = c[0][0] if c else None
        if c:
            # it arrives after its last crossing in the window (the pulse: after its fall)
            t_last, edge = c[-1]
            rail = vdd if edge == "rise" else 0.0
            near = np.nonzero((ts > t_last) & (np.abs(w - rail) < 0.1 * vdd))[0]
        else:
            near = np.nonzero((ts > ts[int(np.argmax(dev))]) & (dev < 0.02 * vdd))[0]
        info[n] = (float(ts[k_dep]), tx, float(ts[near[0]]) if near.size else t1)
    grids, tc = {}, {}
    for n, (t_dep, tx, t_arr) in info.items():
        tc[n] = tx
        driven = [info[m][2] for m in drives.get(n, ()) if m in info and m != n]
        t_end = min(max(driven) if driven else t_arr, t_pf + POST)
        if n in rc_nodes:
            if tx is None or not t_dep < tx < t_end:
                raise BudgetError(f"inj_grids: the RC node {n} does not cross vdd/2 within its window")
            g = ([t_dep - TAIL_SPAN, t_dep - TAIL_SPAN / 2, t_dep - PRE]
                 + list(np.linspace(t_dep, tx, 5)[1:]) + list(np.linspace(tx, t_end, 4)[1:]))
        else:
            t_start = t_dep - PRE
            if t_end <= t_start:
                t_end = t_start + 2 * GRID_DT
            k = int(np.clip(round((t_end - t_start) / GRID_DT) + 1, 3, 10))
            g = list(np.linspace(t_start, t_end, k))
        if g[0] <= 0 or np.any(np.diff(g) <= 0):
            raise BudgetError(f"inj_grids: the kick times of {n} do not increase from after the start")
        grids[n] = [float(x) for x in g]
    return grids, tc


def rc_tail(times, h, node):
    """An RC node's sensitivity before its first kick: the exponential through its first two
    points, h = h0 exp((t - t0) / tail); returns tail (s). Raises BudgetError unless the two
    points have one sign and grow."""
    h0, h1 = float(h[0]), float(h[1])
    if not (h0 * h1 > 0 and abs(h1) > abs(h0)):
        raise BudgetError(f"the RC node {node}'s sensitivity does not grow over its rest before the edge")
    return float((times[1] - times[0]) / np.log(h1 / h0))


def inj_deck(bench, tstop, kick=None, save=()):
    """The pulse block's circuit with a transient to tstop (largest step INJ_TMAX) and, if
    given, one kick (node, time, charge) as a triangular current into that node."""
    text = body((bench.ROOT / INJ_DECK).read_text())
    if kick:
        node, tk, q = kick
        text += (f"* one charge kick into {node}\nikick 0 {node} pwl(0 0 {tk - INJ_KICK_W:.7e} 0 "
                 f"{tk:.7e} {q / INJ_KICK_W:.7e} {tk + INJ_KICK_W:.7e} 0)\n")
    return text + f""".control
tran 0.5p {tstop:.7e} 0 {INJ_TMAX}
set wr_singlescale
set wr_vecnames
wrdata k.dat v(pulse) {' '.join(f'v({s})' for s in save)}
.endc
.end
"""


def inj_edge(bench, run_dir, vdd, kick_v=INJ_KICK_V):
    """The injection instant's sensitivity and device noise along the edge of the pulse block
    (INJ_BLOCK in its deck INJ_DECK). A reference run of the deck (its first period: the block's
    operating point with ref low is its rest state) gives every node's waveform and crossings;
    the kick grids follow from them (inj_grids); then one run per kick, each a triangular
    charge of kick_v times the node's estimated capacitance (inj_topology): the shift of the
    pulse's centre (mean of its rising and falling vdd/2 crossings) per charge is h (s/C); the
    two nodes with the largest steps again with the opposite charge (linear within 5 % or
    BudgetError). Then .noise of every device on a kicked node, terminals held at the
    reference run's voltages, at each time of its nodes' grids: its channel's (or resistor's)
    noise current, white (at F_WHITE_EDGE less its flicker) and flicker (at FL_FREQS). Returns,
    per device, its grid, h (of its first node, less that of the node its current returns
    to), white noise and flicker [time, FL_FREQS] and its RC tail; the reference run's timing."""
    run_dir = pathlib.Path(run_dir)
    deck = (bench.ROOT / INJ_DECK).read_text()
    devs, ports, port_node, wires = inj_netlist((bench.ROOT / f"circuits/{INJ_BLOCK}.spice").read_text(), deck)
    rails = ("vdd", "vss")
    cap, drives, rc_nodes = inj_topology(devs, wires, rails)
    internal = sorted({n for _, nodes, _, _ in devs for n in nodes if n not in ports})
    wave = {n: f"xdut.{n}" for n in internal}
    wave.update({p: port_node[p] for p in ports})
    save = sorted({w for w in wave.values() if w != "0"})
    bench.ngrun.run(inj_deck(bench, 5e-9, None, save), run_dir / "ref", bench.CORNER, "inj")
    d = wrdata(run_dir / "ref/k.dat")
    t = d["time"]
    vh = vdd / 2

    def cross(node, edge):
        c = crossings(t, d[f"v({wave[node]})"], vh, edge)
        if c.size < 1:
            raise BudgetError(f"inj_edge: {node} does not {edge} in the reference run")
        return float(c[0])
    t_ref, t_pr, t_pf = cross("ref", "rise"), cross("pulse", "rise"), cross("pulse", "fall")
    if not t_ref < t_pr < t_pf:
        raise BudgetError("inj_edge: the reference run's pulse does not follow the reference edge")
    kicked = [n for n in internal if n not in rails] + ["pulse"]
    grids, tc = inj_grids(t, {n: d[f"v({wave[n]})"] for n in kicked}, vdd, t_ref, t_pf, drives, rc_nodes)
    q_kick = {n: kick_v * cap.get(n, 1e-15) for n in grids}
    tstop = t_pf + 0.06e-9

    def pulse_centre(tag, kick):
        rd = run_dir / tag
        bench.ngrun.run(inj_deck(bench, tstop, kick), rd, bench.CORNER, "inj")
        w = wrdata(rd / "k.dat")
        r = crossings(w["time"], w["v(pulse)"], vh, "rise")
        f = crossings(w["time"], w["v(pulse)"], vh, "fall")
        if r.size < 1 or f.size < 1:
            raise BudgetError(f"inj_edge: no pulse in run {tag}")
        return 0.5 * (r[0] + f[0])
    jobs = [("k0", None)] + [(f"k_{n}_{j:02d}", (wave[n], tk, q_kick[n]))
                             for n, g in grids.items() for j, tk in enumerate(g)]
    print(f"# budget part 4: {INJ_BLOCK}, {len(jobs)} kick runs on {len(grids)} nodes "
          f"({', '.join(grids)})", flush=True)
    cent = dict(zip([j[0] for j in jobs], bench.pool_map(lambda j: pulse_centre(*j), jobs)))
    c0 = cent["k0"]
    h = {n: np.array([(cent[f"k_{n}_{j:02d}"] - c0) / q_kick[n] for j in range(len(g))])
         for n, g in grids.items()}
    # linearity: the largest point of the two nodes with the largest steps, opposite charge
    lin = {}
    step = sorted(grids, key=lambda n: -np.max(np.abs(h[n])) * q_kick[n])
    checks = [(n, int(np.argmax(np.abs(h[n])))) for n in step[:2]]
    back = bench.pool_map(lambda c: pulse_centre(f"lin_{c[0]}", (wave[c[0]], grids[c[0]][c[1]],
                                                                  -q_kick[c[0]])), checks)
    for (n, j), cb in zip(checks, back):
        lin[n] = float(((cb - c0) / -q_kick[n]) / h[n][j])
        if not 0.95 < lin[n] < 1.05:
            raise BudgetError(f"inj_edge: the kick on {n} is not linear (opposite charge gives "
                              f"{lin[n]:.3f} of the sensitivity)")
    tails = {n: rc_tail(grids[n], h[n], n) for n in rc_nodes}

    def h_at(node, times):
        if node not in grids:
            return np.zeros(len(times))
        return np.interp(times, np.array(grids[node]), h[node], left=0.0, right=0.0)
    plan = []
    for name, nodes, mdl, params in devs:
        if mdl.startswith("cap_"):
            continue                          # a capacitor (its series resistance is negligible)
        a, b = nodes[0], nodes[2] if mdl.startswith("sg13_") else nodes[1]
        times = sorted(set(grids.get(a, [])) | set(grids.get(b, [])))
        if not times:
            continue                          # no kicked node (en's inverter, the NOR2's PMOS on enb)
        tail = 0.0
        if not mdl.startswith("sg13_"):
            on = [n for n in (a, b) if n in tails]
            tail = next((tails[n] for n in on if grids[n][0] == times[0]), 0.0)
        plan.append((name, nodes, mdl, params, np.array(times), h_at(a, times) - h_at(b, times), tail))
    s_w, a_fl = _inj_device_noise(bench, run_dir / "noise", plan, t, d, wave, vdd)
    out = [{"device": p[0], "tau_s": p[4], "h_s_per_c": p[5], "s_white": sw, "flicker": af, "tail_s": p[6]}
           for p, sw, af in zip(plan, s_w, a_fl)]
    return {"block": INJ_BLOCK, "devices": out, "grids": {n: np.array(g) for n, g in grids.items()},
            "h": h, "kick_c": q_kick, "crossings_s": tc, "delay_s": 0.5 * (t_pr + t_pf) - t_ref,
            "linearity": lin, "tails_s": tails, "kick_runs": len(jobs) + len(checks)}


def _inj_device_noise(bench, run_dir, plan, t, d, wave, vdd):
    """.noise of each device of plan at each of its times, terminals held by voltage sources
    at the reference run's voltages, all in one deck: white (A²/Hz) and flicker [time, FL_FREQS]."""
    lines, sense, names = [f"{INJ_BLOCK} devices at the edge's bias points"], [], []
    idx = 0
    for name, nodes, model, params, times, _, _ in plan:
        for tk in times:
            idx += 1
            inst = f"{name}_p{idx}"
            loc = {}
            for n in nodes:
                if n not in loc:
                    loc[n] = f"b{idx}_{len(loc)}"
                    w = wave[n]
                    v = 0.0 if w == "0" else float(np.interp(tk, t, d[f"v({w})"]))
                    lines.append(f"v{loc[n]} {loc[n]} 0 dc {v:.6f}")
            lines.append(f"{inst} {' '.join(loc[n] for n in nodes)} {model} {params}")
            sense.append(f"v{loc[nodes[0]]}")
            names.append(inst)
    for k, s in enumerate(sense):
        lines.append(f"hs{k + 1} o{k + 1} {'o' + str(k) if k else '0'} {s} 1")
    lines += ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1", ".control", "set filetype=ascii",
              f"noise v(o{len(sense)}) vnin dec 1 {FL_FREQS[0]:g} {FL_FREQS[-1]:g} 1", "setplot noise1",
              "write nfl.raw", "destroy all",
              f"noise v(o{len(sense)}) vnin lin 1 {F_WHITE_EDGE:g} {F_WHITE_EDGE:g} 1", "setplot noise1",
              "write nw.raw", ".endc", ".end"]
    bench.ngrun.run("\n".join(lines) + "\n", run_dir, bench.CORNER, "injnoise")
    nf, df = read_raw(run_dir / "nfl.raw")
    nw, dw = read_raw(run_dir / "nw.raw")
    fl_all = device_noise(nf, df, "onoise_n.")
    w_all = device_noise(nw, dw, "onoise_n.")
    per = {}
    for inst in names:
        kf = [k for k in fl_all if k.startswith(inst + ".")]
        kw = [k for k in w_all if k.startswith(inst + ".")]
        if len(kf) != 1 or len(kw) != 1:
            raise BudgetError(f"inj_edge: no noise of {inst} in the .noise run")
        tot, fl = w_all[kw[0]]
        per[inst] = (float(tot[0] - fl[0]), fl_all[kf[0]][1])
    s_w, a_fl, i = [], [], 0
    for _, _, _, _, times, _, _ in plan:
        rows = [per[names[i + j]] for j in range(len(times))]
        i += len(times)
        s_w.append(np.array([r[0] for r in rows]))
        a_fl.append(np.sqrt(np.array([r[1] for r in rows])))
    return s_w, a_fl
