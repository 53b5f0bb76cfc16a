"""Run one ngspice deck at one corner of the Nepilo specification.

Inside `signoff` (SIGNOFF_HEADER and SIGNOFF_NETLIST set) the deck gets signoff's header
(models, temperature, vdd) and its netlist of cells. By hand, the header is made from the
corner of signoff/nepilo.limits.toml and the netlist is every file in circuits/.
The deck is copied into its own run folder with the kit's OSDI models in a .spiceinit,
run in batch on one thread, and its log returned. A deck's relative ".include" and ".lib" paths
are taken from the project's root, so a deck includes a level above as circuits/top/NAME.spice.
"""
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def corner(name):
    """The corner's entry of the locked limits file, as a dict."""
    limits = tomllib.loads((ROOT / "signoff/nepilo.limits.toml").read_text())
    for c in limits["corner"]:
        if c["name"] == name:
            return c
    raise SystemExit(f"ngrun: no corner {name!r} in signoff/nepilo.limits.toml")


def dev_header(name):
    """A header like signoff's for hand runs: the corner's model sections, temperature and vdd."""
    c = corner(name)
    mos, res, cap = c["process"], c.get("res", "typ"), c.get("cap", "typ")
    hbt = c.get("hbt", "typ")
    return "\n".join([
        f"* {name} (hand run)",
        f".lib {MODELS}/cornerMOSlv.lib mos_{mos}",
        f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{mos}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        ""])


def header_and_netlist(run_dir, corner_name):
    """Paths of the header and the cell netlist that this run includes."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        return pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    header = run_dir / "header.spice"
    header.write_text(dev_header(corner_name))
    netlist = run_dir / "cells.spice"
    netlist.write_text(schematic_cells())
    return header, netlist


def schematic_cells():
    """Every cell's schematic in circuits/, one after another: the netlist of a hand run."""
    return "".join(p.read_text() + "\n" for p in sorted((ROOT / "circuits").glob("*.spice")))


def osc_core_view(netlist_text):
    """'extracted' when the netlist's osc_core is an extraction of its layout (devices with
    pre_layout=0, as signoff's extraction writes them, or wiring capacitors), else
    'schematic'. Raises ValueError when the netlist has no osc_core."""
    import re
    m = re.search(r"^\.subckt\s+osc_core\b[^\n]*\n(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise ValueError("the netlist has no .subckt osc_core")
    body = m.group(1).lower()
    if "pre_layout=0" in body or re.search(r"^c\S*\s", body, re.M):
        return "extracted"
    return "schematic"


def netlist_text():
    """The cell netlist that this run includes: signoff's under signoff, else the schematics."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return schematic_cells()


def view():
    """Where this run's figures come from, for its printed notes: 'extracted osc_core (the other
    blocks schematic)' under signoff with osc_core's layout key, else 'schematic'."""
    if osc_core_view(netlist_text()) == "extracted":
        return "extracted osc_core (the other blocks schematic)"
    return "schematic"


def rooted(deck_text):
    """The deck with each relative .include or .lib path made absolute from the project's root."""
    out = []
    for line in deck_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".lib", ".inc"):
            path = words[1].strip("'\"")
            if not os.path.isabs(path):
                words[1] = str(ROOT / path)
                line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


def run(deck_text, run_dir, corner_name=None, name="run", timeout=3600):
    """Write deck_text (title first) into run_dir with the header and netlist, run it, return the log.

    Raises RuntimeError when ngspice fails or prints an error: a run that fails is never a result.
    Every run is simulated here: no bench takes another's runs, and nothing is kept for a later
    run.
    """
    corner_name = corner_name or os.environ.get("SIGNOFF_CORNER", "tt")
    run_dir = pathlib.Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header, netlist = header_and_netlist(run_dir, corner_name)
    spiceinit = "".join(f"osdi '{KIT}/libs.tech/ngspice/osdi/{f}'\n" for f in OSDI) + "set num_threads=1\n"
    (run_dir / ".spiceinit").write_text(spiceinit)
    title, _, body = rooted(deck_text).partition("\n")
    deck = run_dir / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return _simulate(deck, run_dir, name, timeout)


def cpu_minutes():
    """User plus system CPU time, in minutes, of every child process that this process has
    waited for so far (its ngspice, Icarus and model runs): what a bench prints as its cost."""
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (r.ru_utime + r.ru_stime) / 60.0


def _simulate(deck, run_dir, name, timeout):
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True,
                          text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (run_dir / f"{name}.log").write_text(log)
    bad = [ln for ln in log.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in ln
           or "failed!" in ln or "timestep too small" in ln]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {deck}: " + "; ".join(bad[:5]) + f" (exit {proc.returncode})")
    return log


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("deck")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--dir", default=None, help="run folder (default build/run/DECKNAME.CORNER)")
    a = ap.parse_args()
    deck = pathlib.Path(a.deck)
    d = a.dir or ROOT / "build/run" / f"{deck.stem}.{a.corner}"
    try:
        print(run(deck.read_text(), d, a.corner, deck.stem))
    except RuntimeError as e:
        sys.exit(str(e))
