"""The datasheet's generator: fields filled from a run's logs and reports, and refused when
they can't be."""
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))
import datasheet  # noqa: E402

SCHEMATIC = ".subckt osc_core outp outn\nXm1 a b c d sg13_lv_nmos w=1u l=0.13u\n.ends\n"
EXTRACTED = ".subckt osc_core outp outn\nX0 a b c d sg13_lv_nmos w=2u l=0.13u pre_layout=0\n.ends\n"


def make_run(tmp_path, loop_logs, report_figs=None):
    """A run folder: the loop bench's command logs by corner (on the extracted core), and the
    two reports."""
    for cfg in ("nepilo", "osc_core"):
        (tmp_path / cfg / "spec").mkdir(parents=True)
        checks = {"lvs": {"status": "pass", "items": [{"name": "osc_core", "text": "62 devices match"}],
                          "notes": []}} if cfg == "osc_core" else {}
        (tmp_path / cfg / "report.json").write_text(json.dumps(
            {"figures": report_figs or {}, "checks": checks}))
    for c, text in loop_logs.items():
        d = tmp_path / "nepilo/spec/loop" / c
        d.mkdir(parents=True)
        (d / "command.log").write_text(text)
        (d / "cells.spice").write_text(EXTRACTED)
    return datasheet.Run(tmp_path)


def test_a_figure_at_a_corner_with_its_unit_source_and_corner(tmp_path):
    run = make_run(tmp_path, {"tt": "dj_pp_ps = 1.19\nspur_dbc = -50.98\n",
                              "slow": "dj_pp_ps = 2.5\nspur_dbc = -48.1\n"})
    assert datasheet.fill(run, "dj {{loop.dj_pp_ps@slow}}.") == "dj 2.5 ps (extracted, slow)."
    assert datasheet.fill(run, "{{loop.spur_dbc@tt}}") == "-50.98 dBc (extracted, tt)"
    # every corner: the one that did not run says so, the others keep their order
    assert (datasheet.fill(run, "{{loop.dj_pp_ps}}")
            == "1.19 / 2.5 / not run ps (extracted; tt / slow / fast)")


def test_model_figures_are_labelled_model(tmp_path):
    run = make_run(tmp_path, {"tt": "model_settle_ns = 17.8\nsettle_err_pct = 28.7\n"})
    assert datasheet.fill(run, "{{loop.model_settle_ns@tt}}") == "17.8 ns (model, tt)"
    assert (datasheet.fill(run, "{{loop.settle_err_pct@tt}}")
            == "28.7 % (model against extracted, tt)")


def test_a_schematic_netlist_is_labelled_schematic(tmp_path):
    run = make_run(tmp_path, {"tt": "power_mw = 10.2\n"})
    (tmp_path / "nepilo/spec/loop/tt/cells.spice").write_text(SCHEMATIC)
    assert datasheet.fill(run, "{{loop.power_mw@tt}}") == "10.2 mW (schematic, tt)"


def test_units_from_the_names_suffix():
    assert datasheet.unit("kvco_mhz_per_v") == "MHz/V"
    assert datasheet.unit("budget_osc_free_1mhz_dbc") == "dBc/Hz"
    assert datasheet.unit("spur_dbc") == "dBc"
    assert datasheet.unit("fmax_ghz") == "GHz" and datasheet.unit("locked") == ""


def test_report_and_check_fields(tmp_path):
    run = make_run(tmp_path, {}, report_figs={"osc_core.area_um2": 37109.54})
    assert (datasheet.fill(run, "{{report:osc_core.osc_core.area_um2}}")
            == "37110 um2 (signoff's report of osc_core)")
    assert (datasheet.fill(run, "{{check:osc_core.lvs}}")
            == "pass (osc_core: 62 devices match) (signoff's lvs of osc_core)")


@pytest.mark.parametrize("text", ["{{loop.power_mw@tt}}",          # the bench ran, printed no such figure
                                  "{{loop power}}",                  # garbled
                                  "{{loop.dj_pp_ps@typical}}",       # no such corner
                                  "{{table:nothing}}",
                                  "{{report:osc_core.osc_core.width_um}}",
                                  "{{check:osc_core.drc}}"])
def test_a_field_that_cannot_be_filled_fails(tmp_path, text):
    run = make_run(tmp_path, {"tt": "dj_pp_ps = 1.19\n"}, report_figs={"osc_core.area_um2": 1.0})
    with pytest.raises(SystemExit):
        datasheet.fill(run, text)


def test_a_missing_report_fails(tmp_path):
    make_run(tmp_path, {"tt": "dj_pp_ps = 1.19\n"})
    (tmp_path / "osc_core/report.json").unlink()
    with pytest.raises(SystemExit, match="missing"):
        datasheet.Run(tmp_path)


def test_the_vmargin_table_keeps_each_block_and_corner_apart(tmp_path):
    run = make_run(tmp_path, {
        "tt": "worst_vmargin_v = 0.2\nvmargin_osc_core_v = 0.2\nvmargin_cml_buf_v = 0.7\n"
              "vmargin_div_cml2_v = 0.47\nvmargin_inj_pulse_edge_v = 0.33\n",
        "fast": "worst_vmargin_v = 0.1\nvmargin_osc_core_v = 0.3\nvmargin_cml_buf_v = 0.6\n"
                "vmargin_div_cml2_v = 0.45\nvmargin_inj_pulse_edge_v = 0.1\n"})
    rows = {ln.split("|")[1].strip(): [c.strip() for c in ln.split("|")[2:5]]
            for ln in datasheet.t_vmargin(run).splitlines()[2:]}
    assert rows["osc_core"] == ["0.2", "not run", "0.3"]
    assert rows["inj_pulse_edge"] == ["0.33", "not run", "0.1"]
    assert rows["all (row device_voltage)"] == ["0.2", "not run", "0.1"]


def test_the_faults_table_lists_each_fault_and_fails_without_the_check(tmp_path):
    run = make_run(tmp_path, {})
    for cfg in ("nepilo", "osc_core"):
        rep = json.loads((tmp_path / cfg / "report.json").read_text())
        rep["checks"]["faults"] = {"status": "pass", "items": [
            {"name": f"f_{cfg}", "status": "pass", "text": "caught by lvs:osc_core: g2 | g3"}]}
        (tmp_path / cfg / "report.json").write_text(json.dumps(rep))
    rows = datasheet.t_faults(datasheet.Run(tmp_path)).splitlines()[2:]
    assert rows == ["| nepilo | f_nepilo | pass | caught by lvs:osc_core: g2 / g3 |",
                    "| osc_core | f_osc_core | pass | caught by lvs:osc_core: g2 / g3 |"]
    with pytest.raises(SystemExit, match="no faults check"):
        datasheet.t_faults(run)
