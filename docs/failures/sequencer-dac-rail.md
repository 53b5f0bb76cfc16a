# sequencer: tuning sat at a DAC rail and never locked

Cause: the band search picks its band with injection off at DAC mid code; with injection on
the loop can settle where the tank's free-running frequency lies outside that band's fine-tune
range. The sequencer kept tuning in that band, so the accumulator saturated at a rail and stayed
there: no lock, and no other band was tried. A model run at a point of process, supply and
temperature outside docs/pvt.md's list showed it (band search took band 20, the DAC ran to code
0, no lock in 600 us).

Seen: the logic bench's case dac_rail_band_step on tests/cases/model_dac_rail.params (the typical
parameters with a 15 MHz injection pull, made by hand: the loop settles where the free-running
tank is at 3.185 GHz, below band 13's range; the search takes band 13). With the logic before
the change: "no lock within 600.0 us (mode 2, band 13, DAC 0)".

Fix: the rail rule (rtl/sequencer.sv): in TUNE, a DAC code (acc[19:12]) held at 0 or 255 for
1024 reference periods in a row steps the band one towards the frequency (+1 at code 0, -1 at
255) and restarts tuning from mid code; at an end band it starts the band search again. With the
change the same case steps band 13 -> 14 once (band_steps 1), the flag first rises at 117.7 us
and holds from 163.8 us, settled at code 77.9 in band 14; the unit bench's rail cases (both
directions, both end bands, a code at the rail for 600 periods only) pass. The co-simulation
wrapper in start mode gave outputs identical to the logic before, over 3 ms in Icarus.

A second failure, in the rule's first form: at an end band the step into BAND left the
accumulator at the rail for BAND's first cycle, so the DAC showed code 0 (or 255) in BAND's
second cycle. Seen: the model's check a_band_dac ("DAC code 0 in BAND (asked 128)") on the
typical parameters scaled so that band 31 is 2 counts inside 3.2 GHz at code 0, with a 15 MHz
injection pull (the logic bench's case dac_rail_end_band), and the unit bench's end-band rail
cases (acc 00000 and fffff in BAND). Fix: acc_load on every rail step, into BAND too; the case
then runs the band search again twice in 300 us with every check passing. Such a band is taken
again each time (the search is made with injection off); the cycle repeats with no flag set.

Later: the rail step goes through FRAME before tuning again (the band step can change the lock
state), and TUNE starts from the code FRAME ends at (docs/failures/framing-no-lock-at-mid-code.md).
