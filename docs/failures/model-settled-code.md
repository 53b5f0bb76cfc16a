# Model: the settled DAC code sits 3.9 codes above the transistors' trim

Symptom: at tt the model's cold start settles at band 14, DAC code 159 + 0.877, while the trim
deck (the transistors' P - F = 0 with injection on, same band) gives code 156: the transistor
loop's preset, taken from the model, starts 3.9 codes (about 0.6 MHz) off its equilibrium
(a hand run of the loop bench at tt: model_dac 159, model_dac_frac 0.8766, trim_dac 156,
preset_trim_diff_codes 3.88). With the model's windows widened by edge_gen's common extra width
(key win_extra_s, 36.85 ps at tt) the blocks bench at tt (signoff sim, commit 65436c6) settles
at 161 + 0.089, 5.1 codes above that trim code.

Cause: two errors of the model's oscillator near the operating point, of opposite sign.
1. Its curve. Each band is the parabola through three points (DAC codes 0, 127.5 and 255,
   corrected to the loop's 3 ps step). At the code where that curve of band 14 gives 3.2 GHz
   (171), the oscillator deck at 3 ps from 30 ns gives 3.20232 GHz: the model is 2.34 MHz slow
   there (param_op_model_ferr_mhz), about 15 codes at its 159 kHz a code. The sweep's own
   deck shows the same miss before any correction: band 14 at code 168, 3.20006 GHz against
   3.19768 from the parabola.
2. Its pull. The injection's pull (1.52 MHz, from the trim deck's P - F = 12.0 ps at code 171
   against that code's free-running 3.20232 GHz) is taken at code 171 and applied at every code;
   the trim deck's P - F moves 0.81 ps a code between codes 171 and 156 (12.0 to -0.23 ps),
   about 260 kHz a code of the frequency between injections, more than the free-running curve's
   160 to 210 kHz a code, so the pull is smaller at the equilibrium than at 171.
The first moves the model's code up by about 15, the second down by about 11.

Fix (two attempts, both 2026-12-19, schematic figures of loop-bench runs at tt):
1. The pull as a line, from the trim deck at two codes of the band that the model's own band
   search takes (the deck is now the loop's circuit, benches/trim.sp): at the free-running
   3.2 GHz code of the corrected curve and 12 codes towards the zero that its P - F points to,
   each against the oscillator deck's frequency at 3 ps there. In a clean-clone CI run (commit
   83a7404, stopped before its loops ran) the points at tt were code 171 (P - F +10.35 ps) and
   159 (+0.05 ps), and the model still settled at 169.5: the pull was taken against the
   oscillator deck's frequency while the model adds it to its own parabola, which is about
   2.3 MHz low there, so the parabola's error stayed in.
2. The pull taken against the model's own curve at each of the two codes (inj_pull_f_hz is the
   model's frequency there): the model then runs between pulses at the frequency that the trim
   deck measured at both codes, whatever its parabola's error. With the same run's parameters
   the model settles at 158.46 (its P - F -0.34 ps in time), against the trim's zero at about
   159 (build/probe_tt, a hand run of the model on that run's model.params).
Open: where the two trim points fall in different lock states of the tank and divider
(docs/failures/loop-detector-lock-state.md), as at slow in that run (codes 142 and 154), the
line has no slope and the pull is the first point's alone (param_pull_same_state = 0).
