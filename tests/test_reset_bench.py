"""The reset bench's reader of tb_reset's output and its list of flip-flops from the netlist."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import reset_bench  # noqa: E402


def test_known_answer():
    text = ("reset point 5 periods: 3 unknown output bits\nreset_points = 13\n"
            "flip_flop_bits = 800\nunknown_bits = 3\n")
    assert reset_bench.parse(text) == (3, 13)
    assert reset_bench.parse("unknown_bits = 0\nreset_points = 2\nflip_flop_bits = 1\n") == (0, 2)


@pytest.mark.parametrize("text", [
    "",                                                  # no output at all
    "reset_points = 13\nflip_flop_bits = 8\n",           # figure missing
    "unknown_bits = 0\nflip_flop_bits = 8\n",            # no point line
    "reset_points = 13\nunknown_bits = 0\n",             # no flip-flop line
    "reset_points = 13\nflip_flop_bits = 8\nunknown_bits = x\n",             # garbled
    "reset_points = 13\nflip_flop_bits = 8\nunknown_bits = -1\n",            # not a count
    "reset_points = 13\nflip_flop_bits = 8\nunknown_bits = 0\nunknown_bits = 4\n",   # two figures
    "reset_points = 0\nflip_flop_bits = 8\nunknown_bits = 0\n",              # nothing checked
    "reset_points = 13\nflip_flop_bits = 0\nunknown_bits = 0\n",             # no flip-flop checked
])
def test_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        reset_bench.parse(text)


def netlist(cells, netnames):
    return {"modules": {"nepilo_ctrl": {"cells": cells, "netnames": netnames}}}


def test_flip_flops_known_answer():
    """Two registers (3 bits and 1 bit, one in a submodule): both listed with their widths; a
    wider alias that also holds a combinational bit is not taken, nor a hidden name."""
    cells = {"$a": {"type": "$aldff", "connections": {"Q": [2, 3, 4]}},
             "$b": {"type": "$dff", "connections": {"Q": [7]}},
             "$c": {"type": "$and", "connections": {"Y": [9]}}}
    names = {"u_seq.steady_r": {"bits": [2, 3, 4]},
             "steady_all": {"bits": [2, 3, 4, 9]},
             "$hidden": {"bits": [7], "hide_name": 1},
             "u_lock.lt3": {"bits": [7]},
             "y": {"bits": [9]}}
    assert reset_bench.flip_flops(netlist(cells, names)) == {"u_seq.steady_r": 3, "u_lock.lt3": 1}
    inc = reset_bench.ff_include({"u_seq.steady_r": 3, "u_lock.lt3": 1})
    assert "task automatic ff_check(" in inc and "task automatic ff_check_c(" in inc
    assert "bits = 8;" in inc and "bits = 4;" in inc          # two instances, then one
    for path in ("u_a.u_seq.steady_r", "u_b.u_lock.lt3", "u_c.u_lock.lt3"):
        assert path in inc


def test_flip_flops_bad_netlist_fails():
    with pytest.raises(ValueError):          # no flip-flop at all
        reset_bench.flip_flops(netlist({"$c": {"type": "$and", "connections": {"Y": [9]}}},
                                       {"y": {"bits": [9]}}))
    with pytest.raises(ValueError):          # a flip-flop driving only a hidden net
        reset_bench.flip_flops(netlist({"$a": {"type": "$adff", "connections": {"Q": [5]}}},
                                       {"$x": {"bits": [5], "hide_name": 1}}))
    with pytest.raises(KeyError):            # not nepilo_ctrl's netlist
        reset_bench.flip_flops({"modules": {}})
