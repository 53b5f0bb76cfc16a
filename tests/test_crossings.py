"""benches/crossings.py, the structural check that every clock-domain crossing's destination
has two flip-flops in series, on yosys netlists: the design (rtl/, as `make rtl` synthesises
it) passes, with its three synchronised buses seen as Gray, and fails with band_search's Gray
copy replaced by the binary count; a small test netlist (tests/cases/crossing_flag.sv) passes
with two flip-flops and fails with one, for a data flag and for a reset release; the bus rule on
tests/cases/crossing_bus.sv: a Gray count passes, a binary count fails, a toggle handshake
passes, a capture on an unsynchronised flag fails, a gate joining the domains on an output pin
fails; the result does not depend on the netlist's order; a netlist that can't be read, has no
crossing, or holds a cell the bus rule can't simulate, fails."""
import json
import os
import pathlib
import re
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
    # the lock flag's div_clk register (named by the output port locked, which it alone drives), the reset
    # release and the oscillator watch's clear of the flag are among the crossings seen
    assert "locked (div_clk) -> u_lock.lf1 (clk)" in text
    assert "reset crossing u_rst_d.rc_n (clk)" in text
    assert "reset crossing u_lock.osc_ok (clk) -> u_lock.os1 -> u_lock.os2 (div_clk): ok" in text
    # the three buses, each a Gray code (band_search's 13-bit count, the watches' 2-bit counts)
    for bus in ("bus u_bs.gs1 (clk, 13 bits) from u_bs.dcnt_r u_bs.dgray_r (div_clk): Gray",
                "bus u_lock.dg1 (clk, 2 bits) from u_lock.div_g (div_clk): Gray",
                "bus u_lock.rg1 (div_clk, 2 bits) from u_lock.ref_g (clk): Gray"):
        assert bus in text, text


@needs_yosys
def test_the_design_with_a_binary_count_fails(tmp_path):
    """band_search's Gray copy replaced by the plain binary count (in a copy of rtl/): every bit
    still has its two flip-flops, and the bus rule refuses the count."""
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    bs = rtl / "band_search.sv"
    text = bs.read_text()
    assert "dgray_r <= dcnt_next ^ (dcnt_next >> 1);" in text
    bs.write_text(text.replace("dgray_r <= dcnt_next ^ (dcnt_next >> 1);", "dgray_r <= dcnt_next;"))
    net = synth(tmp_path, sorted(rtl.glob("*.sv")), "nepilo_ctrl")
    res = crossings.check(crossings.load(net, "nepilo_ctrl"))
    bad = [t for t, ok in res if not ok]
    assert len(bad) == 1 and bad[0].startswith("bus u_bs.gs1 (clk, 13 bits)") and "not Gray" in bad[0], bad
    assert all(ok for t, ok in res if t.startswith("crossing"))
    assert crossings.main(["crossings", str(net), "nepilo_ctrl"]) == 1


@needs_yosys
@pytest.mark.parametrize("mode, ok, says", [(0, True, "Gray"), (1, False, "not Gray: 2 bits changed at once in cycle 1"),
                                            (2, True, "handshake"), (3, False, "no synchronised flag")])
def test_bus_rule(tmp_path, mode, ok, says):
    net = synth(tmp_path, [ROOT / "tests/cases/crossing_bus.sv"], "crossing_bus", {"MODE": mode})
    res = crossings.check(crossings.load(net, "crossing_bus"))
    buses = [(t, o) for t, o in res if t.startswith("bus ")]
    assert len(buses) == 1 and buses[0][1] == ok and "4 bits" in buses[0][0], res
    assert says in "\n".join(t for t, _ in res)
    assert all(o for _, o in res) == ok, res
    assert crossings.main(["crossings", str(net), "crossing_bus"]) == (0 if ok else 1)


@needs_yosys
def test_output_joining_domains_fails(tmp_path):
    net = synth(tmp_path, [ROOT / "tests/cases/crossing_bus.sv"], "crossing_bus", {"MODE": 0, "JOIN": 1})
    res = crossings.check(crossings.load(net, "crossing_bus"))
    assert [t for t, o in res if not o] == [
        "output j[0] from the domains clk_a, clk_b: VIOLATION: gates join two clock domains on an output pin"]


@needs_yosys
@pytest.mark.parametrize("mode", [0, 1, 2])
def test_either_order(tmp_path, mode):
    """The same lines, whatever the order of the netlist's cells and nets."""
    net = synth(tmp_path, [ROOT / "tests/cases/crossing_bus.sv"], "crossing_bus", {"MODE": mode})
    mod = crossings.load(net, "crossing_bus")
    rev = dict(mod, cells=dict(reversed(list(mod["cells"].items()))),
               netnames=dict(reversed(list(mod["netnames"].items()))))
    assert sorted(crossings.check(mod)) == sorted(crossings.check(rev))


@needs_yosys
def test_a_cell_the_bus_rule_cant_simulate_fails(tmp_path):
    net = synth(tmp_path, [ROOT / "tests/cases/crossing_bus.sv"], "crossing_bus", {"MODE": 0})
    data = json.loads(net.read_text())
    mod = data["modules"]["crossing_bus"]
    gates = [c for c in mod["cells"].values() if not re.match(r"^\$_DFF", c["type"])]
    assert gates
    for c in gates:
        c["type"] = "$_UNKNOWN_"
    bad = tmp_path / "unknown_gate.json"
    bad.write_text(json.dumps(data))
    assert crossings.main(["crossings", str(bad), "crossing_bus"]) == 2
    data = json.loads(net.read_text())
    for c in data["modules"]["crossing_bus"]["cells"].values():
        if c["type"].startswith("$_DFF"):
            c["type"] = c["type"].replace("$_DFF", "$_SDFF", 1)
    bad.write_text(json.dumps(data))
    assert crossings.main(["crossings", str(bad), "crossing_bus"]) == 2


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
