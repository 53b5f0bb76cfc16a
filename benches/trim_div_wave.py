"""Read one run of benches/trim_div.sp from its waveform (trim_div.dat in the run folder), for the
hand trim runs of docs/failures/trim-edge_gen_div.md (not a signoff bench):
  python3 benches/trim_div_wave.py RUN_DIR CORNER [npair=9] [tsh=0]
Prints, for the pair of period npair (P after reference edge n, F after n + 5 ns):
  the pulse, the framing sample ts, P's and F's opening and closing, their clk1.6 edges (the
  rising clk1.6 edge before the ckr edge before the window's edge) and those edges' displacement
  (their delay after the tank's last rising crossing, less the median delay of the clk1.6 edges
  4 to 9 ns after the pulse), the divider's part of P - F (the four edges' displacements), the
  codes whose window holds ts (code fp + k opens 625k ps after fp's window, each window as wide
  as this P), the tank's phase at each reference edge and its cycles per period, period_err
  (measure.period_err over periods npair - 2 to npair), whether a pulse came inside F, and m,
  mp, mf at each sel change with their nearest transitions."""
import sys, pathlib
import numpy as np
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngrun, measure

run, corner = pathlib.Path(sys.argv[1]), sys.argv[2]
kw = dict(a.split("=") for a in sys.argv[3:])
npair = int(kw.get("npair", 9))
tsh = float(kw.get("tsh", 0)) * 1e-12
vdd = ngrun.corner(corner)["vdd"]
vh = vdd / 2
d = np.loadtxt(run / "trim_div.dat", skiprows=1)
names = (run / "trim_div.dat").read_text().split("\n", 1)[0].split()
col = {n: d[:, i] for i, n in enumerate(names)}
t = d[:, 0]


def get(n):
    for k, v in col.items():
        if k.lower() == n.lower():
            return v
    raise KeyError(n)


def cross(y, level, rising=True):
    a, b = y[:-1] - level, y[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def first_after(e, x):
    e = e[e > x]
    return e[0] if e.size else np.nan


def last_before(e, x):
    e = e[e < x]
    return e[-1] if e.size else np.nan


vd = get("v(xnep.outp)") - get("v(xnep.outn)")
tank = cross(vd, 0.0)
win = get("v(xnep.win)")
wr, wf = cross(win, vh), cross(win, vh, False)
clk = cross(get("v(xnep.clk16)"), vh)
ckr = cross(get("v(xnep.xeg.ckr)"), vh)
inj = cross(get("v(xnep.injg)"), vh)
sck = cross(get("v(xnep.xeg.sck)"), vh)
ref = cross(get("v(ref)"), vh)
tp = (2 + 10 * npair) * 1e-9 + tsh
ti = first_after(inj, tp)
ts = first_after(sck, ti)
po, pc = first_after(wr, tp), first_after(wf, tp)
fo, fc = first_after(wr, tp + 5e-9), first_after(wf, tp + 5e-9)


def clk_edge(x):
    return last_before(clk, last_before(ckr, x))


def delay(e):
    return e - last_before(tank, e)


late = clk[(clk > ti + 4e-9) & (clk < ti + 9e-9)]
d0 = np.median([delay(e) for e in late])
ps = 1e12
rows = {}
for nm, x in (("P open", po), ("P close", pc), ("F open", fo), ("F close", fc)):
    e = clk_edge(x)
    rows[nm] = (e, delay(e) - d0)
    print(f"{nm}: {(x - tp) * ps:9.1f} after ref, {(x - ti) * ps:9.1f} after pulse; clk1.6 edge "
          f"{(e - ti) * ps:8.1f} after pulse, window {(x - e) * ps:6.1f} after it, displacement "
          f"{(delay(e) - d0) * ps:+7.2f}")
print(f"clk1.6 delay after the tank's rising crossing (4 to 9 ns after the pulse): median "
      f"{d0 * ps:.2f}, spread {np.ptp([delay(e) for e in late]) * ps:.2f}")
div_part = ((rows["P close"][1] - rows["P open"][1]) - (rows["F close"][1] - rows["F open"][1])) * ps
print(f"P - F = {((pc - po) - (fc - fo)) * ps:+.3f} (waveform), divider's part {div_part:+.3f}")
print(f"pulse {(ti - tp) * ps:.1f} after ref; ts {(ts - ti) * ps:.1f} after the pulse; "
      f"ts - P open {(ts - po) * ps:.1f}, P close - ts {(pc - ts) * ps:.1f}")
W = pc - po
ks = [k for k in range(-6, 7) if -W <= (po + 625e-12 * k) - ts <= 0]
print(f"W = {W * ps:.1f}; offsets k of the codes holding ts: {ks} (second latest k = {ks[-2]})")
print(f"free window: opens {(fo - tp) * ps:.1f}, closes {(fc - tp) * ps:.1f} after ref; "
      f"pulses inside: {int(np.sum((inj > fo) & (inj < fc)))}; next pulse - F close "
      f"{(first_after(inj, fc) - fc) * ps if np.isfinite(first_after(inj, fc)) else float('nan'):.1f}"
      f" (absent from the run: this pulse + 10 ns - F close {(ti + 10e-9 - fc) * ps:.1f})")
refs = ref[ref > 1e-9]
ph = [first_after(tank, r) - r for r in refs]
cyc = [int(np.sum((tank >= a) & (tank < b))) for a, b in zip(refs[:-1], refs[1:])]
print("tank phase at the reference edges:", " ".join(f"{p * ps:.1f}" for p in ph))
print("tank cycles per period:", cyc)
clkph = [first_after(cross(get("v(xnep.clk16)"), vh, False), r) - r for r in refs]
print("clk1.6 falling phase at the reference edges:", " ".join(f"{p * ps:.1f}" for p in clkph))
r_ed = np.array([tp - 20e-9, tp - 10e-9, tp, tp + 10e-9])
pe, per = measure.period_err(tank, r_ed, n_last=3, t_free=5e-9)
print(f"period_err (periods {npair - 2} to {npair}, 5 ns to the next edge): {pe * ps:+.4f} "
      f"(each: {' '.join(f'{x * ps:+.4f}' for x in per)})")
sel = get("v(sel)")
selx = np.sort(np.concatenate([cross(sel, vh), cross(sel, vh, False)]))
for n in ("v(xnep.xeg.m)", "v(xnep.xeg.mp)", "v(xnep.xeg.mf)"):
    y = get(n)
    tr = np.sort(np.concatenate([cross(y, vh), cross(y, vh, False)]))
    out = []
    for s in selx[selx > tp - 20e-9]:
        lev = np.interp(s, t, y)
        b, a = last_before(tr, s), first_after(tr, s)
        out.append(f"{(s - tp) * 1e9:+.2f} ns: {lev * 1e3:.1f} mV, last {(s - b) * 1e9:.2f} ns "
                   f"before, next {(a - s) * 1e9:.2f} after")
    print(n, "at sel changes:", "; ".join(out))
m = get("v(xnep.xeg.m)")
mt = np.sort(np.concatenate([cross(m, vh), cross(m, vh, False)]))
ck = ckr[ckr > tp - 20e-9]
hi = [c for c in ck if np.interp(c, t, m) > vh]
near = min(abs(x - c) for x in mt[mt > tp - 20e-9] for c in ck)
print(f"m high at {len(hi)} ckr edges from period {npair - 2} on; the nearest transition of m to a "
      f"ckr edge: {near * ps:.1f} ps; m at other ckr edges max "
      f"{max(np.interp(c, t, m) for c in ck if np.interp(c, t, m) < vh) * 1e3:.1f} mV")
print("clk1.6 rising edges from 0.5 ns before the pulse to 3 ns after it (time after the pulse, displacement):")
print("  " + "; ".join(f"{(e - ti) * ps:.0f} {(delay(e) - d0) * ps:+.2f}"
                      for e in clk[(clk > ti - 0.5e-9) & (clk < ti + 3e-9)]))
