# Loop: the loop deck's operating point fails at fast from the model's code

Symptom: in the clean-clone CI run of 2026-12-19 at commit 1e330a9 (schematic, bench `loop` at
fast: ff, 1.26 V, -40 C) the loop bench stopped in its start run (4 reference edges from the
model's preset, band 20, DAC code 78): "Transient op failed, timestep too small; the operating
point could not be simulated successfully". tt and slow started in the same run; at fast the
earlier runs had started from band 21.

Cause: the operating point of the whole loop deck (bias_beta's start-up loop, cml2cmos's
self-biased stages and the CML divider among about 380 MOSFETs) does not converge from
ngspice's default start at this corner and code; the same failure was met by the sweep over
process, supply and temperature at 1.26 V and -40 C (docs/pvt.md), where benches/pvt.py reran
such starts with .nodeset guesses for those nodes.

Fix: the loop bench runs a deck whose operating point fails once more with those .nodeset
guesses (OP_HINTS in benches/nepilo_bench.py, shared with benches/pvt.py), keeps the first log
as loop_op_failed.log and says so in its output. A .nodeset is a starting guess for the Newton
iteration, not a condition. The failed start deck of that run, rerun by hand with the guesses
(/tmp run folder, same netlist, header and logic image), reached its operating point
("Initial Transient Solution") and ran its 34.3 ns, the tank at 1.01 V differential peak over
the last 2 ns. The whole loop bench at fast from the work tree with the retry (2026-12-19,
build/run/fastcheck, the same codes: band 20, code 78, the trim's zero 78 too): the start run's
operating point failed and passed with the guesses, but the loop run's own operating point (the
same deck, its reference shifted by the start run's -63.8 ps) failed with them as well. Open:
the operating point of the whole loop deck at fast needs another start (for instance a
transient from supplies ramped up, or the start run's end state as its initial conditions).

