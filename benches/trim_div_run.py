"""Hand runner of benches/trim_div.sp (not a signoff bench): python3 benches/trim_div_run.py NAME CORNER
band=B code=C fp=F [tsh=T]
(T with its unit, as the deck takes seconds: tsh=312.5p; a bare tsh=312.5 is 312.5 s, and the run has no
reference edge); the params set as nepilo_bench.set_params does, vt = code x vdd / 256
(about the DAC's voltage at the code; the loop bench takes it from the DAC deck's range), one run folder build/run/NAME, no time limit on the
run; prints the trim_ figures."""
import sys, pathlib, re
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import ngrun
from nepilo_bench import set_params
name, corner = sys.argv[1], sys.argv[2]
kw = dict(a.split("=") for a in sys.argv[3:])
vdd = ngrun.corner(corner)["vdd"]
if "code" in kw:
    kw["vt"] = f"{int(kw['code'])*vdd/256:.6f}"
root = pathlib.Path(__file__).resolve().parents[1]
deck = set_params((root / "benches/trim_div.sp").read_text(), **kw)
try:
    log = ngrun.run(deck, root / "build/run" / name, corner, "trim_div", timeout=None)
except RuntimeError as e:
    print(e); sys.exit(1)
for ln in log.splitlines():
    if ln.startswith("trim"):
        print(ln)
