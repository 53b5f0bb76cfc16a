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

Fix: the loop bench runs a deck whose operating point fails once more with .nodeset guesses
and says so in its output, keeping the first log as loop_op_failed.log. A .nodeset is a
starting guess for the Newton iteration, not a condition: where the operating point converges,
it is the circuit's own.
- The start run (no run before it) takes the guesses OP_HINTS (benches/nepilo_bench.py, shared
  with benches/pvt.py) for bias_beta's core and the divider's CML stages. The failed start deck
  of that CI run, rerun by hand with them, reached its operating point ("Initial Transient
  Solution") and ran its 34.3 ns, the tank at 1.01 V differential peak over the last 2 ns.
- The loop run takes every node of the IP from the start run's initial solution, which ngspice
  prints in the log (branch currents and the compiled resistors' internal thermal nodes left
  out), and runs that retry with Sparse 1.3 instead of KLU: KLU refused a .nodeset on
  osc_core's vbi (between two of the kit's compiled resistors: "The needed element doesn't
  exist in the matrix, but KLU mode cannot create a new element"), found by bisecting the 329
  lines (2026-12-19, work tree, fast, band 20, code 78). Sparse gives the loop's waveform as KLU
  does (loop-runtime.md, try 4). The loop deck with these guesses, its reference shifted by
  the start run's -63.75 ps and inj_pulse's RC node at 0.327 V, reached its operating point.
  Earlier, with OP_HINTS alone, the loop run of a work-tree run (build/run/fastcheck) had
  failed there.

What the fast corner then did (schematic, work tree, 2026-12-19; run folder
build/exp/fast/full_plain: the whole loop deck at fast from the model's code of that CI run,
band 20, code 78): this time the loop run's operating point converged without a retry (the
start run's needed OP_HINTS), so the retry with the start run's solution was exercised only by
its operating point (above), not by a whole run. The loop locked: 32 cycles in every period,
2.79 ps peak to peak at the reference edges over the last 20 periods (mostly the slow tail
after the step, 161.5 to 164.3 ps; loop-slow-drift.md), the detector's own P - F -0.34 ps over
the last 10 pairs at a mean code of 78.1. In the earlier work-tree run (build/run/fastcheck) the
loop run's operating point had failed from the same codes; why it converged here and not there
was not found, so the retry stays.

In the clean-clone CI run at commit 39e7ad9 (2026-12-20; the loop deck's reference as one PWL
source, the tuning sweep on bias_beta) the fast corner's start and loop runs passed without a
retry and the loop locked: 3.06 ps peak to peak at the reference edges, from band 21, code
150.1 (the detector's zero 150.9), dj 0.97 ps, spur -48.3 dBc.
