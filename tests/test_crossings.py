"""benches/crossings.py, the structural check that every clock-domain crossing's destination
has two flip-flops in series, on yosys netlists: the design (rtl/, as `make rtl` synthesises
it) passes; a small test netlist (tests/cases/crossing_flag.sv) passes with two flip-flops and
fails with one, for a data flag and for a reset release; a netlist that can't be read, or has
no crossing, fails."""
import json
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402

needs_yosys = pytest.mark.skipif(shutil.which("yosys") is None, reason="no yosys")


def synth(tmp_path, sources, top, params=None):
    """yosys's flattened synthesis of sources (read_slang, parameters with -G) as JSON."""
    params = params or {}
    out = tmp_path / (top + "".join(f"_{k}{v}" for k, v in params.items()) + ".json")
    script = (f"read_slang {' '.join(str(s) for s in sources)} --top {top} "
              + " ".join(f"-G {k}={v}" for k, v in params.items())
              + f"; synth -flatten -top {top}; write_json {out}")
    proc = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                          env=dict(os.environ, TMPDIR="/tmp"))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return out


@needs_yosys
def test_the_design_passes(tmp_path):
    net = synth(tmp_path, sorted((ROOT / "rtl").glob("*.sv")), "nepilo_ctrl")
    res = crossings.check(crossings.load(net, "nepilo_ctrl"))
    assert res and all(ok for _, ok in res), [t for t, ok in res if not ok]
    text = "\n".join(t for t, _ in res)
    # the lock flag's div_clk register (named by the output port it drives alone), the reset
    # release and the oscillator watch's clear of the flag are among the crossings seen
    assert "locked (div_clk) -> u_lock.lf1 (clk)" in text
    assert "reset crossing u_rst_d.rc_n (clk)" in text
    assert "reset crossing u_lock.osc_ok (clk) -> u_lock.os1 -> u_lock.os2 (div_clk): ok" in text


@needs_yosys
@pytest.mark.parametrize("one, rst_one, ok", [(0, 0, True), (1, 0, False), (0, 1, False)])
def test_one_flip_flop_fails(tmp_path, one, rst_one, ok):
    net = synth(tmp_path, [ROOT / "tests/cases/crossing_flag.sv"], "crossing_flag",
                {"ONE_FLOP": one, "RST_ONE": rst_one})
    res = crossings.check(crossings.load(net, "crossing_flag"))
    assert any("flag_a (clk_a) -> s1 (clk_b)" in t for t, _ in res)
    assert all(o for _, o in res) == ok, [t for t, _ in res]
    assert crossings.main(["crossings", str(net), "crossing_flag"]) == (0 if ok else 1)


def test_missing_or_garbled_netlist_fails(tmp_path):
    assert crossings.main(["crossings", str(tmp_path / "none.json")]) == 2
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    assert crossings.main(["crossings", str(bad)]) == 2
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps({"modules": {"m": {"attributes": {"top": "1"}, "ports": {}, "cells": {},
                                                   "netnames": {}}}}))
    assert crossings.main(["crossings", str(empty)]) == 1      # no crossing at all
