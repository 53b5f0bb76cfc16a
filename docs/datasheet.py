"""Generator of the datasheet, docs/datasheet.md, from the last whole run.

    python3 docs/datasheet.py [SIGNOFF_DIR] [RUN_NAME]

SIGNOFF_DIR (default build/signoff) holds what `signoff run signoff/nepilo.toml` and `signoff
run signoff/osc_core.toml` left: NAME/report.json and NAME/spec/ (table.md, values.csv, and
each bench's logs: BENCH/CORNER/command.log of a command bench, BENCH/CORNER/run.log of a deck,
BENCH/CORNER_sample_N/run.log of a mismatch sample). RUN_NAME names the run (default 'signoff
run' and the date of nepilo's report). The typed text is docs/datasheet.in.md: the description
of the design. Every figure in the datasheet comes from the run through a field of that text:

    {{BENCH.NAME@CORNER}}   the figure that the bench printed at the corner, its unit from the
                            name's suffix, then its source and corner: '44.53 ps (schematic, tt)'
    {{BENCH.NAME}}          the same at tt, slow and fast: '3.448 / 3.359 / 3.542 GHz (extracted;
                            tt / slow / fast)'
    {{report:NAME.FIGURE}}  a figure of signoff's report of the configuration NAME
    {{table:KIND}}          a generated table: rows, rows_osc_core, misses, not_run, area,
                            power, vmargin, lock, logic, faults, blocks

A bench that has no log at a corner reads 'not run'. A field that names a figure which the
bench's log lacks, a field that can't be read, or a report or limits file that is missing
ends the generator with an error: nothing is filled in by hand.
"""
import csv
import datetime
import json
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from results import bench_view, read_log, table as rows_table  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")
BLOCKS = ("osc_core", "inj_pulse_edge", "div_cml2", "cml2cmos", "div_tspc2", "edge_gen_div",
          "gro_tdc", "dac_r2r8", "bias_beta", "cml_buf")
# the block decks that load their block with the real osc_core (benches/blocks/*.sp)
CORE_DECKS = ("osc_core", "inj_pulse_edge", "cml_buf")
# the blocks whose devices the tank reaches (benches/stress.py): the loop prints their margins
STRESS_BLOCKS = ("osc_core", "cml_buf", "div_cml2", "inj_pulse_edge")
MODEL_FIGURES = ("coldstart_us", "coldstart_first_us", "lock_rises", "lockloss_cycles")
UNITS = {"ps": "ps", "ns": "ns", "us": "us", "ghz": "GHz", "mhz": "MHz", "khz": "kHz",
         "mv": "mV", "uv": "uV", "nv": "nV", "v": "V", "ua": "uA", "ma": "mA", "mw": "mW",
         "uw": "uW", "pct": "%", "dbc": "dBc", "ff": "fF", "um2": "um2", "codes": "codes",
         "cycles": "cycles", "lsb": "LSB", "vns": "V/ns", "ohm": "ohm"}
FIELD = re.compile(r"\{\{(.*?)\}\}")
FIG_FIELD = re.compile(r"^([a-z_]+)\.([A-Za-z0-9_]+)(?:@(tt|slow|fast))?$")


class DatasheetError(SystemExit):
    pass


def unit(name):
    """The unit that a figure's name ends in ('' for a count or a flag): '_ps' ps,
    '_mhz_per_v' MHz/V, a phase noise's '_dbc' at an offset ('_1mhz_dbc') dBc/Hz."""
    m = re.search(r"_([a-z0-9]+)_per_([a-z0-9]+)$", name)
    if m:
        return f"{UNITS.get(m.group(1), m.group(1))}/{UNITS.get(m.group(2), m.group(2))}"
    if re.search(r"_[0-9.p]+[kmg]hz_dbc$", name):
        return "dBc/Hz"
    return UNITS.get(name.rsplit("_", 1)[-1], "") if "_" in name else ""


def fmt(x):
    return f"{x:.0f}" if abs(x) >= 1e4 else f"{x:.4g}"


def is_model(name):
    """A figure of the model or handed to it (bench blocks)."""
    return name.startswith(("param_", "model_")) or name in MODEL_FIGURES


def is_budget(name):
    """A figure of the noise budget (bench blocks at tt; budget/)."""
    return name.startswith("budget_") or name == "rj_ps"


class Run:
    """What a whole signoff run left in SIGNOFF_DIR."""

    def __init__(self, top):
        self.top = pathlib.Path(top)
        self.reports = {}
        for cfg in ("nepilo", "osc_core"):
            p = self.top / cfg / "report.json"
            if not p.exists():
                raise DatasheetError(f"datasheet: {p} is missing; run signoff on both configurations first")
            self.reports[cfg] = json.loads(p.read_text())
        self._logs = {}

    def spec(self, cfg="nepilo"):
        return self.top / cfg / "spec"

    def where(self, bench):
        """The configuration whose spec folder holds the bench."""
        for cfg in ("nepilo", "osc_core"):
            if (self.spec(cfg) / bench).is_dir():
                return cfg
        return None

    def log(self, bench, corner):
        """{name: value} that the bench printed at the corner (the worst sample's for a mismatch
        bench is not taken: sample 1's log), or None when the bench did not run there."""
        key = (bench, corner)
        if key not in self._logs:
            cfg = self.where(bench)
            got = None
            if cfg:
                d = self.spec(cfg) / bench
                for p in (d / corner / "command.log", d / corner / "run.log"):
                    if p.exists():
                        got = read_log(p)
                        break
            self._logs[key] = got
        return self._logs[key]

    def view(self, bench, corner):
        """'extracted' or 'schematic': the netlist that signoff gave the bench at the corner."""
        cfg = self.where(bench)
        return bench_view(self.spec(cfg), bench, corner, core_needed=False)

    def source(self, bench, name, corner):
        """Where a figure comes from: model, schematic or extracted (osc_core's extraction with
        the other blocks' schematics), RTL or the routed logic."""
        if bench == "logic":
            return "RTL around the model"
        if bench == "reset":
            return "RTL"
        if bench == "flow":
            return "routed logic, OpenROAD"
        if bench == "core":
            return "extracted"
        if bench == "blocks" and is_budget(name):
            return "model estimate"
        if name.startswith("param_"):
            return f"{self.view(bench, corner)}, handed to the model"
        if (bench == "blocks" and is_model(name)) or (bench == "loop" and name.startswith("model_")):
            return "model"
        if bench == "loop" and name in ("settle_err_pct", "phase_err_pct"):
            return f"model against {self.view(bench, corner)}"
        if bench == "blocks" and any(name.startswith(b + "_") for b in BLOCKS):
            b = next(b for b in BLOCKS if name.startswith(b + "_"))
            return self.view(bench, corner) if b in CORE_DECKS else "schematic"
        return self.view(bench, corner)

    def figure(self, bench, name, corner):
        """The figure as a number, or None when the bench did not run at the corner; a bench
        that ran there without printing it is an error."""
        got = self.log(bench, corner)
        if got is None:
            return None
        if name not in got:
            raise DatasheetError(f"datasheet: {bench} at {corner} printed no {name}")
        return got[name]

    def report_figure(self, cfg, name):
        figs = self.reports[cfg].get("figures", {})
        if name not in figs:
            raise DatasheetError(f"datasheet: signoff's report of {cfg} has no figure {name}")
        return figs[name]


def field(run, text):
    """The text of one {{...}} field."""
    text = text.strip()
    if text.startswith("table:"):
        kind = text[6:]
        if kind not in TABLES:
            raise DatasheetError(f"datasheet: no table {kind!r}")
        return TABLES[kind](run)
    if text.startswith("report:"):
        cfg, _, name = text[7:].partition(".")
        if cfg not in run.reports or not name:
            raise DatasheetError(f"datasheet: can't read the field {{{{{text}}}}}")
        v = run.report_figure(cfg, name)
        u = unit(name.split(".")[-1])
        return f"{fmt(v)} {u}".strip() + f" (signoff's report of {cfg})"
    if text.startswith("check:"):
        cfg, _, name = text[6:].partition(".")
        c = run.reports.get(cfg, {}).get("checks", {}).get(name)
        if c is None:
            raise DatasheetError(f"datasheet: signoff's report of {cfg} has no check {name!r}")
        items = "; ".join(f"{i['name']}: {i['text']}" for i in c.get("items", []))
        return f"{c['status']}" + (f" ({items})" if items else "") + f" (signoff's {name} of {cfg})"
    if text.startswith("row:"):
        cfg, _, name = text[4:].partition(".")
        rows, got = row_figures(run, cfg)
        if name not in rows:
            raise DatasheetError(f"datasheet: {cfg} has no row {name!r}")
        vals = got.get(name, {})
        u = rows[name].get("unit", "")
        shown = " / ".join(f"{fmt(vals[c])} {u}".rstrip() + f" at {c}" for c in CORNERS
                           if c in vals) or "not measured"
        return f"{shown} (row {name}, the worst sample at each corner)"
    m = FIG_FIELD.match(text)
    if not m:
        raise DatasheetError(f"datasheet: can't read the field {{{{{text}}}}}")
    bench, name, corner = m.groups()
    u = unit(name)
    if corner:
        v = run.figure(bench, name, corner)
        if v is None:
            return f"not run ({bench} at {corner})"
        return f"{fmt(v)} {u}".strip() + f" ({run.source(bench, name, corner)}, {corner})"
    vals, srcs = [], []
    for c in CORNERS:
        v = run.figure(bench, name, c)
        vals.append("not run" if v is None else fmt(v))
        if v is not None:
            srcs.append(run.source(bench, name, c))
    src = ", ".join(sorted(set(srcs))) or "not run"
    return f"{' / '.join(vals)} {u}".rstrip() + f" ({src}; tt / slow / fast)"


def fill(run, template):
    return FIELD.sub(lambda m: field(run, m.group(1)), template)


# ---- generated tables ------------------------------------------------------------------
def t_rows(run, cfg="nepilo"):
    return rows_table(run.spec(cfg), RUN_NAME, cfg) + "\n"


def pending():
    """signoff/pending as {key: reason}."""
    out = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        out[key] = reason.strip()
    return out


def row_figures(run, cfg):
    """{row: {corner: value}} from values.csv (each corner's worst sample)."""
    rows = {r["name"]: r for r in tomllib.loads((ROOT / f"signoff/{cfg}.limits.toml").read_text())["spec"]}
    got = {}
    with open(run.spec(cfg) / "values.csv", newline="") as fh:
        for v in csv.DictReader(fh):
            c = v["where"].split()[0]
            r, x = rows.get(v["row"]), float(v["value"])
            old = got.setdefault(v["row"], {}).get(c)
            if old is None or r is None or ("max" in r and x > old) or ("min" in r and x < old):
                got[v["row"]][c] = x
    return rows, got


def t_misses(run):
    """Every row of either configuration that signoff did not find met, with its figure and
    its reason on signoff/pending; then the project's own open items."""
    pend = pending()
    out = ["| configuration | row | limit | tt | slow | fast | status | reason (signoff/pending) |",
           "|---|---|---|---|---|---|---|---|"]
    for cfg in ("nepilo", "osc_core"):
        rows, got = row_figures(run, cfg)
        spec = run.reports[cfg]["checks"].get("spec", {})
        for item in spec.get("items", []):
            if item["status"] == "pass" or item["name"] not in rows:
                continue
            r = rows[item["name"]]
            lim = f"<= {r['max']}" if "max" in r else f">= {r['min']}"
            vals = [fmt(got.get(r["name"], {})[c]) if c in got.get(r["name"], {}) else
                    ("-" if "corners" in r and c not in r["corners"] else "not measured")
                    for c in CORNERS]
            why = pend.get(f"{cfg}:spec:{r['name']}", "not on signoff/pending")
            out.append(f"| {cfg} | {r['name']} | {lim} {r.get('unit', '')} | " + " | ".join(vals)
                       + f" | {item['status']}: {item['text']} | {why} |")
    if len(out) == 2:
        out.append("| - | none | | | | | every row met | |")
    own = [(k, v) for k, v in pend.items() if ":" not in k]
    text = "\n".join(out) + "\n"
    if own:
        text += ("\nThe project's own open items and the parts not built (signoff/pending):\n\n"
                 "| item | reason |\n|---|---|\n"
                 + "\n".join(f"| {k} | {v} |" for k, v in own) + "\n")
    return text


def t_not_run(run):
    """Every check that did not run or judged nothing, and every note of what a check left out."""
    out = ["| configuration | check | status | what signoff says |", "|---|---|---|---|"]
    for cfg, rep in run.reports.items():
        for name, c in rep["checks"].items():
            notes = c.get("notes", [])
            if c["status"] in ("n/a", "skip", "not run") or notes:
                out.append(f"| {cfg} | {name} | {c['status']} | "
                           + ("; ".join(n.replace("|", "/") for n in notes) or "-") + " |")
        for name in rep.get("not_run", []):
            out.append(f"| {cfg} | {name} | not run | - |")
    return "\n".join(out) + "\n"


def t_faults(run):
    """Each planted fault of either configuration and how signoff judged it."""
    out = ["| configuration | fault | status | what caught it (signoff) |", "|---|---|---|---|"]
    for cfg, rep in run.reports.items():
        c = rep["checks"].get("faults")
        if c is None:
            raise DatasheetError(f"datasheet: signoff's report of {cfg} has no faults check")
        for i in c.get("items", []):
            text = i["text"] if len(i["text"]) <= 160 else i["text"][:157] + "..."
            out.append(f"| {cfg} | {i['name']} | {i['status']} | {text.replace('|', '/')} |")
        if not c.get("items"):
            out.append(f"| {cfg} | - | {c['status']} | " + ("; ".join(c.get("notes", [])) or "-") + " |")
    return "\n".join(out) + "\n"


def t_area(run):
    core = run.report_figure("osc_core", "osc_core.area_um2")
    out = ["| part | area (um2) | source |", "|---|---|---|",
           f"| osc_core, drawn | {core:.0f} | the drawing's bounding box (signoff's report of osc_core) |"]
    logic = run.log("flow", "tt")
    if logic is None:
        out.append("| nepilo_ctrl, standard cells | not run | bench flow did not run |")
    else:
        for n in ("area_um2", "cell_count"):
            if n not in logic:
                raise DatasheetError(f"datasheet: the flow printed no {n}")
        out.append(f"| nepilo_ctrl, standard cells | {logic['area_um2']:.0f} | routed logic, "
                   f"{logic['cell_count']:.0f} cells, their area without fill (bench flow, OpenROAD) |")
    return "\n".join(out) + "\n"


def t_power(run):
    """Each block's supply current from its own deck times the corner's supply, the loop's
    whole power, the logic's from the flow, and the sum."""
    vdd = {c["name"]: c["vdd"] for c in tomllib.loads(
        (ROOT / "signoff/nepilo.limits.toml").read_text())["corner"]}
    out = ["| block | " + " | ".join(f"{c} (mW)" for c in CORNERS) + " | source |",
           "|---|" + "---|" * (len(CORNERS) + 1)]
    for b in BLOCKS:
        cells, srcs = [], set()
        for c in CORNERS:
            got = run.log("blocks", c)
            if got is None:
                cells.append("not run")
                continue
            names = [n for n in got if n.startswith(b + "_idd") and n.split("_")[-1] in ("ua", "ma")
                     and n.rsplit("_", 1)[0] == b + "_idd"]
            if not names:
                raise DatasheetError(f"datasheet: blocks at {c} printed no {b}_idd_ua or _ma")
            n = names[0]
            i = got[n] * (1e-3 if n.endswith("_ua") else 1.0)
            cells.append(f"{i * vdd[c]:.3g}")
            srcs.add(run.source("blocks", n, c))
        out.append(f"| {b} | " + " | ".join(cells) + f" | its deck, {', '.join(sorted(srcs))} |")
    loop = [run.log("loop", c) for c in CORNERS]
    out.append("| whole transistor loop (row power) | " + " | ".join(
        "not run" if g is None else f"{g['power_mw']:.3g}" for g in loop) + " | bench loop, extracted |")
    flow = run.log("flow", "tt")
    if flow is None:
        out.append("| nepilo_ctrl (logic) | not run | | | bench flow did not run |")
    else:
        if "power_mw" not in flow:
            raise DatasheetError("datasheet: the flow printed no power_mw")
        out.append(f"| nepilo_ctrl (logic) | {flow['power_mw']:.3g} | - | - | routed logic at "
                   "100 MHz (bench flow, OpenROAD; its own corner) |")
        if loop[0] is not None:
            out.append(f"| sum: loop and logic | {loop[0]['power_mw'] + flow['power_mw']:.3g} | - | - "
                       "| the two rows above at tt |")
    return "\n".join(out) + "\n"


def t_vmargin(run):
    out = ["| block | " + " | ".join(f"{c} (V)" for c in CORNERS) + " | source |",
           "|---|" + "---|" * (len(CORNERS) + 1)]
    for b in STRESS_BLOCKS + ("all (row device_voltage)",):
        name = "worst_vmargin_v" if b.startswith("all") else f"vmargin_{b}_v"
        cells = []
        for c in CORNERS:
            got = run.log("loop", c)
            if got is None:
                cells.append("not run")
            elif name not in got:
                cells.append("not printed by this run's bench")
            else:
                cells.append(fmt(got[name]))
        out.append(f"| {b} | " + " | ".join(cells) + " | bench loop over its 20 locked periods, extracted |")
    return "\n".join(out) + "\n"


def t_lock(run):
    items = [("locked", "locked (1) at the run's end"), ("model_band", "band (the model's settled, the run's preset)"),
             ("model_dac", "DAC code preset (the model's settled)"), ("loop_dac_mean", "DAC code, mean over the run"),
             ("loop_start_frame_code", "frame code at the start"), ("loop_end_frame_code", "frame code at the end"),
             ("lock_point_half", "lock state: lock point's half period (0 or 1)"),
             ("lock_point_ps", "lock point, tank phase after the edge (ps)"),
             ("detector_zero_code", "the detector's zero (code)")]
    out = ["| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for n, what in items:
        cells = []
        for c in CORNERS:
            got = run.log("loop", c)
            cells.append("not run" if got is None else (fmt(got[n]) if n in got else "not printed"))
        out.append(f"| {what} | " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"


def t_logic(run):
    """The logic's benches, which take no analog corner: every figure each printed."""
    out = ["| bench | figure | value | source |", "|---|---|---|---|"]
    for bench in ("logic", "reset", "flow"):
        got = run.log(bench, "tt")
        if got is None:
            out.append(f"| {bench} | - | not run | - |")
            continue
        for n, v in got.items():
            out.append(f"| {bench} | {n} | {fmt(v)} {unit(n)} | {run.source(bench, n, 'tt')} |")
    return "\n".join(out) + "\n"


def section(run, bench, title, select):
    per = {c: run.log(bench, c) for c in CORNERS}
    names = sorted({n for f in per.values() if f for n in f if select(n)})
    if not names:
        return f"### {title}\n\nnot run\n"
    rows = ["| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for n in names:
        rows.append(f"| {n} | " + " | ".join("not run" if per[c] is None else
                                            (fmt(per[c][n]) if n in per[c] else "-")
                                            for c in CORNERS) + " |")
    return f"### {title}\n\n" + "\n".join(rows) + "\n"


def t_blocks(run):
    def view(bench):
        got = sorted({run.view(bench, c) for c in CORNERS if run.log(bench, c) is not None})
        return " and ".join("extracted (osc_core extracted, the other blocks schematic)"
                            if v == "extracted" else v for v in got) or "not run"
    vb, vl = view("blocks"), view("loop")
    parts = []
    for b in BLOCKS:
        where = vb if b in CORE_DECKS else "schematic"
        parts.append(section(run, "blocks", f"{b} ({where}; its deck, benches/blocks/{b}.sp)",
                             lambda n, b=b: n.startswith(b + "_")))
    parts.append(section(run, "blocks", f"Tuning and preset codes ({vb}; bench blocks)",
                         lambda n: not any(n.startswith(b + "_") for b in BLOCKS)
                         and not is_model(n) and not is_budget(n)))
    parts.append(section(run, "blocks", "Noise budget (bench blocks at tt; model estimates from "
                         f"sensitivities simulated on {vb}; docs/noise_budget.md)", is_budget))
    parts.append(section(run, "blocks", f"The model's parameters, measured on {vb} (param_*), "
                         "and the model's figures (model; bench blocks)", is_model))
    parts.append(section(run, "loop", f"Closed loop ({vl}, bench loop; its jitter is "
                         "deterministic jitter of a noiseless run, an estimate), the model's step "
                         "from the same preset (model) and their agreement",
                         lambda n: not n.startswith("dac_r2r8_") and not n.startswith("param_")
                         and not any(n.startswith(b + "_") for b in BLOCKS)
                         and n not in MODEL_FIGURES))
    return "\n".join(parts)


TABLES = {"rows": t_rows, "rows_osc_core": lambda run: t_rows(run, "osc_core"),
          "misses": t_misses, "not_run": t_not_run, "area": t_area, "power": t_power,
          "vmargin": t_vmargin, "lock": t_lock, "blocks": t_blocks, "logic": t_logic,
          "faults": t_faults}
RUN_NAME = "signoff run"


def main(argv):
    global RUN_NAME
    top = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff"
    run = Run(top)
    stamp = datetime.datetime.fromtimestamp((top / "nepilo/report.json").stat().st_mtime,
                                            datetime.timezone.utc)
    RUN_NAME = argv[2] if len(argv) > 2 and argv[2] else f"signoff run, {stamp:%Y-%m-%d}"
    head = (f"<!-- generated by docs/datasheet.py from docs/datasheet.in.md and the run below; "
            f"do not edit by hand -->\n")
    text = fill(run, (ROOT / "docs/datasheet.in.md").read_text().replace("{{run}}", RUN_NAME))
    (ROOT / "docs/datasheet.md").write_text(head + text)


if __name__ == "__main__":
    main(sys.argv)
