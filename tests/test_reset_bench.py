"""The reset bench's reader of tb_reset's output."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import reset_bench  # noqa: E402


def test_known_answer():
    text = "reset point 5 periods: 3 unknown output bits\nreset_points = 13\nunknown_bits = 3\n"
    assert reset_bench.parse(text) == (3, 13)
    assert reset_bench.parse("unknown_bits = 0\nreset_points = 2\n") == (0, 2)


@pytest.mark.parametrize("text", [
    "",                                                  # no output at all
    "reset_points = 13\n",                               # figure missing
    "unknown_bits = 0\n",                                # no point line
    "reset_points = 13\nunknown_bits = x\n",             # garbled
    "reset_points = 13\nunknown_bits = -1\n",            # not a count
    "reset_points = 13\nunknown_bits = 0\nunknown_bits = 4\n",   # two figures
    "reset_points = 0\nunknown_bits = 0\n",              # nothing checked
])
def test_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        reset_bench.parse(text)
