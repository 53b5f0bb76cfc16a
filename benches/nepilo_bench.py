"""Nepilo's command benches 'blocks' and 'loop', at the corner that signoff sets.

    python3 benches/nepilo_bench.py blocks   every block's deck, then the tuning curves
    python3 benches/nepilo_bench.py loop     all of blocks, then the whole transistor loop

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
JOBS = int(os.environ.get("NEPILO_JOBS", "2"))   # signoff already runs corners side by side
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
def block_decks():
    """Run every deck in benches/blocks/ and return {block: {figure: value}}."""
    decks = sorted((ROOT / "benches/blocks").glob("*.sp"))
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
def tuning(vt_lo, vt_hi):
    """Frequency of every band at vtune low, middle and high: array [band, 3] in Hz."""
    base = (ROOT / "benches/blocks/osc_core.sp").read_text()
    points = [(b, j, vt) for b in range(N_BANDS)
              for j, vt in enumerate((vt_lo, 0.5 * (vt_lo + vt_hi), vt_hi))]

    def one(p):
        b, j, vt = p
        deck = set_params(base, band=b, vt=f"{vt:.6f}")
        log = ngrun.run(deck, RUN / "tuning" / f"b{b:02d}_{j}", CORNER, "osc")
        f = figures(log, "osc_core_freq_ghz").get("osc_core_freq_ghz")
        if f is None:
            raise SystemExit(f"nepilo_bench: no frequency for band {b} at vtune {vt:.3f} V")
        return f * 1e9

    return np.array(pool_map(one, points)).reshape(N_BANDS, 3)


def tuning_figures(f):
    """fmin, fmax, least adjacent-band overlap (%), and each pair's overlap."""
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
    vt = roots[0]
    code = int(round((vt - vt_lo) / (vt_hi - vt_lo) * 255))
    return b, code, vt


def blocks():
    blk = block_decks()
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


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "loop"):
        raise SystemExit(__doc__)
    RUN.mkdir(parents=True, exist_ok=True)
    blk, preset = blocks()
    if argv[1] == "loop":
        import loop
        loop.run(RUN, CORNER, VDD, blk, preset, say)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RuntimeError, measure.MeasureError) as e:
        raise SystemExit(f"nepilo_bench: {e}")
