"""The README table's generator: figures that a bench printed, read back from its log."""
import pathlib
import sys
import pytest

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


def test_bench_view_reads_the_netlist_the_bench_ran(tmp_path):
    import pytest
    root = pathlib.Path(__file__).resolve().parents[1]
    _log(tmp_path, "tt", "spur_dbc = -47.24\n")
    _log(tmp_path, "slow", "spur_dbc = -50.1\n")
    (tmp_path / "loop/tt/cells.spice").write_text((root / "circuits/osc_core.spice").read_text())
    (tmp_path / "loop/slow/cells.spice").write_text(
        ".subckt osc_core outp outn vtune inj b0 b1 b2 b3 b4 ibias vdd vss\n"
        "X0 tail outn outp vss sg13_lv_nmos w=2u l=0.13u pre_layout=0\n.ends\n")
    assert results.bench_view(tmp_path, "loop", "tt") == "schematic"
    assert results.bench_view(tmp_path, "loop", "slow") == "extracted"
    with pytest.raises(SystemExit, match="missing"):
        results.bench_view(tmp_path, "loop", "fast")
    (tmp_path / "loop/tt/cells.spice").write_text("* no cells\n")
    with pytest.raises(SystemExit, match="no .subckt osc_core"):
        results.bench_view(tmp_path, "loop", "tt")


def test_bench_view_without_the_core_and_with_samples(tmp_path):
    import pytest
    d = tmp_path / "detector" / "tt_sample_1"
    d.mkdir(parents=True)
    (d / "cells.spice").write_text(".subckt div_cml2 inp inn outp outn ibias vdd vss\n.ends\n")
    assert results.bench_view(tmp_path, "detector", "tt", core_needed=False) == "schematic"
    with pytest.raises(SystemExit, match="no .subckt osc_core"):
        results.bench_view(tmp_path, "detector", "tt")
    (d / "cells.spice").write_text("* garbled, no subcircuit\n")
    with pytest.raises(SystemExit, match="no subcircuit"):
        results.bench_view(tmp_path, "detector", "tt", core_needed=False)


def test_config_rows_hold_the_limits_and_the_configurations_own_rows():
    rows = results.config_rows("nepilo")
    names = [r["name"] for r in rows]
    import tomllib
    locked = [r["name"] for r in tomllib.loads((results.ROOT / "signoff/nepilo.limits.toml").read_text())["spec"]]
    own = [r["name"] for r in tomllib.loads((results.ROOT / "signoff/nepilo.toml").read_text()).get("spec", [])]
    assert own and names == locked + own          # the locked rows first, in order, then the own
    assert len(set(names)) == len(names)


def test_limit_text_of_one_or_both_bounds():
    assert results.limit_text({"name": "a", "max": 6}) == "<= 6"
    assert results.limit_text({"name": "a", "min": 4}) == ">= 4"
    assert results.limit_text({"name": "a", "min": 4, "max": 6}) == "4 to 6"
    with pytest.raises(SystemExit):
        results.limit_text({"name": "a"})
