"""Generator of the README's table of results, from what a `signoff run` left.

    python3 docs/results.py [SPEC_DIR] [RUN_NAME] [CONFIG]

SPEC_DIR is the run's spec folder (default build/signoff/nepilo/spec), which holds table.md
(one line a row: limit, worst, status) and values.csv (each row's figure at each corner and
the netlist it came from). Where signoff kept no value for a row at a corner (it keeps none for
a row when one of its corners printed nothing), the figure that the bench printed at that
corner, in BENCH/CORNER/command.log, is shown marked '(bench log)': the row's status is still
signoff's, for the row as a whole. The table replaces the lines between the README's two markers
'<!-- results: begin -->' and '<!-- results: end -->'. RUN_NAME names the run in the table
(default: 'signoff run' with the date of values.csv). CONFIG names the configuration whose
rows the table holds (default nepilo: signoff/nepilo.limits.toml's rows and then
signoff/nepilo.toml's own, between the markers above; osc_core: signoff/osc_core.limits.toml's
and signoff/osc_core.toml's, between '<!-- results osc_core: begin -->' and
'<!-- results osc_core: end -->'). The README's tables are generated: this script made them.
"""
import csv
import datetime
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ngrun  # noqa: E402

BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
CORNERS = ("tt", "slow", "fast")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


def read_log(path):
    """Every 'name = number' line of a bench's command log, as {name: value} (the last wins)."""
    figs = {}
    for line in path.read_text().splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


def logged(spec_dir, figure, corner):
    """What the bench printed for figure (BENCH.NAME) at corner, or None."""
    bench, name = figure.split(".", 1)
    log = spec_dir / bench / corner / "command.log"
    return read_log(log).get(name) if log.exists() else None


def bench_view(spec_dir, bench, corner, core_needed=True):
    """'extracted' or 'schematic': osc_core in the netlist that signoff gave the bench at corner
    (BENCH/CORNER/cells.spice, or a mismatch bench's first CORNER_sample_N/cells.spice). Fails
    when that netlist is missing or, with core_needed, holds no osc_core; without it a netlist
    of other subcircuits alone (a bench without the core) is 'schematic'."""
    cells = spec_dir / bench / corner / "cells.spice"
    samples = sorted((spec_dir / bench).glob(f"{corner}_sample_*/cells.spice"))
    if not cells.exists() and samples:
        cells = samples[0]       # a bench with mismatch samples: one folder a sample, one netlist
    if not cells.exists():
        raise SystemExit(f"results: {cells} is missing: can't tell which netlist the bench ran")
    text = cells.read_text()
    if not core_needed and not re.search(r"^\.subckt\s+\S", text, re.M):
        raise SystemExit(f"results: {cells} holds no subcircuit")
    if not core_needed and not re.search(r"^\.subckt\s+osc_core\b", text, re.M | re.I):
        return "schematic"       # a bench without osc_core (the detector): every cell its schematic
    try:
        return ngrun.osc_core_view(text)
    except ValueError as e:
        raise SystemExit(f"results: {cells}: {e}") from None


def replace_between(path, begin, end, body):
    """Write body between the lines begin and end of the file at path (generated part)."""
    text = path.read_text()
    if begin not in text or end not in text:
        raise SystemExit(f"{path.name} lacks the markers {begin} and {end}")
    pre, rest = text.split(begin, 1)
    _, post = rest.split(end, 1)
    path.write_text(f"{pre}{begin}\n{body}{end}{post}")


def limit_text(row):
    if "max" in row and "min" in row:
        return f"{row['min']} to {row['max']}"
    if "max" in row:
        return f"<= {row['max']}"
    if "min" in row:
        return f">= {row['min']}"
    raise SystemExit(f"results: row {row['name']} has no max or min")


def statuses(table_md, rows):
    """Status of each row from table.md, matched by the row's 'about' text, in order."""
    lines = [ln for ln in table_md.splitlines() if ln.startswith("| ") and not ln.startswith("| Row")]
    out = {}
    for ln in lines:
        cells = [c.strip().replace("\\|", "|")
                 for c in re.split(r"(?<!\\)\|", ln.strip().strip("|"))]
        if len(cells) != 8:
            raise SystemExit(f"results: can't read this line of table.md: {ln}")
        for r in rows:
            if r["about"] == cells[0] and r["name"] not in out:
                out[r["name"]] = cells[7]
                break
        else:
            if not set(cells[0]) <= set("-"):
                raise SystemExit(f"results: table.md row not in the limits file: {cells[0]}")
    return out


def markers(config):
    """The README's markers around the table of a configuration."""
    if config == "nepilo":
        return BEGIN, END
    return f"<!-- results {config}: begin -->", f"<!-- results {config}: end -->"


def config_rows(config):
    """The rows that signoff judges for a configuration: the locked limits file's, then the
    configuration's own (signoff/CONFIG.toml's [[spec]] rows, the project's, after them)."""
    limits = tomllib.loads((ROOT / f"signoff/{config}.limits.toml").read_text())
    own = ROOT / f"signoff/{config}.toml"
    extra = tomllib.loads(own.read_text()).get("spec", []) if own.exists() else []
    return list(limits["spec"]) + list(extra)


def table(spec_dir, run_name, config="nepilo"):
    rows = config_rows(config)
    status = statuses((spec_dir / "table.md").read_text(), rows)
    values = {}
    with open(spec_dir / "values.csv", newline="") as fh:
        for v in csv.DictReader(fh):
            # mismatch samples come as 'CORNER sample N': keep each corner's worst sample
            corner = v["where"].split()[0]
            row = next((r for r in rows if r["name"] == v["row"]), None)
            got = values.setdefault(v["row"], {})
            old = got.get(corner)
            worse = (old is None or row is None
                     or ("max" in row and float(v["value"]) > float(old[0]))
                     or ("min" in row and float(v["value"]) < float(old[0])))
            if worse:
                got[corner] = (v["value"], v["netlist"])
    head = ["| Row | Figure | Limit | Unit | tt | slow | fast | Source | Status | Run |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    body = []
    for r in rows:
        got = values.get(r["name"], {})
        cells, from_log = [], set()
        for c in CORNERS:
            if c in got:
                cells.append(f"{float(got[c][0]):.4g}")
            elif "corners" in r and c not in r["corners"]:
                cells.append("(not a corner of this row)")
            elif (v := logged(spec_dir, r["figure"], c)) is not None:
                cells.append(f"{v:.4g} (bench log)")
                from_log |= {bench_view(spec_dir, r["figure"].split(".")[0], c)}
            else:
                cells.append("not measured")
        bench = r["figure"].split(".")[0]
        if bench == "logic":
            src = ["RTL around the model"]
        elif bench == "reset":
            src = ["RTL"]
        elif bench == "flow":
            src = ["routed logic"]
        elif r["name"].startswith("model_"):
            views = {bench_view(spec_dir, "loop", c) for c in CORNERS
                     if (spec_dir / "loop" / c / "cells.spice").exists()} or {"-"}
            src = [f"model against {v}" for v in sorted(views)]
        elif "(model" in r["about"]:
            src = ["model"]
        else:
            # a transistor figure: the netlist that signoff gave the bench at each corner with a
            # figure, read from the bench's own cells.spice (signoff's values.csv calls a netlist
            # 'schematic' whenever most of the bench's cells are, with osc_core extracted too)
            src = sorted({bench_view(spec_dir, bench, c, core_needed=False) for c in got} | from_log) or ["-"]
        st = status.get(r["name"])
        if st is None:
            raise SystemExit(f"results: no status for row {r['name']} in table.md")
        body.append(f"| {r['name']} | {r['figure']} | {limit_text(r)} | {r.get('unit', '')} | "
                    + " | ".join(cells) + f" | {', '.join(src)} | {st} | {run_name} |")
    return "\n".join(head + body)


def main():
    spec_dir = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/nepilo/spec"
    for f in ("table.md", "values.csv"):
        if not (spec_dir / f).exists():
            raise SystemExit(f"results: {spec_dir / f} is missing; run signoff first")
    when = datetime.datetime.fromtimestamp((spec_dir / "values.csv").stat().st_mtime,
                                           datetime.timezone.utc).strftime("%Y-%m-%d")
    run_name = sys.argv[2] if len(sys.argv) > 2 and sys.argv[2] else f"signoff run, {when}"
    config = sys.argv[3] if len(sys.argv) > 3 else "nepilo"
    if not (ROOT / f"signoff/{config}.limits.toml").exists():
        raise SystemExit(f"results: no signoff/{config}.limits.toml")
    note = ("<!-- generated by docs/results.py from signoff's spec/table.md and values.csv; "
            "do not edit by hand -->")
    begin, end = markers(config)
    replace_between(ROOT / "README.md", begin, end, f"{note}\n{table(spec_dir, run_name, config)}\n")


if __name__ == "__main__":
    main()
