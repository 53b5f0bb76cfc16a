"""Generator of the datasheet's plots: docs/tuning_tt.png, docs/lock_tt.png and
docs/cold_start_tt.png.

Reads what the bench script wrote in its run folder (default build/run/bench.tt/, or the
folder given as the first argument): tuning.json (the tuning sweep, on the netlist that its "view" names)
and loop.json (the loop bench's transistor run); the second argument names the run in the
titles. Run `make loop` first; `make plots` runs this.
`python3 docs/plots.py cold_start RUN NAME` (`make coldstart_plot`) draws the model's cold start
from a blocks run's model.json and model/coldstart_trace.csv (the model's trace).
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
    ax.set_title(f"Tuning curves, 32 bands, {t['corner']} (the bench's tuning sweep)\n{t['view']}\n"
                 f"{name}; preset for 3.2 GHz: band {p['band']}, DAC code {p['dac']}", fontsize=9)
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
    fig, ax = plt.subplots(figsize=(6, 3.8), dpi=100)
    ax.axvspan(ref[-21], ref[-1], color="C2", alpha=0.12, lw=0)
    ax.text(ref[-21], min(ph), " last 20 periods: lock judged here", fontsize=8, va="bottom")
    ax.plot(ref[:len(ph)], ph, "o-", ms=3)
    ax.axvline(j["t_step_s"] * 1e9, color="k", lw=0.6, ls="--")
    ax.text(j["t_step_s"] * 1e9, max(ph), " reference step 31.25 ps", fontsize=8, va="top")
    ax.set_title(f"Lock transient, {j['corner']}, locked = {j['locked']}\n"
                 f"transistors: {j['view']}\nbench 'loop', {name}", fontsize=9)
    ax.set_xlabel("time of the reference edge (ns)")
    ax.set_ylabel("output crossing - reference edge (ps)")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def read_trace(path):
    """The model's cold-start trace (CSV with a header: time, mode, band, DAC code, locked);
    returns {column: list of floats} with the columns found by name."""
    import csv
    with open(path) as fh:
        rows = list(csv.reader(fh))
    if len(rows) < 3:
        raise SystemExit(f"plots: {path} holds no trace")
    head = [h.strip().lower() for h in rows[0]]

    def col(*words):
        for i, h in enumerate(head):
            if any(w in h for w in words):
                return i
        raise SystemExit(f"plots: {path} has no column for {words[0]} (header {rows[0]})")
    idx = {"t": col("time", "t_"), "mode": col("mode"), "band": col("band"),
           "dac": head.index("dac") if "dac" in head else col("dac"), "locked": col("lock")}
    if "dac_mean" in head:
        idx["dac_mean"] = head.index("dac_mean")
    try:
        return {k: [float(r[i]) for r in rows[1:] if r] for k, i in idx.items()}
    except (ValueError, IndexError):
        raise SystemExit(f"plots: {path} has a row that is not numbers") from None


def cold_start_plot(run, out, name):
    """The model's cold start: band-search steps, DAC code and lock flag against time."""
    m = json.loads((run / "model.json").read_text())
    tr = read_trace(run / "model/coldstart_trace.csv")
    t = tr["t"]
    scale = 1e6 if max(t) < 1 else 1.0          # seconds or microseconds in the trace
    t = [x * scale for x in t]
    fig, axs = plt.subplots(3, 1, figsize=(6, 5.5), dpi=100, sharex=True)
    axs[0].step(t, tr["band"], where="post")
    axs[0].set_ylabel("band code")
    axs[1].step(t, tr["dac"], where="post", color="C1", lw=0.6, label="DAC code")
    if "dac_mean" in tr:
        axs[1].plot(t, tr["dac_mean"], color="k", lw=0.8, label="its running mean (model)")
        axs[1].legend(fontsize=7, loc="upper left")
    axs[1].set_ylabel("DAC code")
    axs[2].step(t, tr["locked"], where="post", color="C2", label="lock flag")
    axs[2].step(t, tr["mode"], where="post", color="C3", lw=0.8, label="mode (0 reset .. 4 hold, 5 frame)")
    axs[2].set_ylabel("flag, mode")
    axs[2].legend(fontsize=7, loc="upper left")
    axs[2].set_xlabel("time from reset release (us)")
    c = m["coldstart"]
    axs[0].set_title(f"Cold start, {m['corner']}, model (real-number) with this run's block parameters\n"
                     f"({m['view']}), {name}\nlock flag at {c['coldstart_us']:.1f} us; settled at band "
                     f"{int(c['model_band'])}, DAC code {int(c['model_dac'])} + {c['model_dac_frac']:.3f}",
                     fontsize=8)
    for ax in axs:
        ax.grid(alpha=0.3)
    fig.text(0.01, 0.005, "generated by docs/plots.py cold_start from the model's trace of that run",
             fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def run_and_name(args, needs, bench):
    """The run folder and the run's name from args ([RUN] [NAME]), each file in needs present."""
    run = pathlib.Path(args[0]) if args else ROOT / "build/run/bench.tt"
    name = args[1] if len(args) > 1 else "run from the work tree"
    for fname in needs:
        if not (run / fname).exists():
            raise SystemExit(f"plots: {run / fname} is missing; run the {bench} first")
    return run, name


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "cold_start":
        # python3 docs/plots.py cold_start [RUN] [NAME]: docs/cold_start_tt.png from a blocks run
        run, name = run_and_name(sys.argv[2:], ("model.json", "model/coldstart_trace.csv"),
                                 "blocks bench")
        cold_start_plot(run, ROOT / "docs/cold_start_tt.png", name)
        return
    run, name = run_and_name(sys.argv[1:], ("tuning.json", "loop.json"), "bench")
    tuning_plot(run, ROOT / "docs/tuning_tt.png", name)
    lock_plot(run, ROOT / "docs/lock_tt.png", name)


if __name__ == "__main__":
    main()
