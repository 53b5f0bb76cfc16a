# osc_core deck: the tuning sweep's deck and the correction's deck no longer the same text

Cause: the oscillator deck's injection moved from an ideal pulse at `tinj` to the real
inj_pulse_edge driven from one reference edge at `tref`. The correction rule's runs
(benches/model_params.py, `_freq` with kind "sweep") set the pulse's position as the deck's old
default (`tinj="4.0n"`, renamed `tref="4.0n"`), while the bench's tuning sweep
(benches/nepilo_bench.py, `sweep_deck`) leaves it at the deck's default; with the new default
`tref=3.825n` (the reference edge, the pulse about 0.175 ns after it) the two decks differed by
that one line, and the correction would have taken the sweep's frequencies from a deck that is
not the sweep's.

Seen: `python -m pytest -q tests` in the work tree: test_the_correction_takes_the_tuning_sweeps_own_deck
failed (sweep_deck_same false at bands 0, 8 and 31). No figure was made with the two decks apart.

Fix: with inj = 0 the deck holds ref and en low (no pulse at all), so the sweep kinds set no
pulse position: `_freq` "sweep" and `sweep_deck_same` pass none, as `sweep_deck` does. The test
passes (295 tests pass).
