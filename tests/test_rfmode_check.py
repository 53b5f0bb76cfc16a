"""benches/rfmode_check.py on small netlists written here (no ngspice run)."""
import hashlib
import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import rfmode_check as rc  # noqa: E402

SCHEMATIC = """* a small core
.subckt osc_core outp outn vtune bias b nb vdd vss
xm1 outp outn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xm2 outn outp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xv1 vtune outp vtune vss sg13_lv_nmos w=2u l=0.25u rfmode=1
xt tail bias vss vss sg13_lv_nmos w=2u l=0.5u m=2
xp1 nb b vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1 nb b vss vss sg13_lv_nmos w=0.5u l=0.13u
xc outp outn cap_cmim w=4u l=4u
xr bias vss vss rhigh w=0.5u l=2u b=0
.ends osc_core
"""

P = "ad=0.38p pd=2.38u as=0.38p ps=2.38u"
EXTRACTED_LINES = [
    f"X0 tail outn outp vss sg13_lv_nmos {P} w=2u l=0.13u pre_layout=0",   # xm1, d/s swapped
    f"X1 outp outn tail vss sg13_lv_nmos {P} w=2u l=0.13u pre_layout=0",   # xm1
    f"X2 outn outp tail vss sg13_lv_nmos {P} w=2u l=0.13u pre_layout=0 rfmode=1",  # xm2, differs
    f"X3 tail outp outn vss sg13_lv_nmos {P} w=2u l=0.13u pre_layout=0",   # xm2, d/s swapped
    f"X4 vtune outp vtune vss sg13_lv_nmos {P} w=2u l=0.25u pre_layout=0 rfmode=1",  # xv1
    f"X5 tail bias vss vss sg13_lv_nmos {P} w=2u l=0.5u pre_layout=0",     # xt
    f"X6 vss bias tail vss sg13_lv_nmos {P} w=2u l=0.5u pre_layout=0",     # xt, d/s swapped
    f"X7 nb b vdd vdd sg13_lv_pmos {P} w=1u l=0.13u pre_layout=0",         # xp1
    f"X8 vss b nb vss sg13_lv_nmos {P} w=0.5u l=0.13u pre_layout=0",       # xn1, d/s swapped
    "X9 outp outn cap_cmim l=4u w=4u",
    "X10 bias vss vss rhigh l=2u w=0.5u b=0",
    "Cw0 outp outn 1.2e-15",
    "Rfloat0 net_n1_2 0 1e15",
]


def extracted(lines=None):
    body = "\n".join(EXTRACTED_LINES if lines is None else lines)
    return f"* osc_core, extracted\n.subckt osc_core outp outn vtune bias b nb vdd vss\n{body}\n.ends osc_core\n"


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


def run_match(tmp_path, sch_text=SCHEMATIC, ext_text=None):
    sch, _ = rc.parse_cell(write(tmp_path, "sch.spice", sch_text))
    ext, _ = rc.parse_cell(write(tmp_path, "ext.spice", ext_text or extracted()))
    return rc.match(sch, ext)


def build_dir(tmp_path, ext_text=None, values=True, sch_hash=None):
    """A folder like signoff's run of signoff/osc_core.toml: netlist, values.csv, report.json."""
    b = tmp_path / "build"
    (b / "netlists").mkdir(parents=True)
    (b / "spec").mkdir()
    (b / "netlists/osc_core.spice").write_text(ext_text or extracted())
    if values:
        (b / "spec/values.csv").write_text(
            "row,where,value,unit,netlist\ncore_fmax,tt,3.1325,GHz,layout\n"
            "core_fmax,slow,3.04992,GHz,layout\ncore_fmax,fast,3.21855,GHz,layout\n")
    inputs = {} if sch_hash is None else {"circuits/osc_core.spice": sch_hash}
    (b / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": inputs}))
    return b


def test_match_with_drain_and_source_swapped(tmp_path):
    pairs, problems = run_match(tmp_path)
    assert problems == []
    got = {t.name: dev.name for t, dev in pairs}
    assert got == {"X0": "xm1", "X1": "xm1", "X2": "xm2", "X3": "xm2", "X4": "xv1",
                   "X5": "xt", "X6": "xt", "X7": "xp1", "X8": "xn1"}


def test_differing_rfmode_listed_and_copy(tmp_path):
    pairs, problems = run_match(tmp_path)
    diffs = rc.differing(pairs)
    assert [(t.name, t.rfmode, dev.name, dev.rfmode) for t, dev in diffs] == [("X2", 1, "xm2", 0)]
    text = extracted()
    copy = rc.with_schematic_rfmode(text, diffs)
    changed = [(a, b) for a, b in zip(text.splitlines(), copy.splitlines()) if a != b]
    assert changed == [(EXTRACTED_LINES[2], EXTRACTED_LINES[2].replace(" rfmode=1", ""))]
    sch, _ = rc.parse_cell(tmp_path / "sch.spice")
    ext, _ = rc.parse_cell(tmp_path / "ext.spice")
    rc.verify_copy(ext, text, diffs, copy, tmp_path / "copy.spice", sch)  # raises if wrong


def test_copy_adds_rfmode_the_schematic_gives(tmp_path):
    lines = list(EXTRACTED_LINES)
    lines[4] = lines[4].replace(" rfmode=1", "")          # xv1's finger without its card
    pairs, _ = run_match(tmp_path, ext_text=extracted(lines))
    diffs = rc.differing(pairs)
    assert [(t.name, t.rfmode, dev.rfmode) for t, dev in diffs] == [("X2", 1, 0), ("X4", 0, 1)]
    copy = rc.with_schematic_rfmode(extracted(lines), diffs)
    assert lines[4] + " rfmode=1" in copy.splitlines()


@pytest.mark.parametrize("line", [
    f"X11 outp tail outn vss sg13_lv_nmos {P} w=2u l=0.13u",   # xm1 with gate and source swapped
    f"X11 tail bias vss vdd sg13_lv_nmos {P} w=2u l=0.5u",     # xt with another bulk
    f"X11 bias tail vss vss sg13_lv_nmos {P} w=2u l=0.5u",     # xt with gate and drain swapped
    f"X11 nb b vdd vdd sg13_lv_nmos {P} w=1u l=0.13u",         # xp1 as nmos
    f"X11 nb b vdd vdd sg13_hv_pmos {P} w=1u l=0.13u",         # xp1 as hv
    f"X11 tail outn net_n7 vss sg13_lv_nmos {P} w=2u l=0.13u",  # an unlabelled net's name
])
def test_extracted_transistor_without_schematic_device_fails(tmp_path, line):
    ext_text = extracted(EXTRACTED_LINES + [line])
    pairs, problems = run_match(tmp_path, ext_text=ext_text)
    assert len(problems) == 1 and "extracted X11" in problems[0]
    assert "X11" not in {t.name for t, _ in pairs}
    b = build_dir(tmp_path, ext_text)
    assert rc.main([str(b), "--schematic", str(tmp_path / "sch.spice"),
                    "--run-dir", str(tmp_path / "run")]) == 1


def test_schematic_device_without_transistor_fails(tmp_path):
    lines = [ln for ln in EXTRACTED_LINES if not ln.startswith("X7 ")]   # xp1's finger gone
    pairs, problems = run_match(tmp_path, ext_text=extracted(lines))
    assert problems == ["schematic xp1 (sg13_lv_pmos d=nb g=b s=vdd b=vdd) has no extracted transistor"]
    b = build_dir(tmp_path, extracted(lines))
    assert rc.main([str(b), "--schematic", str(tmp_path / "sch.spice"),
                    "--run-dir", str(tmp_path / "run")]) == 1


PARALLEL = SCHEMATIC.replace("xc outp", "xq1 n1 g n2 vss sg13_lv_nmos w=1u l=0.13u\n"
                             "xq2 n2 g n1 vss sg13_lv_nmos w=1u l=0.13u{rf}\nxc outp")


def test_parallel_devices_same_rfmode_ok(tmp_path):
    ext = extracted(EXTRACTED_LINES + [f"X12 n1 g n2 vss sg13_lv_nmos {P} w=1u l=0.13u"])
    pairs, problems = run_match(tmp_path, PARALLEL.format(rf=""), ext)
    assert problems == []
    assert [dev.name for t, dev in pairs if t.name == "X12"] in (["xq1"], ["xq2"])


def test_parallel_devices_different_rfmode_fail(tmp_path):
    ext = extracted(EXTRACTED_LINES + [f"X12 n1 g n2 vss sg13_lv_nmos {P} w=1u l=0.13u"])
    pairs, problems = run_match(tmp_path, PARALLEL.format(rf=" rfmode=1"), ext)
    assert len(problems) == 1 and problems[0].startswith("ambiguous") and "X12" in problems[0]
    b = build_dir(tmp_path, ext)
    assert rc.main([str(b), "--schematic", str(tmp_path / "sch.spice"),
                    "--run-dir", str(tmp_path / "run")]) == 1


@pytest.mark.parametrize("bad", [
    f"X13 tail outp vss sg13_lv_nmos {P} w=2u",            # a node missing
    "X13 tail outn outp vss sg13_lv_nmos w=2u l=",         # a parameter without its value
    "X13 tail outn w=2u outp vss sg13_lv_nmos",            # a parameter among the nodes
    "X13 tail outn outp vss sg13_lv_nmso w=2u",            # no such device
    "X13 tail outn outp vss sg13_lv_nmos rfmode=2",        # no such card
    "X13 tail outn outp vss sg13_lv_nmos rfmode=0 rfmode=1",  # a parameter given twice
    "Cw9 outp outn",                                       # a capacitor without a value
    "garbled text here",
    ".include other.spice",
])
def test_garbled_line_fails(tmp_path, bad):
    with pytest.raises(rc.CheckError):
        run_match(tmp_path, ext_text=extracted(EXTRACTED_LINES + [bad]))
    b = build_dir(tmp_path, extracted(EXTRACTED_LINES + [bad]))
    write(tmp_path, "sch.spice", SCHEMATIC)
    assert rc.main([str(b), "--schematic", str(tmp_path / "sch.spice"),
                    "--run-dir", str(tmp_path / "run")]) == 1


def test_no_cell_or_no_ends_fails(tmp_path):
    with pytest.raises(rc.CheckError, match="no .subckt osc_core"):
        rc.parse_cell(write(tmp_path, "a.spice", SCHEMATIC.replace("osc_core", "other")))
    with pytest.raises(rc.CheckError, match="no .ends"):
        rc.parse_cell(write(tmp_path, "b.spice", SCHEMATIC.replace(".ends osc_core\n", "")))


def test_missing_files_fail(tmp_path, capsys):
    sch = write(tmp_path, "sch.spice", SCHEMATIC)
    b = build_dir(tmp_path)
    (b / "netlists/osc_core.spice").unlink()
    assert rc.main([str(b), "--schematic", str(sch), "--run-dir", str(tmp_path / "run")]) == 1
    assert "missing file" in capsys.readouterr().out
    assert rc.main([str(b), "--schematic", str(tmp_path / "none.spice")]) == 1
    assert rc.main([str(tmp_path / "nowhere"), "--schematic", str(sch)]) == 1


def test_none_differs_prints_signoffs_figure(tmp_path, capsys):
    lines = [ln.replace(" rfmode=1", "") if ln.startswith("X2 ") else ln for ln in EXTRACTED_LINES]
    sch = write(tmp_path, "sch.spice", SCHEMATIC)
    b = build_dir(tmp_path, extracted(lines), sch_hash=hashlib.sha256(sch.read_bytes()).hexdigest())
    assert rc.main([str(b), "--schematic", str(sch), "--run-dir", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    assert "9 matched, 0 differ" in out
    assert "tt 3.1325, slow 3.04992, fast 3.21855 GHz (worst 3.04992 at slow)" in out
    assert not (tmp_path / "run").exists()


def test_missing_figure_fails(tmp_path):
    lines = [ln.replace(" rfmode=1", "") if ln.startswith("X2 ") else ln for ln in EXTRACTED_LINES]
    sch = write(tmp_path, "sch.spice", SCHEMATIC)
    b = build_dir(tmp_path, extracted(lines), values=False)
    assert rc.main([str(b), "--schematic", str(sch)]) == 1
    (b / "spec/values.csv").write_text("row,where,value,unit,netlist\nother,tt,1,GHz,layout\n")
    assert rc.main([str(b), "--schematic", str(sch)]) == 1


def test_changed_schematic_fails(tmp_path, capsys):
    sch = write(tmp_path, "sch.spice", SCHEMATIC)
    b = build_dir(tmp_path, sch_hash="0" * 64)
    assert rc.main([str(b), "--schematic", str(sch)]) == 1
    assert "changed since" in capsys.readouterr().out
