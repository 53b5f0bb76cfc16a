"""Hand runner of benches/inj_pulse_edge.sp (not a signoff bench; the block is not a cell yet).

  python3 benches/inj_pulse_edge_run.py deck CORNER [--block inj_pulse]
      the deck at CORNER on inj_pulse_edge (or, with --block inj_pulse, the same deck on
      today's inj_pulse, its xdut line and figure prefix changed), run folder
      build/run/inj_pulse_edge.CORNER (build/run/inj_pulse_edge_on_inj_pulse.CORNER); prints
      the figures.
  python3 benches/inj_pulse_edge_run.py budget CORNER [--block inj_pulse] [--beta B] [--kick-mv K]
      the noise budget's part 4 (the injection instant) on the block, by the calculation of
      budget/ (budget/sims.py's kicks and .noise at the edge's bias points, budget/model.py's
      edge_white, edge_flicker, inj_part and jitter_rms), with the kick grids of every node
      that moves with the edge found from the reference run (the general form of part 4 in
      the project's history, commit 2657f24, which on inj_pulse reproduced the hand-picked
      grids' figures within 0.5 %). The block deck is benches/inj_pulse_edge.sp for
      inj_pulse_edge and benches/blocks/inj_pulse.sp (the one the blocks bench uses) for
      inj_pulse; its first period is the reference run. beta is the injection strength that
      the realignment uses (default 0.9295, param_inj_strength of the clean-clone CI run at
      d22fea1, tt, measured with inj_pulse's pulse shape); K the kick in mV (default 10; see
      INJ_KICK_V). Run folder
      build/run/inj_pulse_edge_budget_BLOCK_kKICKmv.CORNER; prints budget_inj_ps,
      budget_inj_edge_white_ps, budget_inj_edge_flicker_ps and each device's white part.
One ngspice run at a time (JOBS = 1), one thread (benches/ngrun.py)."""
import argparse
import json
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import ngrun  # noqa: E402
from budget import model, sims  # noqa: E402
from budget.model import BudgetError  # noqa: E402

DECK = ROOT / "benches/inj_pulse_edge.sp"
FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def deck_text(block):
    """The deck on block: inj_pulse_edge as written, inj_pulse with its xdut line and prefix changed."""
    text = DECK.read_text()
    if block == "inj_pulse_edge":
        return text
    text, n = re.subn(r"^(xdut\s+ref en pulse vddd 0\s+)inj_pulse_edge\s*$", rf"\g<1>{block}", text, flags=re.M)
    if n != 1:
        raise SystemExit("inj_pulse_edge_run: the deck has no xdut line")
    # today's block's RC node started as its own deck starts it (benches/blocks/inj_pulse.sp)
    text, n = re.subn(r"^(\.ic v\(outp\)[^\n]*)$", r"\g<1>\n+ v(xdut.rc)=0.29", text, count=1, flags=re.M)
    if n != 1:
        raise SystemExit("inj_pulse_edge_run: the deck has no .ic line")
    # and the edge rate of its RC node
    rc = ("let dv_rc = deriv(v(xdut.rc))\nlet sr_rc = 0\n"
          "meas tran sr_rc find dv_rc when v(xdut.rc)=$&vh rise=1 td=10.9n\n"
          "if abs(sr_rc) gt 1e6\n  let inj_pulse_edge_slope_rc_vns = abs(sr_rc)*1e-9\n"
          "  print inj_pulse_edge_slope_rc_vns\nend\n")
    text = text.replace("\n.endc\n", "\n" + rc + ".endc\n", 1)
    return text.replace("inj_pulse_edge_", f"{block}_")


def run_deck(corner, block):
    name = "inj_pulse_edge" if block == "inj_pulse_edge" else f"inj_pulse_edge_on_{block}"
    log = ngrun.run(deck_text(block), ROOT / "build/run" / f"{name}.{corner}", corner, name)
    for ln in log.splitlines():
        m = FIG.match(ln)
        if m and m.group(1).startswith(block + "_"):
            print(f"{m.group(1)} = {float(m.group(2)):.6g}")


# ---- part 4 on any block (the general form of budget/sims.py's inj_edge) -------------------
# each kick moves its node by about INJ_KICK_V (charge = it x the node's estimated C). The
# general part 4 took 2 mV; on a block whose nodes cross at 20 to 60 V/ns a 2 mV kick moves the
# pulse by tens of fs, where the transient's own step errors (a few fs) spoil the linearity
# check, so the kick is 10 mV by default (--kick-mv; the check with the opposite charge stays)
INJ_KICK_V = 10e-3
INJ_KICK_W = sims.INJ_KICK_W
MODELS = sims.MODELS
# the estimate's densities: MIM 1.5 fF/um2; MOS gate 12.5 fF/um2 of channel plus 0.3 fF/um of
# overlap a side; a drain or source 1 fF/um (junction and overlap)
C_MIM, C_OX, C_OV, C_SD = 1.5e-3, 12.5e-3, 0.3e-9, 1.0e-9
TAIL_SPAN, PRE, POST, GRID_DT = 0.6e-9, 0.02e-9, 0.01e-9, 0.04e-9
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_num(x):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", str(x).strip().lower())
    if not m:
        raise BudgetError(f"not a SPICE number: {x!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def netlist(block, deck):
    """The block's devices [(name, nodes, model, params)], ports, the deck's node of each port,
    and its plain capacitors (wire loads)."""
    text = (ROOT / f"circuits/{block}.spice").read_text()
    m = re.search(rf"^\.subckt\s+{block}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BudgetError(f"no .subckt {block} in circuits/{block}.spice")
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
    xl = re.search(rf"^xdut\s+(.*)\s+{block}\s*$", deck, re.M)
    if not xl or len(xl.group(1).split()) != len(ports):
        raise BudgetError(f"the deck has no xdut line of {block} with every port")
    return devs, ports, dict(zip(ports, xl.group(1).split())), wires


def topology(devs, wires, rails):
    """Each node's estimated capacitance, the nodes whose gates each node drives, the RC nodes."""
    cap, drives, has_r, has_c = {}, {}, set(), set()

    def add(n, c):
        if n not in rails:
            cap[n] = cap.get(n, 0.0) + c
    for name, nodes, mdl, params in devs:
        p = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", params)}
        if mdl.startswith("sg13_"):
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


def grids_of(t, v, vdd, t_ref, t_pf, drives, rc_nodes):
    """Kick times of each node that moves with the edge (as commit 2657f24's inj_grids)."""
    t = np.asarray(t, float)
    t0, t1 = t_ref - 0.05e-9, t_pf + 0.02e-9
    sl = (t >= t0) & (t <= t1)
    ts = t[sl]
    info = {}
    for n, wave in v.items():
        w = np.asarray(wave, float)[sl]
        v0 = float(np.interp(t_ref, t, wave))
        dev = np.abs(w - v0)
        if dev.max() < 0.05 * vdd:
            continue
        k_dep = int(np.argmax(dev > 0.02 * vdd))
        c = [(x, e) for e in ("rise", "fall") for x in sims.crossings(ts, w, vdd / 2, e)]
        tx, edge = min(c) if c else (None, None)
        if tx is not None:
            rail = vdd if edge == "rise" else 0.0
            near = np.nonzero((ts > tx) & (np.abs(w - rail) < 0.1 * vdd))[0]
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
                raise BudgetError(f"the RC node {n} does not cross vdd/2 within its window")
            g = ([t_dep - TAIL_SPAN, t_dep - TAIL_SPAN / 2, t_dep - PRE]
                 + list(np.linspace(t_dep, tx, 5)[1:]) + list(np.linspace(tx, t_end, 4)[1:]))
        else:
            t_start = t_dep - PRE
            if t_end <= t_start:
                t_end = t_start + 2 * GRID_DT
            k = int(np.clip(round((t_end - t_start) / GRID_DT) + 1, 3, 10))
            g = list(np.linspace(t_start, t_end, k))
        if g[0] <= 0 or np.any(np.diff(g) <= 0):
            raise BudgetError(f"the kick times of {n} do not increase from after the start")
        grids[n] = [float(x) for x in g]
    return grids, tc


def kick_deck(deck, tstop, kick=None, save=()):
    text = sims.body(deck)
    if kick:
        node, tk, q = kick
        text += (f"* one charge kick into {node}\nikick 0 {node} pwl(0 0 {tk - INJ_KICK_W:.7e} 0 "
                 f"{tk:.7e} {q / INJ_KICK_W:.7e} {tk + INJ_KICK_W:.7e} 0)\n")
    return text + f""".control
tran 1p {tstop:.7e} 0 2p
set wr_singlescale
set wr_vecnames
wrdata k.dat v(pulse) {' '.join(f'v({s})' for s in save)}
.endc
.end
"""


class Bench:
    """What budget/sims.py's helpers take from benches/nepilo_bench.py."""
    def __init__(self, corner):
        self.ROOT, self.CORNER, self.ngrun = ROOT, corner, ngrun

    @staticmethod
    def pool_map(fn, items):
        return [fn(x) for x in items]          # one run at a time


def inj_edge(bench, block, deck, run_dir, vdd, kick_v):
    devs, ports, port_node, wires = netlist(block, deck)
    rails = ("vdd", "vss")
    cap, drives, rc_nodes = topology(devs, wires, rails)
    internal = sorted({n for _, nodes, _, _ in devs for n in nodes if n not in ports})
    wave = {n: f"xdut.{n}" for n in internal}
    wave.update({p: port_node[p] for p in ports})
    save = sorted({w for w in wave.values() if w != "0"})
    ngrun.run(kick_deck(deck, 5e-9, None, save), run_dir / "ref", bench.CORNER, "inj")
    d = sims.wrdata(run_dir / "ref/k.dat")
    t = d["time"]
    vh = vdd / 2

    def cross(node, edge):
        c = sims.crossings(t, d[f"v({wave[node]})"], vh, edge)
        if c.size < 1:
            raise BudgetError(f"{node} does not {edge} in the reference run")
        return float(c[0])
    t_ref, t_pr, t_pf = cross("ref", "rise"), cross("pulse", "rise"), cross("pulse", "fall")
    kicked = [n for n in internal if n not in rails] + ["pulse"]
    grids, tx = grids_of(t, {n: d[f"v({wave[n]})"] for n in kicked}, vdd, t_ref, t_pf, drives, rc_nodes)
    q_kick = {n: kick_v * cap.get(n, 1e-15) for n in grids}
    tstop = t_pf + 0.06e-9

    def centre(tag, kick):
        rd = run_dir / tag
        ngrun.run(kick_deck(deck, tstop, kick), rd, bench.CORNER, "inj")
        w = sims.wrdata(rd / "k.dat")
        r = sims.crossings(w["time"], w["v(pulse)"], vh, "rise")
        f = sims.crossings(w["time"], w["v(pulse)"], vh, "fall")
        if r.size < 1 or f.size < 1:
            raise BudgetError(f"no pulse in run {tag}")
        return 0.5 * (r[0] + f[0])
    jobs = [("k0", None)] + [(f"k_{n}_{j:02d}", (wave[n], tk, q_kick[n]))
                             for n, g in grids.items() for j, tk in enumerate(g)]
    print(f"# {block}: {len(jobs)} kick runs on {len(grids)} nodes ({', '.join(grids)})", flush=True)
    cent = {tag: centre(tag, k) for tag, k in jobs}
    c0 = cent["k0"]
    h = {n: np.array([(cent[f"k_{n}_{j:02d}"] - c0) / q_kick[n] for j in range(len(g))])
         for n, g in grids.items()}
    for n in grids:
        print(f"#   {n}: kick {q_kick[n] * 1e15:.3f} fC, steps (fs) "
              + " ".join(f"{x * q_kick[n] * 1e15:.1f}" for x in h[n]), flush=True)
    lin = {}
    step = sorted(grids, key=lambda n: -np.max(np.abs(h[n])) * q_kick[n])
    for n in step[:2]:
        j = int(np.argmax(np.abs(h[n])))
        cb = centre(f"lin_{n}", (wave[n], grids[n][j], -q_kick[n]))
        lin[n] = float(((cb - c0) / -q_kick[n]) / h[n][j])
        if not 0.95 < lin[n] < 1.05:
            raise BudgetError(f"the kick on {n} is not linear ({lin[n]:.3f})")
    tails = {n: sims_tail(grids[n], h[n], n) for n in rc_nodes}

    def h_at(node, times):
        if node not in grids:
            return np.zeros(len(times))
        return np.interp(times, np.array(grids[node]), h[node], left=0.0, right=0.0)
    plan = []
    for name, nodes, mdl, params in devs:
        if mdl.startswith("cap_"):
            continue
        a, b = nodes[0], nodes[2] if mdl.startswith("sg13_") else nodes[1]
        times = sorted(set(grids.get(a, [])) | set(grids.get(b, [])))
        if not times:
            continue
        tail = 0.0
        if not mdl.startswith("sg13_"):
            on = [n for n in (a, b) if n in tails]
            tail = next((tails[n] for n in on if grids[n][0] == times[0]), 0.0)
        plan.append((name, nodes, mdl, params, np.array(times), h_at(a, times) - h_at(b, times), tail))
    s_w, a_fl = sims._inj_device_noise(bench, run_dir / "noise", plan, t, d, wave, vdd)
    out = [{"device": p[0], "tau_s": p[4], "h_s_per_c": p[5], "s_white": sw, "flicker": af, "tail_s": p[6]}
           for p, sw, af in zip(plan, s_w, a_fl)]
    return {"devices": out, "grids": grids, "h": {n: v.tolist() for n, v in h.items()}, "kick_c": q_kick,
            "linearity": lin, "tails": tails, "runs": len(jobs) + len(lin),
            "delay_s": 0.5 * (t_pr + t_pf) - t_ref}


def sims_tail(times, h, n):
    h0, h1 = h[0], h[1]
    if not (h0 * h1 > 0 and abs(h1) > abs(h0)):
        raise BudgetError(f"the RC node {n}'s sensitivity does not grow over its rest before the edge")
    return float((times[1] - times[0]) / np.log(h1 / h0))


def run_budget(corner, block, beta, kick_v=INJ_KICK_V):
    bench = Bench(corner)
    vdd = float(ngrun.corner(corner)["vdd"])
    deck = deck_text(block) if block == "inj_pulse_edge" else (ROOT / "benches/blocks/inj_pulse.sp").read_text()
    run_dir = ROOT / "build/run" / f"inj_pulse_edge_budget_{block}_k{kick_v * 1e3:g}mv.{corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    edge = inj_edge(bench, block, deck, run_dir, vdd, kick_v)
    f = model.freq_grid(1e3, model.F_HI, 500)
    var_w, s_fl, by_dev = 0.0, np.zeros(f.size), []
    for dv in edge["devices"]:
        vw = model.edge_white(dv["tau_s"], dv["h_s_per_c"], dv["s_white"], dv["tail_s"])
        afl = np.sqrt(np.array([sims.loglog(sims.FL_FREQS, a ** 2, f) for a in dv["flicker"]]))
        s_fl += model.edge_flicker(dv["tau_s"], dv["h_s_per_c"], afl, dv["tail_s"])
        var_w += vw
        by_dev.append((dv["device"], vw))
    inj = model.jitter_rms(f, model.inj_part(f, var_w, s_fl, beta))
    edge_fl = float(np.sqrt(np.trapezoid(s_fl[f >= model.F_LO], f[f >= model.F_LO])))
    print(f"# part 4 of the noise budget on {block}, schematic, {corner}: an estimate; injection "
          f"strength {beta:.4f}; kicks of about {kick_v * 1e3:g} mV, {edge['runs']} runs; linearity {edge['linearity']}")
    print(f"budget_inj_ps = {inj * 1e12:.4g}")
    print(f"budget_inj_edge_white_ps = {np.sqrt(var_w) * 1e12:.4g}")
    print(f"budget_inj_edge_flicker_ps = {edge_fl * 1e12:.4g}")
    for name, vw in sorted(by_dev, key=lambda x: -x[1]):
        print(f"# {block} {name}: {np.sqrt(vw) * 1e12:.4f} ps rms white per pulse")
    for n in edge["h"]:
        hm = max(edge["h"][n], key=abs)
        print(f"# {block} node {n}: largest sensitivity {hm * 1e12 * 1e-15:.3f} ps/fC, kick {edge['kick_c'][n] * 1e15:.3f} fC")
    (run_dir / "part4.json").write_text(json.dumps(
        {"block": block, "corner": corner, "beta": beta, "budget_inj_s": inj, "white_s": float(np.sqrt(var_w)),
         "flicker_s": edge_fl, "by_device_white_s": {n: float(np.sqrt(v)) for n, v in by_dev},
         "grids": edge["grids"], "h": edge["h"], "kick_c": edge["kick_c"], "linearity": edge["linearity"],
         "tails": edge["tails"], "delay_s": edge["delay_s"]}, indent=1))


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=("deck", "budget"))
    ap.add_argument("corner")
    ap.add_argument("--block", default="inj_pulse_edge", choices=("inj_pulse_edge", "inj_pulse"))
    ap.add_argument("--beta", type=float, default=0.9295)
    ap.add_argument("--kick-mv", type=float, default=INJ_KICK_V * 1e3)
    a = ap.parse_args()
    try:
        if a.what == "deck":
            run_deck(a.corner, a.block)
        else:
            run_budget(a.corner, a.block, a.beta, a.kick_mv * 1e-3)
    except (RuntimeError, BudgetError) as e:
        sys.exit(f"inj_pulse_edge_run: {e}")
