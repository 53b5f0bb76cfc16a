"""The reset test of the logic (bench "reset"): tb/tb_reset.sv in Icarus, built from source.

Compiles tb/tb_reset.sv with every rtl/*.sv, runs it, and prints the figure it gives:
  unknown_bits = N   output bits of nepilo_ctrl seen unknown (x or z) after reset
                     (see the bench's header: both instances, 13 points, every register address)
Works in $SIGNOFF_DIR when signoff runs it, else in build/reset/. Exits non-zero, printing no
figure, when the build or the run fails or the bench's lines are missing or garbled.
Usage: python3 benches/reset_bench.py
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def parse(text):
    """The bench's (unknown_bits, reset_points) from its output; ValueError when either line is
    missing, repeated or not a whole number, or when no point was checked."""
    found = {}
    for name in ("unknown_bits", "reset_points"):
        hits = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(hits) != 1 or not re.fullmatch(r"\d+", hits[0]):
            raise ValueError(f"reset bench: no single whole-number line '{name} = N'")
        found[name] = int(hits[0])
    if found["reset_points"] == 0:
        raise ValueError("reset bench: no point was checked")
    return found["unknown_bits"], found["reset_points"]


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/reset"))
    run.mkdir(parents=True, exist_ok=True)
    vvp = run / "tb_reset.vvp"
    src = [str(ROOT / "tb/tb_reset.sv")] + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_reset",
                            "-o", str(vvp)] + src, capture_output=True, text=True)
    if build.returncode != 0:
        sys.stderr.write(build.stdout + build.stderr)
        sys.exit("reset bench: iverilog failed")
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=run)
    (run / "tb_reset.log").write_text(sim.stdout + sim.stderr)
    # the bench's lines, its figure printed once below
    sys.stdout.write("".join(l for l in sim.stdout.splitlines(True) if not l.startswith("unknown_bits")))
    if sim.returncode != 0:
        sys.stderr.write(sim.stderr)
        sys.exit(f"reset bench: vvp exited with {sim.returncode}")
    try:
        bits, points = parse(sim.stdout)
    except ValueError as err:
        sys.exit(str(err))
    print(f"unknown_bits = {bits}")


if __name__ == "__main__":
    main()
