"""benches/ngrun.py: a bench's CPU minutes (cpu_minutes) against a child's own count."""
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import ngrun  # noqa: E402

BURN = ("import time\n"
        "n = 0\n"
        "while time.process_time() < 0.6:\n"
        "    n += 1\n"
        "print(time.process_time())\n")


def test_cpu_minutes_counts_a_waited_child():
    before = ngrun.cpu_minutes()
    out = subprocess.run([sys.executable, "-c", BURN], capture_output=True, text=True, check=True)
    child_s = float(out.stdout)
    spent_s = (ngrun.cpu_minutes() - before) * 60
    # the child's own count is a lower bound (its start-up comes on top): a factor of 2 or a
    # figure in seconds read as minutes shows
    assert child_s >= 0.6
    assert child_s * 0.95 <= spent_s <= child_s * 1.6 + 0.3


def test_cpu_minutes_never_falls():
    a = ngrun.cpu_minutes()
    subprocess.run([sys.executable, "-c", "pass"], check=True)
    assert ngrun.cpu_minutes() >= a
