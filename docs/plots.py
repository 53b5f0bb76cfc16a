"""Generator of the datasheet's plots: docs/tuning_tt.png and docs/lock_tt.png.

Reads what the bench script wrote in its run folder (default build/run/bench.tt/, or the
folder given as the first argument): tuning.json (the tuning sweep, schematic)
and loop.json (the loop bench's transistor run); the second argument names the run in the
titles. Run `make loop` first; `make plots` runs this.
The PNG files are generated: committed with this script, which made them.
"""
import json
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


def tuning_plot(run, out, name):
    t = json.loads((run / "tuning.json").read_text())
    vt, f = t["vtune_v"], t["freq_hz"]
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for b, fb in enumerate(f):
        ax.plot(vt, [x / 1e9 for x in fb], "-", lw=0.8, color="C0" if b % 2 else "C1")
    ax.axhline(3.2, color="k", lw=0.6, ls="--")
    p = t["preset"]
    ax.set_title(f"Tuning curves, 32 bands, {t['corner']}, schematic (the bench's tuning sweep)\n"
                 f"{name}\npreset for 3.2 GHz: band {p['band']}, DAC code {p['dac']}", fontsize=9)
    ax.set_xlabel("vtune (V), over the DAC's range")
    ax.set_ylabel("frequency (GHz)")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def lock_plot(run, out, name):
    j = json.loads((run / "loop.json").read_text())
    ref = [x * 1e9 for x in j["ref_s"]]
    ph = [x * 1e12 for x in j["phase_s"]]
    fig, ax = plt.subplots(figsize=(6, 3.5), dpi=100)
    ax.axvspan(ref[-21], ref[-1], color="C2", alpha=0.12, lw=0)
    ax.text(ref[-21], min(ph), " last 20 periods: lock judged here", fontsize=8, va="bottom")
    ax.plot(ref[:len(ph)], ph, "o-", ms=3)
    ax.axvline(j["t_step_s"] * 1e9, color="k", lw=0.6, ls="--")
    ax.text(j["t_step_s"] * 1e9, max(ph), " reference step 31.25 ps", fontsize=8, va="top")
    ax.set_title(f"Lock transient, {j['corner']}, schematic (transistors), locked = {j['locked']}\n"
                 f"bench 'loop', {name}", fontsize=9)
    ax.set_xlabel("time of the reference edge (ns)")
    ax.set_ylabel("output crossing - reference edge (ps)")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    run = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/run/bench.tt"
    name = sys.argv[2] if len(sys.argv) > 2 else "run from the work tree"
    for fname in ("tuning.json", "loop.json"):
        if not (run / fname).exists():
            raise SystemExit(f"plots: {run / fname} is missing; run the bench first")
    tuning_plot(run, ROOT / "docs/tuning_tt.png", name)
    lock_plot(run, ROOT / "docs/lock_tt.png", name)


if __name__ == "__main__":
    main()
