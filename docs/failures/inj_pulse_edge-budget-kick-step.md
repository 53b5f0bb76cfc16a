# inj_pulse_edge: the noise budget's linearity check near its bound from the transient's step

**Seen.** With the injection part of the noise budget on inj_pulse_edge (budget/sims.py
inj_edge) run with the block deck's own largest time step, 2 ps, the check with the opposite
charge at s1's largest kick read 0.956 at tt (bound 0.95 to 1.05; hand run, work tree,
2026-12-21, build/run/budget_inj_2ps.tt). A bench that fails its check prints no figure, so a
small change of the circuit could have taken rj_ps away.

**Cause.** The bench's numerics, not the circuit: the steps are about 0.4 ps, and the pulse's
centre carried about 18 fs of the transient's own error. With the same kick and its opposite
at 2 ps the steps read +416.5 and -398.1 fs; at 0.5 ps +398.7 and -402.4 fs (1.009), at half
the charge and 0.5 ps +199.5 and -200.6 fs (hand runs, build/run/lin_check).

**Fix.** The kick runs and the reference run take 0.5 ps as their largest step
(INJ_TMAX): the checks read 1.011 on s1 and 1.009 on s2, and the part reads 0.0338 ps at
tt against 0.0341 ps with 2 ps steps (injection strength 0.9295). The 44 runs take about
5 minutes of one core (about 2 with 2 ps).
