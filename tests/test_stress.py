"""Tests of benches/stress.py: the device list that the device-voltage figure is taken over."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ngrun  # noqa: E402
import stress  # noqa: E402

CELLS = """
.subckt core a b ctl vdd vss
xm1 a b t vss sg13_lv_nmos w=1u l=0.13u
xm2 b a t
+ vss sg13_lv_nmos w=1u l=0.13u
xr1 t vss vss rhigh w=0.5u l=1u
.ends core
.subckt outer a b vdd vss
xc a b mid vdd vss core
.subckt inner q vdd vss
xn q vdd vss vss sg13_lv_pmos w=1u l=0.13u
.ends inner
xi mid vdd vss inner
.ends outer
.subckt logic a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends logic
"""
DECK = """title
xtop n1 n2 vdd 0 outer
xlog n1 y vdd 0 logic
"""


def test_devices_flattens_ports_ground_and_nested_subcircuits():
    devs = stress.devices(stress.cards(DECK), stress.subckts(CELLS), blocks=("core",))
    assert devs == [("xtop.xc.xm1", "n1", "n2", "xtop.xc.t"), ("xtop.xc.xm2", "n2", "n1", "xtop.xc.t")]
    # the nested subcircuit's device, with a block around it that holds it
    devs = stress.devices(stress.cards(DECK), stress.subckts(CELLS), blocks=("outer",))
    assert ("xtop.xi.xn", "xtop.mid", "vdd", "0") in devs and len(devs) == 3
    assert stress.nodes(devs) == ["n1", "n2", "xtop.xc.t", "xtop.mid", "vdd"]
    # each device's block: the outermost instance of the blocks asked for
    owners = {}
    stress.devices(stress.cards(DECK), stress.subckts(CELLS), blocks=("outer", "core"), owners=owners)
    assert owners == {"xtop.xc.xm1": "outer", "xtop.xc.xm2": "outer", "xtop.xi.xn": "outer"}
    owners = {}
    stress.devices(stress.cards(DECK), stress.subckts(CELLS), blocks=("core", "logic"), owners=owners)
    assert owners == {"xtop.xc.xm1": "core", "xtop.xc.xm2": "core", "xlog.xp": "logic"}


def test_devices_refuses_a_missing_block_or_one_without_mosfets():
    subs = stress.subckts(CELLS)
    with pytest.raises(stress.StressError):
        stress.devices(stress.cards(DECK), subs, blocks=("core", "nowhere"))
    subs["core"] = (subs["core"][0], [c for c in subs["core"][1] if "nmos" not in c])
    with pytest.raises(stress.StressError):
        stress.devices(stress.cards(DECK), subs, blocks=("core",))


@pytest.mark.parametrize("text", [".subckt a x\nxm x x x x sg13_lv_nmos\n",      # no .ends
                                  ".ends a\n", "+ x\n"])
def test_subckts_refuses_garbled_netlists(text):
    with pytest.raises(stress.StressError):
        stress.subckts(text)


def test_a_port_count_mismatch_fails():
    deck = "title\nxtop n1 vdd 0 outer\n"
    with pytest.raises(stress.StressError):
        stress.devices(stress.cards(deck), stress.subckts(CELLS), blocks=("core",))


def test_the_loop_decks_blocks_are_the_generators_for_the_schematic():
    # the committed deck's generated lines are what benches/stress.py writes for the
    # schematic cells, and the bench writes them anew for each run's netlist
    deck = (ROOT / "benches/loop.sp").read_text()
    new, devs = stress.with_stress(deck, ngrun.schematic_cells())
    assert new == deck
    names = [d[0] for d in devs]
    for must in ("xnep.xosc.xm1", "xnep.xosc.xv1", "xnep.xosc.xs4", "xnep.xosc.xmi",
                 "xnep.xbuf.xm1", "xnep.xdc.xdiv.xmc1", "xnep.xinj.xpo2"):
        assert must in names
    assert ("xnep.xosc.xv1", "xnep.vtune", "xnep.outp", "xnep.vtune") in devs
    owners = {}
    stress.loop_devices(deck, ngrun.schematic_cells(), owners=owners)
    assert set(owners) == set(names) and set(owners.values()) == set(stress.STRESS_BLOCKS)
    assert owners["xnep.xosc.xm1"] == "osc_core" and owners["xnep.xbuf.xm1"] == "cml_buf"
    assert owners["xnep.xdc.xdiv.xmc1"] == "div_cml2" and owners["xnep.xinj.xpo2"] == "inj_pulse_edge"


def test_with_stress_refuses_a_deck_without_its_blocks():
    deck = (ROOT / "benches/loop.sp").read_text()
    cut = deck.replace(stress.WRITE[0], "* gone")
    with pytest.raises(stress.StressError):
        stress.with_stress(cut, ngrun.schematic_cells())


def test_current_vectors_find_the_bias_outputs_and_the_tail_by_their_nodes():
    deck = (ROOT / "benches/loop.sp").read_text()
    got = dict(stress.current_vectors(deck, ngrun.schematic_cells()))
    assert got == {"ib_osc": "@n.xnep.xbias.xmo1.nsg13_lv_pmos[ids]",
                   "ib_div": "@n.xnep.xbias.xmo2.nsg13_lv_pmos[ids]",
                   "ib_buf": "@n.xnep.xbias.xmo3.nsg13_lv_pmos[ids]",
                   "osc_tail": "@n.xnep.xosc.xmt.nsg13_lv_nmos[ids]"}
    # an extraction names its devices otherwise: the tail is found by its drain and gate
    cells = ngrun.schematic_cells().replace("xmt tail tg vss vss", "X7 tail tg vss vss")
    assert dict(stress.current_vectors(deck, cells))["osc_tail"] == "@n.xnep.xosc.x7.nsg13_lv_nmos[ids]"


def test_current_vectors_refuse_a_missing_or_doubled_device():
    deck = (ROOT / "benches/loop.sp").read_text()
    cells = ngrun.schematic_cells()
    with pytest.raises(stress.StressError):
        stress.current_vectors(deck, cells.replace("xmt tail tg vss vss", "xmt tail ibias vss vss"))
    doubled = cells.replace("xmo1 ib_osc pc vdd vdd", "xmo0 ib_osc pc vdd vdd sg13_lv_pmos w=1u l=1u\nxmo1 ib_osc pc vdd vdd")
    with pytest.raises(stress.StressError):
        stress.current_vectors(deck, doubled)
