"""Tests of layout/merge_fingers.py: fingers of one device merged with m, their junctions kept
on the right nets, and inputs it can't read refused."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers as mf  # noqa: E402

NET = """* a pair drawn in three fingers, one flipped, and a varactor of two
.subckt osc_core a b vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X3 a h b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X4 v a v vss sg13_lv_nmos ad=0.6p pd=4u as=0 ps=0 w=2u l=0.25u pre_layout=0
X5 v a v vss sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.25u pre_layout=0
X6 a b cap_cmim l=4u w=4u
Cw0 a vss 1e-15
.ends osc_core
"""


def lines(text):
    return {ln.split()[0]: ln for ln in text.splitlines() if ln.startswith("X")}


def param(line, key):
    return float(mf.value(dict(w.split("=") for w in line.split()[6:])[key]))


def test_fingers_merge_with_m_and_junctions_by_net():
    text, fingers, groups = mf.merge(NET)
    assert (fingers, groups) == (6, 3)
    x = lines(text)
    assert set(x) == {"X0", "X3", "X4", "X6"}
    # X0..X2: net a carries 1 + 1 (drains of X0, X2) + 1 (source of X1) = 3 pm2 over 3 units
    assert param(x["X0"], "m") == 3
    assert param(x["X0"], "ad") == pytest.approx(1e-12)
    assert param(x["X0"], "as") == pytest.approx((2 + 3 + 2) / 3 * 1e-12)
    assert param(x["X0"], "pd") == pytest.approx(4e-6)
    assert param(x["X0"], "ps") == pytest.approx((6 + 8 + 6) / 3 * 1e-6)
    assert param(x["X0"], "w") == pytest.approx(2e-6)     # one finger's w, never N w
    assert param(x["X3"], "m") == 1                        # another l: another device


def test_zero_area_finger_is_recomputed_as_the_kit_does():
    x = lines(mf.merge(NET)[0])
    # X4 (as = 0): all four from w, 2u x 0.34u = 0.68 pm2 and 2 (2u + 0.34u) = 4.68 um a side;
    # X5 0.4 + 0.4; drain and source both on v: the sum shared by both over 2 units
    area = (0.68 + 0.68 + 0.4 + 0.4) / 2 / 2
    assert param(x["X4"], "ad") == pytest.approx(area * 1e-12)
    assert param(x["X4"], "as") == pytest.approx(area * 1e-12)
    assert param(x["X4"], "pd") == pytest.approx((4.68 * 2 + 2 + 2) / 2 / 2 * 1e-6)


def test_other_lines_copied():
    text = mf.merge(NET)[0]
    assert "X6 a b cap_cmim l=4u w=4u" in text and "Cw0 a vss 1e-15" in text


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        mf.merge(NET.replace("w=2u l=0.5u", "w=2u l=0.5q"))
    with pytest.raises(ValueError):
        mf.merge(NET.replace("ad=1p pd=4u as=2p ps=6u w=2u l=0.5u", "ad=1p pd=4u as=2p ps=6u w=2u l=0.5u garbage"))
    with pytest.raises(FileNotFoundError):
        mf.main(["merge_fingers.py", "/nonexistent/osc_core.spice", "/tmp/out.spice"])
    with pytest.raises(SystemExit):
        mf.main(["merge_fingers.py"])
