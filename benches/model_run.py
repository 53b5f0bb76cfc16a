"""Build and run Nepilo's real-number model (model/, around the logic in rtl/) from Python.

    binary = build(folder)                       Verilator, once in that folder
    figs = run(binary, params, case, run_dir, **plusargs)

params is a dict of the model's parameters (keys and units: model/model_params.sv); run writes
them as the model's "key = value" file in run_dir, runs the case there with each plusarg as
+name=value, keeps the output in run_dir/model.log and returns the printed "name = number"
figures as a dict of floats. A build or run that fails, exits non-zero (a failed assertion,
a parameter file the model refuses, a case that could not reach its state) or prints no value
for a figure its case always prints raises ModelError: a figure that was not made is never
given a value.
"""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL_SOURCES = ["model/model_params.sv", "model/nepilo_model.sv", "model/nepilo_checks.sv",
                 "model/model_top.sv"]
BINARY = "nepilo_model"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*$")

# figures each case prints whenever it runs to its end (model/model_top.sv, header)
ALWAYS = ["inj_outside_p", "windows_skipped", "injections", "windows", "model_t_us"]
CASE_FIGURES = {
    "coldstart": ["coldstart_us", "model_band", "model_dac", "model_dac_frac", "model_acc",
                  "lock_point_ps", "lock_half", "search_steps", "searched_band", "band_steps",
                  "rail_searches",
                  "search_cnt", "frame_fp", "frame_ff", "frame_fail", "frame_map", "model_frame_fp",
                  "model_frame_map", "lock_state", "frame_open_ps", "frame_close_ps", "frame_in_dac",
                  "frame_in_band"],
    "lockloss": ["coldstart_first_us", "lockloss_cycles", "frame_fp", "lock_state"],
    "step": ["model_settled", "lock_half"],
    "slip": ["locked_seen", "lock_rises", "slip_periods", "slip_seen_periods", "final_mode", "final_dac"],
    "relock": ["lock_fell", "tune_seen"],
    "oscstop": ["coldstart_first_us", "osc_stop_fell", "osc_stop_rises", "osc_stop_mode"],
    "regs": ["reg_checks", "reg_errors"],
    "calfail": ["cal_fail", "cal_fast", "tune_seen", "locked_seen", "inj_seen", "final_band", "final_mode",
                "frame_seen", "frame_fail", "inj_end", "frame_map", "frame_in_dac", "frame_in_band"],
    "measure": ["meas_settled"],
}
NO_MODEL = ("measure",)   # cases that run no model time, so print none of ALWAYS


class ModelError(RuntimeError):
    """The model could not be built or run, or did not print what its case prints."""


def sources(rtl=None):
    rtl = sorted((ROOT / "rtl").glob("*.sv")) if rtl is None else [pathlib.Path(p).resolve() for p in rtl]
    if not rtl:
        raise ModelError("no logic sources (rtl/*.sv)")
    return [ROOT / s for s in MODEL_SOURCES] + list(rtl)


def build(folder=ROOT / "build/model", rtl=None):
    """Build the model with Verilator in folder (once: an existing binary newer than every
    source is reused) and return the binary's path. rtl: the logic's sources (default rtl/*.sv)."""
    folder = pathlib.Path(folder).resolve()
    binary = folder / BINARY
    srcs = sources(rtl)
    for s in srcs:
        if not s.is_file():
            raise ModelError(f"missing source {s}")
    if binary.is_file() and binary.stat().st_mtime > max(s.stat().st_mtime for s in srcs):
        return binary
    folder.mkdir(parents=True, exist_ok=True)
    # -fno-reloop: Verilator 5.046 stops with an internal error in its reloop pass on
    # model_top.sv; -j 1: one core
    cmd = ["verilator", "--binary", "--timing", "-j", "1", "-fno-reloop", "-Wno-fatal", "--x-initial-edge",
           "--top-module", "model_top", "-o", BINARY, "--Mdir", str(folder)] + [str(s) for s in srcs]
    env = dict(os.environ, MAKEFLAGS="-j1")
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, cwd=folder, env=env)
    except OSError as e:
        raise ModelError(f"can't run verilator: {e}") from None
    (folder / "build.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not binary.is_file():
        raise ModelError("the model's build failed:\n" + (proc.stdout + proc.stderr)[-3000:])
    return binary


def format_params(params):
    """The model's parameter file for a dict {key: number}."""
    lines = []
    for key in sorted(params):
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"parameter {key!r} is not a number: {value!r}")
        lines.append(f"{key} = {float(value)!r}")
    return "\n".join(lines) + "\n"


def read_params(path):
    """A parameter file as a dict (the model itself checks keys and values when it reads it)."""
    out = {}
    for n, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, sep, value = (s.strip() for s in line.partition("="))
        if not sep or not key:
            raise ModelError(f"{path} line {n}: not 'key = value'")
        if key in out:
            raise ModelError(f"{path} line {n}: key {key!r} given twice")
        try:
            out[key] = float(value)
        except ValueError:
            raise ModelError(f"{path} line {n}: the value of {key!r} is not a number") from None
    return out


def figures(text):
    """The 'name = number' lines of the model's output."""
    out = {}
    for line in text.splitlines():
        mt = FIGURE.match(line)
        if mt:
            out[mt.group(1)] = float(mt.group(2))
    return out


def run(binary, params, case, run_dir, **plusargs):
    """Run one case of the model in run_dir with params (a dict) and plusargs; its figures."""
    run_dir = pathlib.Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    pfile = run_dir / "model.params"
    pfile.write_text(format_params(params))
    cmd = [str(binary), f"+params={pfile}", f"+case={case}"]
    for name, value in plusargs.items():
        if name == "trace":
            value = pathlib.Path(value).resolve()
        cmd.append(f"+{name}={value}")
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    except OSError as e:
        raise ModelError(f"can't run the model {binary}: {e}") from None
    log = proc.stdout + proc.stderr
    (run_dir / "model.log").write_text(log)
    if proc.returncode != 0:
        why = [ln for ln in log.splitlines()
               if ln.startswith("nepilo_model:") or "%Error" in ln or "%Fatal" in ln]
        raise ModelError(f"the model's case {case} exited with {proc.returncode}: "
                         + "; ".join(why[-4:] or log.splitlines()[-4:]))
    figs = figures(proc.stdout)
    expected = CASE_FIGURES.get(case, []) + ([] if case in NO_MODEL else ALWAYS)
    missing = [f for f in expected if f not in figs]
    if missing:
        raise ModelError(f"the model's case {case} printed no {', '.join(missing)}")
    return figs
