"""ngrun's shared runs: the key of a run, the store of one signoff run, and a run made once for
two benches (benches/ngrun.py, run(share=True))."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import ngrun  # noqa: E402

DECK = """share test: an RC step
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 3n
meas tran vb find v(b) at=2n
echo "share_vb = $&vb"
.endc
.end
"""


def key(deck=DECK, header="* h\n.temp 27\n", cells="* The cells of bench blocks\n.subckt x a\n.ends\n"):
    return ngrun.run_key(deck, header, cells, "set num_threads=1\n", "t")


def test_key_ignores_the_cells_title_only():
    assert key() == key(cells="* The cells of bench loop\n.subckt x a\n.ends\n")
    assert key() != key(cells="* The cells of bench loop\n.subckt y a\n.ends\n")
    assert key() != key(deck=DECK.replace("1k", "2k"))
    assert key() != key(header="* h\n.temp 28\n")


def test_key_follows_an_included_files_text(tmp_path, monkeypatch):
    monkeypatch.setattr(ngrun, "ROOT", tmp_path)
    inc = tmp_path / "top.spice"
    inc.write_text(".subckt top a\n.ends\n")
    deck = f"title\n.include {inc}\n.end\n"
    k1 = key(deck=deck)
    inc.write_text(".subckt top a b\n.ends\n")
    assert key(deck=deck) != k1


def test_store_only_under_signoffs_layout(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ngrun.signoff_store() is None
    run = tmp_path / "build/signoff/nepilo/spec/loop/tt"
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert ngrun.signoff_store() == (tmp_path / "build/signoff/nepilo/shared_runs").resolve()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere/spec/loop/tt"))
    assert ngrun.signoff_store() is None


def figure(log):
    return float(next(ln.split("=")[1] for ln in log.splitlines() if ln.startswith("share_vb")))


def test_a_run_is_made_once_for_two_benches(tmp_path, monkeypatch):
    top = tmp_path / "build/signoff/nepilo/spec"
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(top / "blocks/tt"))
    first = ngrun.run(DECK, top / "blocks/tt/r", "tt", "t", share=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(top / "loop/tt"))
    second = ngrun.run(DECK, top / "loop/tt/r", "tt", "t", share=True)
    # a 1 V/ns ramp into 1 ns of RC reaches 1/e at 1 ns; then 1 - (1 - 1/e)/e at 2 ns: 0.7675
    e = 2.718281828
    assert figure(first) == pytest.approx(1 - (1 - 1 / e) / e, abs=0.01)
    assert figure(second) == figure(first)
    assert "nepilo ngrun: this run's input is that of" in second
    assert str(top / "blocks/tt/r") in second
    assert "nepilo ngrun" not in first
    # a run not shared simulates again
    third = ngrun.run(DECK, top / "loop/tt/r2", "tt", "t")
    assert "nepilo ngrun" not in third and figure(third) == figure(first)


def test_a_failed_run_leaves_nothing_to_share(tmp_path, monkeypatch):
    top = tmp_path / "build/signoff/nepilo/spec"
    bad = DECK.replace("r1 a b 1k", "r1 a b nosuchmodel 1k")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    for bench in ("blocks", "loop"):
        monkeypatch.setenv("SIGNOFF_DIR", str(top / bench / "tt"))
        with pytest.raises(RuntimeError):
            ngrun.run(bad, top / bench / "tt/r", "tt", "t", share=True)
    store = tmp_path / "build/signoff/nepilo/shared_runs"
    assert not [p for p in store.iterdir() if p.is_dir()]
