# osc_core deck: the tuning sweep's run stopped at fast, band 7, with bias_beta in the deck

Symptom: with the oscillator deck (benches/blocks/osc_core.sp) biased by bias_beta, the
clean-clone CI run at commit 521448c stopped the blocks bench at fast in its tuning sweep:
band 7, vtune at the DAC's top (1.2551 V), "Timestep too small; time = 3.99007e-09, timestep =
6.25e-24: trouble with node vtn#branch", 10 ps before the run's 4.0 ns end. The same deck with
the ideal 100 uA sources ran every point.

Reproduced (schematic, work tree, 2026-12-20, hand runs through benches/ngrun.py at fast, the
sweep's settings inj=0 and tstop=4.0n, run folders build/exp/): the earlier deck failed at band
7 with vtune at the DAC's top exactly so, and ran at its bottom and middle. Over all 32 bands at
the DAC's bottom, middle and top (96 runs) it failed at that one point only.

What it is not:
- Not bias_beta's state. The supplies are DC and the operating point finds bias_beta working
  (pg 0.7373 V, nn 0.4597 V, its own deck's values at fast); pg and nn moved by 0.4 mV at most
  over the run (the tank's ripple), and the operating point of the failing run was the same to
  the six digits printed as that of runs that passed (with a .nodeset, and with KLU). A
  .nodeset at bias_beta's operating point made the run pass, but so did one on vtune at its
  own value, which changes nothing of the start: each only changes the numerical path.
- Not the circuit's waveform. Up to 3.99 ns the failing run's tank, vtune and bias nodes
  matched runs of the same point that passed to a few mV (outp 5.8 mV at most; bias_beta's pg
  and nn 1.4 uV, the tail's bias node 0.14 mV).
- Not fixed by the solver alone. KLU ran it through (one run), and Sparse 1.3 with a pivot
  threshold of 0.1 (pivrel) ran it at 5 ps steps but failed the same way at 4.8 and 5.3 ps.
  More Newton iterations (itl4 50) and vtune as a Norton source (its branch gone; the trouble
  node was then the varactor xv1's internal gate node) failed as well.

Cause: trapezoidal ringing of the MOS varactors' internal nodes at the sweep's 5 ps steps. The
varactors are sg13_lv_nmos with rfmode=1, whose compiled model adds internal nodes (the gate
node gp and nodes int1 to int9); int1, int2 and int9 are stiff, and at steps near 5 ps their
step alternated in sign at 34 % of the steps (23.6 mV in int1 off the mean of its neighbours)
against 4 % at 3 ps (10.1 mV) and 1 % at 1.5 ps, about as often as a smooth wave's. At the corner
of the injection pulse's rising edge (3.99 ns; the pulse still runs in the sweep, past the
measured cycles) the step onto the corner was 0.74 ps after steps of 4.4 ps; int1 jumped 0.15 V
in it, where a run that passed moved 0.016 V, and Newton then failed at every step down to
6e-24 s. Whether a run meets it depends on where its steps fall: at the failing point the
earlier deck failed with largest steps of 4.9, 5.0 and 5.1 ps, ran with 4.6, 4.7, 4.8, 5.2
and 5.3 ps, and ran with every step from 2.6 to 3.4 ps (0.1 ps apart). The trim deck met
the same failure at the same nodes (loop-timestep-varactor.md); it runs at 3 ps since.

Fix: the oscillator deck's largest step is 3 ps (.param tmax=3p), as the trim and loop decks
have it, for every run of the deck (the block run, the tuning sweep and the preset's refining
runs, the model's correction runs, whose sweep kind follows it, and the sweep over process,
supply and temperature). The earlier deck with 3 ps steps ran all 96 sweep points at fast; the
deck as it is now (with the bias routes' 7.5 fF) ran all 96 at 5 ps as well, which shows how
rare the event is, and every point at all three corners in the blocks bench at 3 ps (below).
The frequency reads about 1.5 MHz higher at 3 ps than at 5 ps (3.45912 against 3.45758 GHz at
fast, band 7, the DAC's top); the blocks bench's correction to the settled tank is then 0.42 MHz
at fast (an offset; largest residual 0.35 MHz). A run of the sweep costs about 1.8 times as
long (5.3 against 2.9 s at that point, one hand run each).

Checked (schematic, work tree, `signoff sim signoff/nepilo.toml blocks --corner C`, one corner
at a time): the figures are in the last section of loop-pvt-detector-zero.md.

Later (2026-12-21): the varactors are on the kit's plain card (rfmode=0), which has none of
the internal nodes that rang, and the deck runs at 5 ps again: all 96 sweep points ran at
each corner at 5 ps and at 6.25 ps (hand runs; the failure note "osc_core: the varactors' RF
card and the tank decks' time step").
