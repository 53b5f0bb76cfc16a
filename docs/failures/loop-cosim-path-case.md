# Loop: the logic never ran in CI, and the bench did not notice

Symptom: in the first whole run from a clean clone (under /tmp/ci.ozAr/) the loop ran at
every corner with inj_en, the band and the DAC code all held at 0: 34 to 36 output cycles a
period and no injection. The bench printed locked = 0 as if the loop had been tried.

Cause: ngspice lowercases the deck's text, the quoted sim_args of d_cosim too, so the logic's
image /tmp/ci.ozAr/.../ctrl.vvp became /tmp/ci.ozar/... and could not be opened. ngspice only
warned ("Unable to open input file", "mismatched XSPICE/co-simulator input counts: 10/0") and
went on with the outputs at 0. Every earlier run had lay under an all-lowercase path.

Fix: the loop deck names the image and the data file relative to its run folder (ngspice runs
there). The bench now fails the run when the log shows either warning, or when inj_en never
rises: a co-simulation that did not run is never a measured loop.
