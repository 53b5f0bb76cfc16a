"""The README table's generator: figures that a bench printed, read back from its log."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "docs"))
import results  # noqa: E402


def _log(tmp_path, corner, text):
    d = tmp_path / "loop" / corner
    d.mkdir(parents=True)
    (d / "command.log").write_text(text)


def test_logged_value_per_corner(tmp_path):
    _log(tmp_path, "tt", "trim_dac = 156\nspur_dbc = -47.24\n")
    _log(tmp_path, "fast", "spur_dbc = -50.8\n")
    assert results.logged(tmp_path, "loop.spur_dbc", "tt") == -47.24
    assert results.logged(tmp_path, "loop.spur_dbc", "fast") == -50.8


def test_logged_missing_or_garbled_is_none(tmp_path):
    _log(tmp_path, "slow", "locked = 0\nspur_dbc = n/a\nspur_dbc_x = 3\n")
    assert results.logged(tmp_path, "loop.spur_dbc", "slow") is None      # garbled: no figure
    assert results.logged(tmp_path, "loop.spur_dbc", "tt") is None        # no log at all
    assert results.logged(tmp_path, "loop.power_mw", "slow") is None
