# Model parameters: the band search's band did not hold 3.2 GHz on the re-centred drawing (tt)

Symptom: on the re-centred drawing's extraction (fixed MIM 22.5 um a side), `signoff sim
signoff/nepilo.toml blocks --corner tt` (a clean clone of this state, 2026-12-21) stopped in
the model's parameter runs with "vtune_for: the curve crosses 3.2e+09 Hz 0 times": the
operating point's band had no vtune at which it runs at 3.2 GHz. No figure after it was
printed (rj_ps, the model's rows).

Cause: the bench took its operating point (the 3 ps and pull runs, the injection sweep) in the
band that the model's band search ends on (param_search_band), and the search decides by the
counts at the DAC's mid code alone. At tt the two neighbours were band 12 (mid code 3.2083 GHz,
its range 3.2007 to 3.2321) and band 13 (3.1929, its range 3.1855 to 3.2164): 8.3 and 7.1 MHz
from 3.2 GHz, within one count (3.125 MHz) of a tie, and the search took band 12, whose bottom
lies 0.7 MHz above 3.2 GHz (the model's band_search run: probes 16, 8, 12, 14, 13, final band
12). The varactors give each band less range below mid code than above it (at tt 7.5 MHz
below, 24 MHz above, against a band step of about 15 MHz), so a band taken by its mid-code
frequency can miss 3.2 GHz by a few MHz on its low side. The logic itself does not stop there:
in TUNE the DAC runs to its rail and the sequencer's rail rule steps one band towards the
frequency (the model's cold start: band 13, code 155, after one rail step, 161.9 us from reset
against 64.6 us before).

Fix: the bench's operating point is in the band that the logic goes on tuning in:
model_params.tuning_band, the search's band, or where 3.2 GHz lies outside its range the rail
rule's one step towards it (printed as param_tune_band beside param_search_band), with tests.
In the same clean clone the blocks bench at tt then ran on: search band 12, tuning band 13,
preset band 13, code 155, cold start 161.9 us, lock loss 5.75 cycles.

Seen after the fix, in a clean-clone CI run of this state stopped part way (2026-12-21): the
loop bench's model (with the pull deck's injection pull, measured in band 13) settled in band
13 at code 142.2 at tt, its transistor loop's start; the blocks bench's model, which takes no
pull, settled in band 12 near the DAC's bottom (its code's mean 7.5 over the last 250 us, the
lock flag rising three times), where the injection holds the tank 0.7 MHz under band 12's
free-running bottom and the rail rule, which needs the code at 0 for 1024 periods in a row,
never acts. Its noise budget then took the oscillator's gain at that code (0.59 MHz/V, against
29 at the loop's code), which put the tuning loop's bandwidth at 84 Hz and rj_ps at 0.046 ps: not
an estimate of this design. Fix: the budget takes the oscillator's gain at its own point, the
preset band and vtune where the tank runs free at 3.2 GHz (budget_kvco_mhz_per_v, benches/
nepilo_bench.py). Since the tuning band's parabola is drawn through the loop's operating point
(model-parabola-lock-band.md), the model reads band 13's mid code 5.7 MHz higher than the
sweep, and both benches' models take band 13 at once at tt (the blocks bench's: code 137.9,
cold start 64.6 us; signoff sim runs of this state, 2026-12-21); the logic on the real tank
would still meet band 12 first. The search's margin stays open (signoff/pending,
band_search_margin).

Open: the search's rule (the band whose mid-code count is nearer the target) does not
guarantee a band that brackets 3.2 GHz when the bands' ranges are this asymmetric about mid
code; the rail step costs about 100 us of the cold start. A search at a code nearer the middle
of a band's frequency range (about code 180 at tt, 170 at slow), or a rule that weighs the range
above and below, would take the right band at once; neither is built.
