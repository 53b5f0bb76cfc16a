# sequencer: a locked loop left at a DAC rail

Cause: the rail rule (a DAC code, acc[19:12], held at 0 or 255 for 1024 reference periods steps
the band one towards the frequency) acted in TUNE only, and its count was cleared whenever
lock_ok was 1. A loop that locks and then drifts onto a rail (the tank moving with temperature
after lock, say) stays injection-locked a few MHz past the rail's frequency: each pulse corrects
a few ps, the pairs' mean error is a fraction of a TDC count, the lock sum holds, and the
sequencer stayed in LOCKED with the flag high and no fine-tune range left for more drift.

Seen: the logic bench's case dac_rail_drift (tests/cases/model_tt.params with the model's drift,
nepilo_model.sv (1b): the tank 8 MHz faster over 200 us from 120 us). The loop locked at 100.4
us at code 81 of band 13 and tracked the drift to code 0, where band 13 is still about 2.2 MHz
fast; with the logic before the change the flag rose again and held for 300 us at code 0 (mean
0.35, P - F 6.7 ps) in band 13, band_steps 0: 2 of the case's 3 checks failed.

Fix: the rule acts in TUNE and LOCKED (rtl/sequencer.sv): the count runs in either mode at a
rail (TUNE <-> LOCKED does not restart it, lock_ok no longer clears it), and the step goes from
LOCKED to FRAME (or BAND at an end band) as from TUNE, with the framing's check of the code in
use after the DAC's wait. With the change the same case steps band 13 -> 14 once (band_steps 1)
and locks again in band 14 at code 132.3, the flag held 300 us (lock_rises 3); the model's mode
checks allow LOCKED -> FRAME and LOCKED -> BAND as the rail step, with the same band rule as
TUNE's. The logic bench reads 0 failures in 33 cases, the unit bench 741 passed, 0 failed.
