"""The extracted osc_core's rfmode against its schematic's, after signoff's run of
signoff/osc_core.toml (from the project's root):

    python3 benches/rfmode_check.py [build/signoff/osc_core] [--schematic FILE] [--run-dir DIR]

signoff's extraction gives rfmode=1 (the kit's RF card) to every extracted transistor whose gate
is on a net that an rfmode=1 device of the schematic also gates, so a finger may run the RF card
where its schematic device does not. This check:
- reads osc_core from the schematic (circuits/osc_core.spice) and from signoff's extraction
  (BUILD/netlists/osc_core.spice, one transistor a finger); every line of either subcircuit must
  parse (a comment, a kit device, a wiring capacitor or resistor), else the check fails;
- matches each extracted MOSFET to its schematic device by terminals: the same model (nmos or
  pmos, lv or hv), gate net, bulk net and unordered pair of drain and source nets. It fails when
  an extracted MOSFET matches no schematic device, when a schematic MOSFET has no extracted one,
  and when parallel schematic devices (all four terminals shared) differ in rfmode, so that the
  match can't tell which card a finger should run. Nets are compared by name, so a finger on
  a net that the layout leaves unlabelled matches nothing and fails;
- lists every extracted MOSFET whose rfmode (absent = 0) differs from its schematic device's and
  prints how many match and how many differ;
- when any differs: writes a copy of the extraction (DIR/osc_core.spice, default
  build/run/rfmode_check) with rfmode as the schematic gives it, nothing else changed, reruns
  the core bench (benches/core.sp through benches/ngrun.py) at every corner signoff ran it, with
  signoff's header and signoff's cell netlist of that corner in which only osc_core is replaced
  by the copy, and prints its fmax_ghz beside signoff's core_fmax (BUILD/spec/values.csv). When
  none differs it says so and prints signoff's core_fmax as the figure that stands.
It fails (exit 1) on a missing file, an unparsed line, a missing figure, a failed run, or an
input that changed since signoff's run (the hashes of BUILD/report.json's inputs).

What it does not check: sizes and counts (w, l, fingers: LVS's), any parameter but rfmode,
passives and wiring, and the rows of the specification: a differing rfmode is listed and its
figure printed, not judged against core_fmax's bar (signoff's row stands as signoff judged it).
"""
import argparse
import csv
import hashlib
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = "osc_core"
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
# the kit's other devices that a netlist of osc_core may hold, with their number of nodes
KIT_DEVICES = {"cap_cmim": 2, "cap_rfcmim": 3, "rhigh": 3, "rppd": 3, "rsil": 3,
               "dantenna": 2, "dpantenna": 2, "sg13_hv_svaricap": 4, "ntap1": 2, "ptap1": 2}
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*$", re.I)


class CheckError(Exception):
    """What makes the check fail: a missing file, an unparsed line, an unmatched device..."""


class Mosfet:
    """One MOSFET instance of a subcircuit: name, model, d g s b nets, parameters."""

    def __init__(self, name, model, nodes, params, lines):
        self.name, self.model, self.params, self.lines = name, model, params, lines
        self.d, self.g, self.s, self.b = nodes

    @property
    def rfmode(self):
        raw = self.params.get("rfmode", "0").strip("{}'\"")
        if raw not in ("0", "1"):
            raise CheckError(f"{self.name}: rfmode={self.params['rfmode']} is neither 0 nor 1")
        return int(raw)

    def key(self):
        """The terminals by which an extracted finger is matched to its schematic device."""
        return (self.model, self.g, self.b, tuple(sorted((self.d, self.s))))

    def where(self):
        return f"line {self.lines[0] + 1}"


def logical_lines(text):
    """(first physical index, [physical indices], joined text) of each line, '+' lines joined."""
    out = []
    for i, line in enumerate(text.splitlines()):
        if line.startswith("+") and out:
            out[-1][1].append(i)
            out[-1][2] = out[-1][2] + " " + line[1:]
        else:
            out.append([i, [i], line])
    return out


def parse_cell(path, cell=CELL):
    """(the MOSFETs of subcircuit `cell` in the file at path, the file's text).

    Every line between '.subckt cell' and '.ends' must be a comment, a blank, a kit device
    (X...) with the device's number of nodes and key=value parameters, or a two-node C or R
    element with a numeric value; anything else raises CheckError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"missing file: {path}")
    text = path.read_text()
    mosfets, inside, done = [], False, False
    for first, phys, line in logical_lines(text):
        where = f"{path}:{first + 1}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if not inside:
            if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
                if done:
                    raise CheckError(f"{where}: a second .subckt {cell}")
                inside = True
            continue
        if head == ".ends":
            inside, done = False, True
            continue
        if head[0] == "x":
            eq = [i for i, w in enumerate(words) if "=" in w]
            npos = eq[0] if eq else len(words)
            if any("=" not in w for w in words[npos:]):
                raise CheckError(f"{where}: a node after the parameters: {line.strip()}")
            nodes = [w.lower() for w in words[:npos]]
            params = words[npos:]
            pairs = {}
            for p in params:
                k, _, v = p.partition("=")
                if not k or not v or "=" in v or k.lower() in pairs:
                    raise CheckError(f"{where}: unparsed parameter {p!r}: {line.strip()}")
                pairs[k.lower()] = v
            model = nodes[-1] if len(nodes) >= 2 else ""
            count = len(nodes) - 2
            if MOS.match(model):
                if count != 4:
                    raise CheckError(f"{where}: {model} with {count} nodes, not 4: {line.strip()}")
                m = Mosfet(words[0], model, nodes[1:5], pairs, phys)
                m.rfmode  # an rfmode that is neither 0 nor 1 fails here
                mosfets.append(m)
            elif model in KIT_DEVICES:
                if count != KIT_DEVICES[model]:
                    raise CheckError(f"{where}: {model} with {count} nodes, not "
                                     f"{KIT_DEVICES[model]}: {line.strip()}")
            else:
                raise CheckError(f"{where}: unknown device {model!r}: {line.strip()}")
        elif head[0] in "cr":
            if len(words) != 4 or not NUMBER.match(words[3]):
                raise CheckError(f"{where}: unparsed element: {line.strip()}")
        else:
            raise CheckError(f"{where}: unparsed line: {line.strip()}")
    if inside:
        raise CheckError(f"{path}: .subckt {cell} has no .ends")
    if not done:
        raise CheckError(f"{path}: no .subckt {cell}")
    return mosfets, text


def match(schematic, extracted):
    """Each extracted MOSFET against the schematic's by terminals.

    Returns (pairs, problems): pairs is [(extracted, schematic device)] for every match,
    problems the reasons the check fails (unmatched, ambiguous, missing)."""
    groups = {}
    for dev in schematic:
        groups.setdefault(dev.key(), []).append(dev)
    pairs, problems, covered, ambiguous = [], [], set(), set()
    for t in extracted:
        group = groups.get(t.key())
        if not group:
            problems.append(f"extracted {t.name} ({t.where()}: {t.model} d={t.d} g={t.g} "
                            f"s={t.s} b={t.b}) matches no schematic device")
            continue
        covered.update(dev.name for dev in group)
        if len({dev.rfmode for dev in group}) > 1:
            if t.key() not in ambiguous:
                ambiguous.add(t.key())
                names = ", ".join(f"{dev.name} rfmode={dev.rfmode}" for dev in group)
                problems.append(f"ambiguous: parallel schematic devices with different rfmode "
                                f"({names}) share the terminals of extracted {t.name}")
            continue
        pairs.append((t, group[0]))
    for dev in schematic:
        if dev.name not in covered:
            problems.append(f"schematic {dev.name} ({dev.model} d={dev.d} g={dev.g} s={dev.s} "
                            f"b={dev.b}) has no extracted transistor")
    return pairs, problems


def differing(pairs):
    """The pairs whose rfmode differs."""
    return [(t, dev) for t, dev in pairs if t.rfmode != dev.rfmode]


RF_TOKEN = re.compile(r"\s+rfmode=\S+", re.I)


def with_schematic_rfmode(text, diffs):
    """The extraction's text with each differing transistor's rfmode as its schematic device
    gives it (the token removed where the schematic gives none); nothing else changed."""
    lines = text.splitlines(keepends=True)
    for t, dev in diffs:
        want = dev.params.get("rfmode")
        hits = [i for i in t.lines if RF_TOKEN.search(lines[i])]
        for i in hits:
            lines[i] = RF_TOKEN.sub("", lines[i])
        if want is not None:
            i = hits[0] if hits else t.lines[-1]
            body = lines[i].rstrip("\r\n")
            lines[i] = body + f" rfmode={want}" + lines[i][len(body):]
    return "".join(lines)


def verify_copy(original, original_text, diffs, copy_text, copy_path, schematic):
    """Writes the copy and reads it back: the same lines but the differing transistors', the same
    MOSFETs with the same parameters but rfmode, and none differing from the schematic; else
    CheckError."""
    copy_path.write_text(copy_text)
    new, _ = parse_cell(copy_path)
    strip = lambda t: (t.name, t.model, t.d, t.g, t.s, t.b,
                       {k: v for k, v in t.params.items() if k != "rfmode"})
    if [strip(t) for t in new] != [strip(t) for t in original]:
        raise CheckError(f"{copy_path}: the copy changed more than rfmode")
    edited = {i for t, _ in diffs for i in t.lines}
    a, b = original_text.splitlines(), copy_text.splitlines()
    if len(a) != len(b) or any(x != y and i not in edited for i, (x, y) in enumerate(zip(a, b))):
        raise CheckError(f"{copy_path}: the copy changed lines other than the differing transistors'")
    pairs, problems = match(schematic, new)
    if problems or differing(pairs):
        raise CheckError(f"{copy_path}: the copy still differs from the schematic")


def sha256(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def report_inputs(build):
    path = build / "report.json"
    if not path.is_file():
        raise CheckError(f"missing file: {path}")
    try:
        return json.loads(path.read_text()).get("inputs", {})
    except (json.JSONDecodeError, AttributeError) as e:
        raise CheckError(f"{path}: unreadable ({e})")


def changed_inputs(inputs, paths):
    """Those of paths (relative to the project's root, as report.json names them) whose file
    is missing or differs from signoff's run."""
    return [p for p in paths if not (ROOT / p).is_file() or sha256(ROOT / p) != inputs[p]]


def signoff_fmax(build):
    """{corner: GHz} of core_fmax from signoff's values.csv."""
    path = build / "spec/values.csv"
    if not path.is_file():
        raise CheckError(f"missing file: {path}")
    figures = {}
    with path.open(newline="") as f:
        for row in csv.DictReader(f):
            if row.get("row") == "core_fmax":
                try:
                    figures[row["where"]] = float(row["value"])
                except (TypeError, ValueError, KeyError):
                    raise CheckError(f"{path}: unparsed core_fmax row {row}")
    if not figures:
        raise CheckError(f"{path}: no core_fmax figure")
    return figures


SUBCKT = re.compile(rf"^\.subckt\s+{CELL}\b.*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)


def cell_block(text, where):
    blocks = SUBCKT.findall(text)
    if len(blocks) != 1:
        raise CheckError(f"{where}: {len(blocks)} .subckt {CELL} blocks, not one")
    return blocks[0]


def rerun(build, copy_text, extracted_text, corners, run_dir):
    """benches/core.sp through benches/ngrun.py at each corner, signoff's header and cells with
    osc_core replaced by the copy. Returns {corner: fmax_ghz}."""
    copy_block = cell_block(copy_text, "the copy")
    signoff_block = cell_block(extracted_text, build / "netlists/osc_core.spice")
    out = {}
    for c in corners:
        src = build / "spec/core" / c
        for name in ("run.sp", "cells.spice"):
            if not (src / name).is_file():
                raise CheckError(f"missing file: {src / name}")
        run_sp = (src / "run.sp").read_text()
        m = re.search(r"^\.include\s+cells\.spice\s*$", run_sp, re.M | re.I)
        if not m:
            raise CheckError(f"{src / 'run.sp'}: no '.include cells.spice' after the header")
        cells = (src / "cells.spice").read_text()
        if cell_block(cells, src / "cells.spice").strip() != signoff_block.strip():
            raise CheckError(f"{src / 'cells.spice'}: its osc_core is not the checked extraction")
        d = run_dir / c
        d.mkdir(parents=True, exist_ok=True)
        (d / "core.log").unlink(missing_ok=True)
        header, netlist = d / "signoff_header.spice", d / "cells.spice"
        header.write_text(run_sp[:m.start()])
        netlist.write_text(cells.replace(cell_block(cells, src), copy_block))
        env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                   SIGNOFF_CORNER=c)
        print(f"rerun at {c}: {d}", flush=True)
        proc = subprocess.run([sys.executable, str(ROOT / "benches/ngrun.py"),
                               str(ROOT / "benches/core.sp"), "--corner", c, "--dir", str(d)],
                              cwd=ROOT, env=env, capture_output=True, text=True)
        if proc.returncode != 0:
            raise CheckError(f"the core bench failed at {c}: {proc.stderr.strip()[-500:]}")
        log = d / "core.log"
        if not log.is_file():
            raise CheckError(f"missing file: {log}")
        f = re.search(r"^fmax_ghz\s*=\s*(\S+)", log.read_text(), re.M)
        if not f or not NUMBER.match(f.group(1)):
            raise CheckError(f"{log}: no fmax_ghz")
        out[c] = float(f.group(1))
    return out


def check(build, schematic_path, run_dir):
    """The whole check; prints as it goes and raises CheckError when it fails."""
    build = pathlib.Path(build)
    inputs = report_inputs(build)
    sch_key = "circuits/osc_core.spice"
    schematic, _ = parse_cell(schematic_path)
    if sch_key in inputs and sha256(schematic_path) != inputs[sch_key]:
        raise CheckError(f"{schematic_path} is not the schematic of signoff's run "
                         f"({build / 'report.json'}): it changed since")
    if sch_key not in inputs:
        print(f"note: {build / 'report.json'} gives no hash of {sch_key}: not compared")
    if not schematic:
        raise CheckError(f"{schematic_path}: osc_core has no MOSFET")
    ext_path = build / "netlists/osc_core.spice"
    extracted, ext_text = parse_cell(ext_path)
    pairs, problems = match(schematic, extracted)
    diffs = differing(pairs)
    print(f"schematic {schematic_path}: {len(schematic)} MOSFET instances "
          f"({sum(d.rfmode for d in schematic)} with rfmode=1)")
    print(f"extracted {ext_path}: {len(extracted)} MOSFETs "
          f"({sum(t.rfmode for t in extracted)} with rfmode=1)")
    for t, dev in diffs:
        print(f"differs: {t.name} ({t.where()}, g={t.g}) rfmode={t.rfmode}, "
              f"schematic {dev.name} rfmode={dev.rfmode}")
    by_device = {}
    for t, dev in diffs:
        by_device.setdefault(dev.name, []).append(t)
    for name, ts in by_device.items():
        n = sum(1 for t, dev in pairs if dev.name == name)
        print(f"schematic {name}: {len(ts)} of its {n} extracted transistors differ "
              f"(rfmode={ts[0].rfmode} against {1 - ts[0].rfmode})")
    print(f"{len(pairs)} matched, {len(diffs)} differ in rfmode, {len(problems)} not matched")
    if problems:
        raise CheckError("; ".join(problems))
    figures = signoff_fmax(build)
    worst = min(figures, key=figures.get)
    if not diffs:
        print("no extracted transistor's rfmode differs from its schematic device's: no rerun "
              "(the copy would be signoff's netlist itself)")
        print("core_fmax as signoff measured it stands: " + ", ".join(
            f"{c} {v:g}" for c, v in figures.items()) + f" GHz (worst {figures[worst]:g} at {worst})")
        return 0
    core = build / "spec/core"
    dirs = {p.name for p in core.iterdir() if p.is_dir()} if core.is_dir() else set()
    corners = [c for c in figures if c in dirs] + sorted(dirs - set(figures))
    if not corners:
        raise CheckError(f"missing: signoff's core bench runs in {core}")
    if set(corners) != set(figures):
        raise CheckError(f"signoff's core runs at {corners} but core_fmax figures at {sorted(figures)}")
    # what the rerun reads from the project (osc_core itself comes from the copy)
    ran = [p for p in inputs if not p.startswith("build/") and p != sch_key]
    changed = changed_inputs(inputs, ran)
    if changed:
        raise CheckError("changed since signoff's run, so a rerun would not be its bench: "
                         + ", ".join(changed))
    run_dir = pathlib.Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    copy_path = run_dir / "osc_core.spice"
    copy_text = with_schematic_rfmode(ext_text, diffs)
    verify_copy(extracted, ext_text, diffs, copy_text, copy_path, schematic)
    print(f"copy with the schematic's rfmode: {copy_path}")
    rerun_fmax = rerun(build, copy_text, ext_text, corners, run_dir)
    print("corner  signoff core_fmax GHz  with the schematic's rfmode GHz  difference MHz")
    for c in corners:
        print(f"{c:<7} {figures[c]:<22g} {rerun_fmax[c]:<32g} {1e3 * (rerun_fmax[c] - figures[c]):+.1f}")
    w2 = min(rerun_fmax, key=rerun_fmax.get)
    print(f"core_fmax worst: signoff {figures[worst]:g} GHz at {worst}; with the schematic's "
          f"rfmode {rerun_fmax[w2]:g} GHz at {w2}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("build", nargs="?", default="build/signoff/osc_core",
                    help="signoff's run folder of signoff/osc_core.toml")
    ap.add_argument("--schematic", default=str(ROOT / "circuits/osc_core.spice"))
    ap.add_argument("--run-dir", default=str(ROOT / "build/run/rfmode_check"),
                    help="where the copy and the reruns go")
    a = ap.parse_args(argv)
    try:
        check(a.build, a.schematic, a.run_dir)
    except CheckError as e:
        print(f"rfmode check FAILED: {e}")
        return 1
    print("rfmode check done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
