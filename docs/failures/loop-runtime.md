# Loop: the loop bench took about 30 minutes, against an aim of 20 (now 25 at most)

Symptom: the closed loop at tt, 26 to 27 reference periods, took 31 to 40 minutes of one core
(about 129 000 time points at 2.2 ps each, 3 Newton iterations a point, about 380 MOSFETs and
the kit's resistor models), where the aim was 20 minutes for the whole loop bench.

Cause: the steps are about 2.2 ps everywhere in the period, not only at logic edges; with 5 ps
as the largest step (see loop-timestep-varactor.md) and the default tolerances, the step is
set by the truncation error of the whole circuit. Removing the co-simulated logic or the DAC
(a 15 ns run each) did not change the number of steps; the DAC's 58 model instances cost 18 %
of the time.

Tried:
1. reltol 2e-3 instead of 1e-3: 20 to 30 % faster, but the output's crossings moved by up to
   2 ps within a period against the 1e-3 run, which is most of the 3 ps jitter limit: kept 1e-3.
2. Fewer reference periods: 26 and 27 were tried, but the phase was still drifting after the
   start (docs/failures/loop-slow-drift.md); the run is back at 33 edges.
3. The loop bench runs only the DAC deck and the tuning sweep before the loop, not every
   block's deck (the blocks bench does those).
4. KLU instead of Sparse 1.3 as the matrix solver (`.options klu`, loop and trim decks): the
   same waveform (output crossings within 0.001 ps over 20 ns; over the whole run at tt the
   figures within 0.01 ps and 0.01 dB), about a quarter faster. The oscillator deck of the
   tuning sweep is small enough that Sparse is faster there (2.5 s against 3.0 s a run), so
   it keeps Sparse.
5. The steps themselves: ngspice cuts trtol from 7 to 1 whenever an XSPICE device is in the deck
   ("Reducing trtol to 1 for xspice 'A' devices" in the log). The loop's XSPICE devices are the
   bridges and the co-simulated logic; the trim and oscillator decks have none and kept trtol 7.
   With `set xtrtol=7` the loop takes the 3 ps steps that the trim deck takes (2.97 ps on
   average, against 2.2 ps), about 1.5 times faster. It also makes the tank's numerical
   frequency error of the trapezoidal rule, (w h)^2 / 12 (0.52 MHz at 2.2 ps, 0.97 MHz at
   3 ps; 0.14 MHz a DAC code at tt), the same in the trim and the loop. A check of the figures
   against 1.5 ps steps, at tt, is in loop-step-convergence.md.

Where it stands: at tt on one core the loop bench took 29.6 minutes in a run from the work tree
(DAC deck, tuning sweep and refine about 5 minutes, trim about 2, the loop about 23), against
43 in the clean-clone CI run before tries 4 and 5. Of the loop's time, 87 % is spent
evaluating the devices (rusage: matrix load 110 of 126 s over 20 ns), about 380 MOSFETs and
the kit's resistor models; the matrix itself costs little. Not met: the aim of 20 minutes.
signoff's time-out for the bench is 90 minutes.

Later the same day (the aim now 25 minutes at one corner on one core, and the whole CI run
45 minutes on 8 cores):
6. The start, not the steps. The steps were already at their 3 ps limit (2.96 ps on average;
   a 13.5 ns run of the loop deck: 4556 time points, 3.1 Newton iterations a point, the
   devices' evaluation 80 to 90 % of the time), and no XSPICE default cuts them any more
   (the log reads "Override trtol to 7 for xspice 'A' devices"). What made the run long was
   its length: 33 reference edges, because the phase was still drifting from the start when
   the step came (loop-slow-drift.md). With the start fixed there (the band bank and the DAC
   at the preset in the operating point, the first pulse placed at the lock point by a short
   start run of 4 edges), the run is 28 edges: lock and start (edges 0 to 4), the step before
   edge 5, settled within 10 % in about 14.5 ns, then the last 20 periods that the lock
   criterion judges (edges 7 to 27). Simulated: 34.2 ns of start run and 273.5 ns of loop run,
   against 333.5 ns in one run before; one operating point more (about 5 s).
7. The deck keeps only the vectors it writes (`save`): ngspice otherwise keeps every node of the
   run in memory. The whole bench at tt peaked at 0.33 GB. Not compared like for like with the
   deck that kept everything (a 13.5 ns run took 33 and 43 s, either way, as the machine's load
   changed), so no speed is claimed for it.

Where it stands: the whole loop bench, one core a corner, run by hand (schematic,
2026-12-19, two benches side by side and other jobs on the machine, load average about 9 on
8 cores): at tt 18.7 minutes (the DAC deck, tuning sweep and refine 2.4, the trim 0.8, the
start run 1.6, the loop run 14.0; build/run/tt.5), at fast 17.1 minutes (2.9, 0.9, 1.7, 11.7;
build/run/fast.4). Met: 25 minutes at one corner. The minutes of the earlier runs above
(29.6, and 43 in CI) were measured under other loads, and part of the difference is the
load: the DAC deck, sweep and refine took 2.4 to 3.0 minutes here against about 5 then, for
the same runs. The whole CI run on 8 cores (45 minutes at most) was not run here.

With the preset from the model (clean-clone CI run at commit 1e330a9, 2026-12-19, 8 cores, the
three corners side by side, each bench with two simulations at once, `--jobs 2`): the loop
bench at tt took about 37 minutes of wall time (15:20 to 15:57), of which the model's
parameters with their two trim-deck runs of the loop's circuit (109 ns each, 4 to 8 minutes of
one core) about 20, then the model, the start run and the loop, with the trim deck's check at
the model's code beside the loop. The whole CI run took about 44 minutes (signoff's spec group
2222 s). The aim of 25 minutes at one corner on one core is not met: the trim deck's runs are
the increase. Not timed on one core.

Later the same day (work tree, schematic, 2026-12-19 17:20 to 18:26 UTC; build/run/tt1):
8. The loop bench's check of the model's code no longer runs the trim deck (its two runs of
   109 ns of the loop's circuit, TRIM_CHECK_RUNS): the loop's own detector gives the reading
   at the model's code in the lock state that the loop took (the windows' P - F at the GRO
   input over the last 10 pairs, loop_e_ps), and the secant through it and the model's trim
   point of the same state gives the detector's zero (detector_zero_code). At tt: loop_e_ps
   -0.49 ps at a mean code of 158.3, zero 158.94 with the point at code 159, against the trim
   search's zero 159 in the CI run at 1e330a9. Saved: two trim runs a corner, about 20 minutes
   of one core each corner.
9. Timed on one core (`--jobs 1`, the only bench running most of the time, other work on the
   machine starting towards the end; load average 0.6 to 3 on 8 cores): 65.3 minutes in all.
   The block decks and the tuning sweep about 9.5, the correction runs about 4, the model's
   two trim points 9.9 and 11.1 (run one after the other: the second's code depends on the
   first's P - F), the injection and aperture runs 4.6, the start run 3.4, the loop run 22.8
   (273.5 ns; 14.0 minutes in the hand run build/run/tt.5 above, under another load).
   Locked with the same figures as the CI run at 1e330a9 (2.00 ps peak to peak, dj 1.91 ps,
   spur -50.0 dBc, 11.23 mW, settling 4.89 %, phase 3.68 %).

Where it stands: not met. The loop run alone takes 14 to 23 minutes of one core, and the
model's parameters (two trim points of the loop's circuit, at 10 minutes each) come on top;
25 minutes at one corner on one core would need the trim points and the loop run both
shorter, which the settling of the injection's coupling nodes (about 64 ns) and the lock
criterion's 20 periods after the step do not allow as the benches stand.

On the extracted core (2026-12-20, work tree, signoff sim of the loop bench at tt, slow and
fast side by side with the blocks bench at tt, 8 ngspice runs on 8 cores): each 4 ns tuning run
of the oscillator deck takes 20 to 27 s against about 3 s on the schematic
(docs/failures/osc_core-extraction-runtime.md: 239 extracted transistors, 28 of them on the
kit's NQS model, after the fingers were made fewer), so the 96 runs of the tuning sweep took
about 31 minutes of wall time with two at once (00:21 to 00:52 UTC), and the model's parameter
runs more than 10 minutes after it. The loop's circuit ran 2.9 times slower than on the
schematic before the fingers changed (a 30 ns trim-deck run: 389 s against 133 s). In the clean-clone
CI run at commit 9abfd2b (the extraction in every bench, time-out 180 minutes) the loop bench
at tt was still in its trim runs after 70 minutes, about 3 hours a corner in all: that run was
stopped, and the benches simulate the schematic core again (docs/failures/
osc_core-extraction-runtime.md).


Within CI's time (2026-12-20): the clean-clone CI run at 39e7ad9 took 391 core-minutes of user
plus system CPU (/usr/bin/time around `.ci/run`), against the 240 within which it lands on a
2-core machine. Summed run times of that run's folders (wall time of each ngspice run, on 8
busy cores): the loop bench about 83 minutes a corner, of which the loop and start runs 37 and
the rest (the model decks, the tuning sweep, the correction, operating-point, trim, injection
and aperture runs) 46; the blocks bench 50 to 57 a corner; the detector's 10 samples 30.
10. The loop bench's 46 minutes a corner were the blocks bench's runs made again: the same
   decks, the same header and cells, the same corner. The two benches now share them within
   one signoff run (benches/ngrun.py, run(share=True); the model's build likewise): each run
   is keyed by a hash of its whole input, made once by whichever bench reaches it first and
   copied by the other, which waits on the key's lock while it runs. No figure moves: the
   runs are the same simulations. Check (work tree, both benches' blocks() at tt started 20 s
   apart, two simulations each at once, signoff's folder layout under /tmp): 138 runs made once,
   77 of them copied by the blocks side and 66 by the loop side; the two sides' model
   parameters, preset (band 14, code 161) and cold start (78.2 us, settled code 158) equal, and
   equal to the CI run at 39e7ad9; each side took 30.8 minutes of wall time. Expected saving:
   the loop bench's 46 minutes a corner, about 115 core-minutes in all.
   The clean-clone CI run at 30f9146 (2026-12-20, 8 cores, with the sharing): 69.6 minutes,
   241.7 core-minutes of user plus system CPU (/usr/bin/time around `.ci/run`; other
   simulations ran on the machine for its first 55 minutes), against 391 at 39e7ad9. Every
   figure of the loop and blocks benches as at 39e7ad9 (tt locked 2.00 ps peak to peak, fast
   3.06 ps, slow not locked at 7.02 ps; the tuning rows and the model's codes unchanged).
11. Still 1.7 core-minutes over 240. Cut next, with no figure that a row or a parameter takes:
   `make test` ran the unit bench and the reset test, which signoff's logic and reset benches
   run again (48 and 9 s); the logic bench and pytest each built the model again (about 50 s
   each; now the logic bench takes the signoff run's shared build and pytest the build of
   `make build`); the oscillator deck's 1.5 ps check at the operating point runs at tt only
   (38.5 ns at 1.5 ps steps, about 80 s a corner); the 3 ps oscillator run at the second trim
   point, whose frequency only was printed (param_op2_f_3ps_ghz), is gone. Together about 8
   core-minutes.
   Not cut, measured: the detector deck's print step (1 ps against 2.5 ps: the same figures
   and 124 against 128 s of CPU); its operating point takes 10 of its 124 s.
   What remains, by the runs' folder times: the loop and start runs about 25 core-minutes a
   corner, the two trim runs of the loop's circuit about 16 a corner, the tuning sweep about
   7 a corner, the detector's 10 samples about 21, the correction, injection and aperture
   runs about 8 a corner. The next large cuts need the trim runs shorter (a start at the lock
   point, as the loop bench's start run gives the loop, would settle the coupling nodes in
   fewer periods) or fewer runs of the loop's circuit.
   The clean-clone CI run at d22fea1 (2026-12-20, 8 cores, nothing else on the machine):
   68.6 minutes, 243.0 core-minutes, with about 8 core-minutes fewer runs than the run at
   30f9146 that read 241.7: the figure varies by a few core-minutes between runs here, and
   240 is not met with margin. Every loop and blocks figure as at 30f9146 (the model's cold
   start 80.0, 64.6 and 74.9 us at tt, slow and fast, with the framing mode).
12. The loop on edge_gen_div (built in a work tree, not in this state;
   docs/failures/loop-edge_gen_div.md) would not cut CI's time: the aperture runs go (about 9
   core-minutes over three corners), but edge_gen_div's short deck (one pair of windows after a
   start-up period, 24.6 ns) costs about what the old detector deck did (186 against 162 s of
   CPU at tt on a busy machine), its blocks-bench run takes about a minute more a corner than
   edge_gen's deck, and the framing needs a start run of the loop's circuit before the trim
   points at every corner (three periods, about 4 core-minutes). A start of the trim points at
   the lock point that this run found did not let them settle sooner (P - F still moved 0.15 to
   0.2 ps a pair at period 9), so they keep nine periods.
   The clean-clone CI run at 07e8795 (2026-12-20, 8 cores; the benches and circuits of d22fea1,
   the new blocks of that commit in no bench; two hand simulations at the lowest priority beside
   it): 52.2 minutes, 190.2 core-minutes of user plus system CPU, against 243.0 at d22fea1 with
   nothing else on the machine. Every kind of run took less CPU (by the run folders' times: the
   loop runs 58 against 66 core-minutes, the trim runs 41 against 59, the detector's samples 23
   against 29), with the same decks and circuits, so the figure moves by about a fifth between
   runs on this machine's virtual CPUs. 240 is met in this run, not with margin over runs.
13. No runs shared between benches (2026-12-21). The store of try 10 (runs keyed by their whole
   input and copied by the other bench) was a cache, which benches may not keep: it is gone
   (benches/ngrun.py, benches/model_run.py), and the loop bench makes its own block-deck,
   tuning-sweep and parameter runs and builds its own model. What pays for it, with no figure
   that a row takes moved by a tolerance:
   - the blocks bench's model takes the block decks' figures alone, as the specification lists
     the model's parameters: its two trim runs of the loop's circuit (19 of its 50 minutes at tt
     in a work-tree run of 2026-12-21) go, and the injection pull, which only those runs give,
     is left at none there. The loop bench keeps them: its transistor loop starts from the codes
     its model settles on;
   - edge_gen's aperture runs went with edge_gen (3.6 minutes a corner);
   - the oscillator deck and the tuning sweep at 5 ps largest steps with the varactors on the
     plain card (osc_core's header; the failure note osc_core-varactor-card): the sweep 295
     against 417 CPU s at tt; the loop and trim decks stay at 3 ps (that note: the trim's zero
     moves with the step, and the loop has not been compared with 1.5 ps at 5 ps);
   - each bench prints cpu_minutes (user plus system CPU of its ngspice, Icarus and model runs;
     the detector deck ngspice's total analysis time).
   Added: edge_gen_div's block deck (about 7 CPU minutes a corner, in both benches) and the
   detector deck on edge_gen_div with its framing transient (3.4 CPU minutes a sample, 34 for
   the 10, against the aim of 12). The clean-clone CI run of this state gives the whole.
   The clean-clone CI run at 4e6ad6f (2026-12-21, 8 cores; other simulations on the machine
   for its first 45 minutes): 96.7 minutes, 425.5 core-minutes of user plus system CPU
   (/usr/bin/time around `.ci/run`), against 190.2 at 07e8795 with the store. By the benches'
   own cpu_minutes: blocks 35.8 / 27.4 / 28.2 and loop 95.8 / 93.4 / 97.4 at tt / slow / fast,
   the detector's samples 282 to 385 s each. Over the 240 within which CI lands on a 2-core
   machine: open. The loop bench's own block and parameter runs are about 45 of its 95
   minutes; the next cuts named by these figures are the loop and trim decks at 5 ps (the
   failure note osc_core-varactor-card: 60 % of the 3 ps time points, needing the loop's check
   against 1.5 ps first) and a detector deck without its framing transient's start-up period.
14. The cuts named by try 13's figures (2026-12-21), none loosening a tolerance that a figure
   takes:
   - the injection's pull from the pull deck (benches/pull.sp: the tank side of the loop's
     circuit, 105 of its 310 transistors and no ring oscillator, the windows' spans read on
     clk1.6) in place of the trim deck's start run and two trim runs (about 31 of the loop
     bench's minutes a corner in the CI run at 4e6ad6f). On the trim runs' own codes it read
     their clk1.6 spans within 0.008 ps at 114 to 117 CPU s a run (pull.sp's header);
   - edge_gen_div's block deck and the detector deck at 5 ps steps: their figures within
     0.006 ps (P - F) and 0.33 ps (every opening and closing) of 2.5 ps at tt and slow, at
     about half (edge_gen_div, 195 against about 390 CPU s) and a little over half (detector,
     62 against 112 s a sample) the CPU;
   - the 1.5 ps check of the oscillator deck in the blocks bench only.
   Work-tree runs through `signoff sim` (several benches side by side on the 8 cores):
   blocks at tt 28.0 CPU minutes (with the noise budget; 35.8 in the CI run), loop 59.1 at tt
   and 56.9 at slow (28 edges; 95.8 and 93.4), the detector's 10 samples 14.9 (about 55). Still
   over the aims (blocks 12, loop 35, detector 12): the blocks bench's tuning sweep (96 runs,
   about 6 minutes), its model's parameter runs (about 6) and edge_gen_div's deck (about 4)
   are what its model takes; the loop bench's own transistor run is about 31 minutes of its 59
   and its start run 4, which no figure can do without.
   The clean-clone CI run at 7976058 (2026-12-21 08:57 UTC, 8 cores, nothing else on the
   machine): 55.8 minutes, 243.8 core-minutes of user plus system CPU (/usr/bin/time around
   `.ci/run`), 3.8 over the 240 within which CI lands on a 2-core machine (425.5 at 4e6ad6f).
   By the benches' cpu_minutes: blocks 26.2 / 19.4 / 20.5 and loop 49.2 / 49.3 / 51.3 at tt /
   slow / fast (30 reference edges now), the detector's 10 samples 23.5 (132 to 148 s each),
   logic 2.0, reset 0.05. The wall time follows the loop bench's chain at a corner (its block
   decks, sweep and parameters, the start run, then the transistor run), on three cores at the
   end. Open: the 240, with no margin over runs, and the aims above (blocks 12, loop 35, detector 12).
15. Cuts with the core at the lower swing (2026-12-21), none loosening a tolerance that a figure
   takes:
   - the correction runs (the oscillator deck at 3 ps after the start transient, six a bench
     run, and the 1.5 ps check) measured from 15 ns instead of 30 (tstop 23.5 instead of 38.5
     ns): with the block decks' 20 mV kick the tank starts near its steady amplitude, and from
     15 ns the frequency read within 0.02 MHz and the amplitude within 0.2 mV of the reading
     from 30 ns at two points a corner (build/run/t15);
   - the correction's sweep-kind points taken from the tuning sweep's own runs of the same deck
     (five runs a bench run; the decks are compared to the character before they are taken).
   Work-tree runs through `signoff sim` (the three loop corners and blocks at tt side by side
   on the 8 cores): blocks at tt 17.6 CPU minutes with the noise budget (26.2 in the CI run at
   7976058), loop 40.1, 40.4 and 40.4 at tt, slow and fast (49.2, 49.3, 51.3), the loop's
   device-voltage waveform (66 nodes, stress.dat) included.
   The clean-clone CI run at 751567e (2026-12-21 13:36 UTC, 8 cores, nothing else on the
   machine): 82.5 minutes, 326.4 core-minutes of user plus system CPU (/usr/bin/time around
   `.ci/run`); by the benches' cpu_minutes blocks 31.6 / 22.9 / 24.3 and loop 70.2 / 69.1 / 72.9
   at tt / slow / fast, logic 2.2, reset 0.04. The same benches read 17.6 to 19.1 (blocks at tt)
   and 50.6 to 56.4 (loop) in the `signoff sim` runs above with fewer benches beside them: with
   every bench at once (a load of about 11 on the 8 cores) each run's CPU time grew by 40 to
   65 %. Open: the 240 and the 60 minutes, over by 86 core-minutes and 22 minutes; the loop's
   transistor run is the largest part, and the next cut to weigh is fewer benches at once in
   CI's order (the loop's three corners first) rather than fewer runs.
16. The drawn core in every bench (2026-12-21): the extraction merged by finger
   (layout/merge_fingers.py; the core bench 11.2 CPU s against 50.8 raw and 9.9 on the
   schematic), the pull deck on the real DAC and the bridges' 1 kohm (74.9 to 104.6 CPU s a
   run), the oscillator deck with inj_pulse_edge (about 1.3 times a sweep run), the four-stage
   buffer (the pull deck's circuit 15 % more), and no pull-step run while the model's memory
   part is not handed over. The clean-clone CI run at ed7f114 (2026-12-21 22:39 UTC, 8 cores,
   nothing else on the machine): 29.6 minutes, 129.5 core-minutes of user plus system CPU
   (/usr/bin/time around `.ci/run`); by the benches' cpu_minutes blocks 14.7 / 9.9 / 10.4 and
   loop 27.4 / 27.7 / 28.0 at tt / slow / fast, logic 0.9, reset 0.02. Within the aim of 200
   core-minutes and 30 minutes on this machine; on a machine 1.7 times slower the same run
   would take about 220 core-minutes, within the 240 that a 2-core machine lands in 120
   minutes.
17. The logic's flow and the planted faults in CI (2026-12-22): bench flow (one ORFS run on 2
   threads), the logic fault (the logic bench again), the circuit fault on a model row (the
   blocks bench again at tt, slow and fast on the patched copy) and osc_core's two faults (LVS,
   DRC). The clean-clone CI run at 0c4b3e9 (2026-12-22 03:34 UTC, 8 cores, nothing else on the
   machine): 38.9 minutes, 191.2 core-minutes of user plus system CPU (/usr/bin/time around
   `.ci/run`); by the benches' cpu_minutes blocks 15.8 / 11.4 / 11.8 and loop 30.0 / 29.9 / 29.7
   at tt / slow / fast, flow 18.0, logic 1.0, reset 0.01; signoff's faults check of
   signoff/nepilo.toml took 363 s of wall time. Within the aim of 200 core-minutes on this
   machine, by 9; over the 30 minutes by 9. On a machine 1.7 times slower the same run would
   take about 325 core-minutes, over the 240 that a 2-core machine lands in 120 minutes: open.
   The largest parts are the loop's three transistor runs (90) and the blocks bench's six runs
   (three clean, three for the circuit fault, about 70); the flow's detailed routing is 11 of
   its 18.
18. The DAC search, the injection's law in lock and the loop-gain checks (2026-12-23): the
   blocks and loop benches run the pull deck at two codes at every corner (the injection's pull
   and its strength in lock), the sweep's deck at 45 dense points (bands the loop runs in) and
   nine more single-pulse positions (the lock range's limits); the loop bench at tt adds the
   framing check (the pull deck at two codes, 17 pulses) and the loop-gain check (two pull
   runs); the logic's flow takes a 0.25 ns hold margin. The clean-clone CI run at 8199682
   (2026-12-23 08:14 UTC, 8 cores, nothing else on the machine): 80.3 minutes, 411
   core-minutes of user plus system CPU (/usr/bin/time around `.ci/run`); by the benches'
   cpu_minutes blocks 35.4 / 28.3 / 28.8 and loop 69.1 / 56.5 / 55.5 at tt / slow / fast, flow
   40.7, logic 3.1; signoff's faults check of signoff/nepilo.toml took 794 s of wall time. Over
   the aim of 200 core-minutes and 30 minutes, and over the 240 core-minutes that a 2-core
   machine lands in 120 minutes: open. The largest parts are the three loop benches (181) and
   the six blocks bench runs (three clean, three for the circuit fault, about 160).
