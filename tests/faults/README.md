# Planted faults

Each patch here is a deliberate test bug. signoff applies it with `patch -p1` to a copy of the
project, runs the [[fault]]'s build there if it has one, and expects the named check to fail on
an item that passes without the patch (`signoff help project`, section faults). No patch is ever
applied to the product. Each patch's opening text says what the slip is and what catches it.

| fault | patch | configuration | slip | caught by | without / with the patch | CPU cost |
|---|---|---|---|---|---|---|
| fault_circuit | osc_core_bank_gate.patch | signoff/osc_core.toml | circuits/osc_core.spice: bit 3's band switch xs3 gated by g2 instead of g3 | lvs | LVS passes / fails: g2 and g3 of the schematic unmatched | 7.4 s (0.12 min) |
| fault_layout | osc_core_cap_gap.patch | signoff/osc_core.toml (build `make layout`) | layout/osc_core.py: the coupling caps' MIM units 0.5 um apart in a column instead of 1.0 um | drc | DRC passes / 6 MIM.b (0.60 um) and 6 TM1.b (1.64 um) violations | 39.8 s (0.66 min) |
| fault_circuit_model | coil_short_inductance.patch | signoff/nepilo.toml | circuits/coil_pi.spice: the half-coil inductances L1, L2 typed 0.58125n for 0.78125n (Ldiff 1.86 nH for 2.5) | spec:cold_start (blocks bench, the model's cold start) | cold start 64.6 us at tt / 600 us, no lock flag and cal_fail (every band too fast) at tt, slow and fast | 29.4 CPU min (the bench's cpu_minutes: tt 10.0, slow 9.5, fast 9.8) |
| fault_logic | lock_block_off_by_one.patch | signoff/nepilo.toml | rtl/lock_detect.sv: the lock detector's block ends one in-window pair late (run_r + 1 > lim for >=) | spec:logic_bench (the unit bench, run as a case of the logic bench) | 0 failures / 3 failed checks | the logic bench once, about 1 CPU minute (193 s of wall time with --only faults, 2026-12-22) |

In the clean-clone CI run at 0c4b3e9 (2026-12-22) signoff caught all four: fault_logic and fault_circuit_model in
signoff/nepilo.toml's faults check (363 s of wall time), fault_circuit and fault_layout in osc_core's (12 s).
The osc_core costs are the user and system CPU time of `signoff run signoff/osc_core.toml --only faults`
with one fault at a time in the configuration (a copy of the tree, 2026-12-22); with both, the
same command took 21 s of wall time and 50.8 CPU s, and printed:

    PASS  faults       2 of 2 items passed, 21 s
            pass fault_circuit: caught by lvs:osc_core: unmatched nets of the layout: ...; unmatched nets of the schematic: g2 (...), g3 (...)
            pass fault_layout: caught by drc:osc_core/MIM.b: KLayout: 6 of 'Min. MIM space = 0.60' at ...

## fault_circuit_model: the coil's inductance slip

A slip that moves every band past 3.2 GHz: circuits/coil_pi.spice's L1 and L2 typed 0.58125n
instead of 0.78125n (the patch's opening text gives the figures). The tank still oscillates
(amplitude 0.284 V against 0.400 V at tt, oscillator deck) and every block deck and the tuning
sweep run to their ends; the tuning range moves to tt 3.388 to 3.976 GHz, slow 3.278 to 3.873,
fast 3.510 to 4.085 (clean: 2.936 to 3.445, 2.839 to 3.356, 3.042 to 3.539). No band's range
holds 3.2 GHz, so the logic's band search ends at band 31 with the DAC at code 0 and sets
cal_fail (every band too fast).

The blocks bench then runs to its end where it used to stop ('no band brackets 3.2 GHz', the
preset): where no band's range holds 3.2 GHz the parameters' runs take the band and code at
which the band search ends (benches/model_params.py rail_preset, vtune_or_rail,
search_result), and the figures of the preset, the search's band and the noise budget (it needs
the preset) print nothing. The model's cold start waits its whole 600 us (COLDSTART_MAX_US, the
model's default) for the lock flag; where its own output says the flag never rose
(lock_rises_seen 0) and cal_fail is set (cal_fail_seen 1), with cal_fast_seen telling which way
(model/model_top.sv prints them at that stop; no_lock_stop reads them, and any other stop, an
assertion or a garbled output, still ends the bench with an error), the bench prints
coldstart_us = 600 with '# cold start: no lock flag within 600 us; cal_fail (every band too
fast)': a bound above the row's 500 us. The lock-loss case starts from a lock, so it is not run
and lockloss_cycles prints nothing. Runs of `signoff sim signoff/nepilo.toml blocks --corner C`
on patched scratch copies (2026-12-22; slow and fast with the bench's --jobs 1, two at once):

| corner | fmin / fmax (GHz) | cold_start | lock_loss | random_jitter | tune_low | cpu_minutes |
|---|---|---|---|---|---|---|
| tt | 3.388 / 3.976 | missed: 600 us (at most 500) | not measured | not measured | missed: 3.388 GHz (at most 3.12) | 10.04 |
| slow | 3.278 / 3.873 | missed: 600 us | not measured | (tt only) | missed: 3.278 GHz | 9.54 |
| fast | 3.510 / 4.085 | missed: 600 us | not measured | (tt only) | missed: 3.510 GHz | 9.82 |

`signoff run signoff/nepilo.toml --only faults -v -j 2` on a scratch copy that held this fault
alone (its blocks command with --jobs 1, so that two corners ran one simulation each), started
2026-12-22 01:48: the patched copy's run (`--only =spec --items=cold_start`) took 1168 s of
wall time (the bench's cpu_minutes: tt 10.27, slow 9.49, fast 9.91) and printed

    FAIL  spec         0 of 5 items passed, 1168 s
            fail cold_start: 600 us (at most 500) at tt; 3 values from 600 to 600, 3 outside

(its other four items are the pending rows, which a run limited to one row leaves with nothing
under them). The clean side then ran as `--only =spec --items=` with no item named, so the
whole spec group: its blocks bench gave cold_start 64.578 us at tt, 69.6996 at slow and
64.5775 at fast (the tt log's figures equal those of the blocks run at tt in the main tree,
cpu_minutes aside; 15.69, 10.51 and 11.85 CPU minutes), and it went on to the loop bench at two
corners at once, which was stopped by hand after 46 minutes of wall time in all (74.6 user CPU
minutes): the faults check then read ERROR (signoff exited with 143). The check's own verdict
(pass: caught by spec:cold_start) was therefore not read; what was read is the patched run's
line above and the clean blocks bench's cold_start within its row at all three corners. A faults
run to its end needs the time of the clean side's whole spec group, the loop bench at three
corners included (about 80 minutes of wall time a corner).

### What was tried before (no slip found with the bench as it was)

No slip in a block netlist other than osc_core was found that fails a model row (cold_start,
lock_loss, random_jitter) while the blocks bench runs to its end. What was run, against a blocks
bench run at tt on the drawn core whose figures are those of the clean-clone CI run at ed7f114
(rj_ps 0.2811, coldstart_us 64.63, lockloss_cycles 5.894, param_inj_strength 0.8061); the noise
budget's equations (budget/model.py) on that run's budget/budget.json, and the model's binary on
that run's model.params with one parameter changed at a time (cold start with the bench's
hold 400 us, average 250 us, steady limit 1200 us; lock loss with its defaults):

- random_jitter needs rj_ps above 1.5 ps, 5.3 times 0.281 ps.
  - TDC part (0.277 ps): with the TDC step 3, 10 or 100 times larger the loop narrows with it
    and the part reads 0.283, 0.284 and 0.284 ps; a larger part needs the DAC's step in
    frequency (Kv times the DAC's range over 255) 8 to 10 times larger (times 8: 1.44 ps,
    times 10: 1.65 ps). The DAC's range is bounded by the supply (0 to 1.195 V now) and Kv is
    set by osc_core's varactors.
  - oscillator part (0.033 ps): with the free-running curve held, it reads 1.43 ps at an
    injection strength of 0.01 and 2.57 ps at 0.005, so rj_ps passes 1.5 ps only below a
    strength of about 0.01. The model's cold start stops at a strength of 0.15 or less
    (assertion: a window open at the TDC read) and runs at 0.2, where the equations give rj_ps
    0.298 ps. inj_pulse_edge with its output PMOS xpo1 and xpo2 at 102.4u instead of 1024u (a
    tenth) gave a strength of about 0.014 in the oscillator deck's injection sweep (its steps
    changed by about 0.74 ps over the sweep's 54 ps, with no zero of rising slope in it, so the
    bench's fit stops there), and the whole blocks bench at tt on a copy so patched stopped
    earlier, at edge_gen_div's deck (its sampler's measures of sck failed), after 3.8 CPU
    minutes.
  - DAC part (0.001 ps) and injection instant (0.031 ps, 0.038 ps of white timing noise per
    pulse): they would need over 1500 and about 48 times their rms. Without the DAC's filter
    caps a hand estimate from the same equations gives about 0.007 ps for the DAC (its 26
    nV/rtHz then flat to about 18 MHz, under the realignment's high-pass).
  - slips in inj_pulse_edge's reference path, the injection instant's part alone: hand runs at
    tt of the block deck (`benches/ngrun.py benches/blocks/inj_pulse_edge.sp`) and of the
    budget's injection part (budget/run.py injection, its kicks and .noise on that deck, with
    the strength 0.8061; osc_core's schematic as the load unless said), on scratch copies,
    2026-12-22. rj_ps passes 1.5 ps only when the part reaches about 1.47 ps (about 1.9 ps of
    white timing noise per pulse).
    - xn1 (i1's NMOS, the edge that fires the pulse at the noisiest node s1) at l=13u instead
      of 0.13u: s1 falls at 0.18 V/ns instead of 35, the pulse comes 1.665 ns after the
      reference edge (0.1525 before), 46.84 ps wide, peak 1.011 vdd. The part read 0.938 ps
      (white 1.239 ps a pulse: xn1 1.126, xp1 0.390, xp2 0.302; flicker 0.174 ps), so rj_ps
      about 0.98 ps with the other parts as they are. The whole blocks bench at tt on a copy
      so patched (signoff sim, osc_core extracted) stopped at osc_core's own deck, whose
      pulse measures run from its reference edge at 3.825 ns to the deck's end at 5.3 ns
      (the pulse now comes later), after 3.83 CPU minutes.
    - xn1 at w=0.3u (a tenth): s1 at 2.55 V/ns, the pulse at 0.415 ns; the budget's part was
      not run on it (its edge is 14 times slower, against 200 times at l=13u).
    - xn1 at w=0.03u (a hundredth, under the kit's least width of 0.15 um): s1 at 0.51 V/ns,
      the pulse at 0.852 ns; the budget's kick runs stopped (ngspice: timestep too small at
      the start of the kick on node a), on the schematic core and on the extracted one.
    - xp2 (i2's PMOS, the next firing edge) at l=13u: the pulse comes 5.20 ns after the
      reference edge, past its falling edge (peak 0.0008 vdd in the deck's window); at l=1.3u:
      s2 at 1.49 V/ns instead of 23, the pulse at 0.614 ns, and the budget's kick on node a
      stopped the same way (schematic core); at w=0.16u: no pulse in the budget's reference run.
    - xn3 (i3's NMOS) at l=13u: the pulse at 3.32 ns and 94.4 ps wide (twice the width, so
      another injection strength); the budget stopped (no pulse edge in one of its kicked
      runs, a kick on s2).
- cold_start (64.63 us against 500) and lock_loss (5.894 cycles against 8): the cold start is the
  logic's band search (5 probes of 10.56 us), the framing (1.78 us) and the lock detector's
  blocks; the flag falls 6 to 7 div_clk periods after the reference's last edge (rtl/
  lock_detect.sv). The model's cold start read 64.63 us with the TDC step from 20 to 500 ps, its
  dither from 0 to 5 %, its offset 0, the DAC's time constant from 0.82 us to 1 ms, the frame
  sampler's delay from 0 to 0.6 ns, the frame's opening from 0 to 0.6 ns, the injection's delay
  from 0.5 to 2 ns and its strength from 0.2 to 0.5, and its lock loss 5.89 to 5.90 cycles where
  it was run too (the TDC's and the DAC's figures, the strength 0.3 and 0.5); every band moved
  by -11 to +8 MHz gave 64.6 to 100.5 us and 5.06 to 5.91 cycles, and each band's range scaled
  by 0.8 to 0.4 about its mid point 64.6 us. Only the
  detector offset (det_offset_s, from edge_gen_div_diff_ps) moved cold_start past 500 us: 121 us
  at -52 to -56 ps, 127 us at -58 ps, 640 us at -60 ps, a stop at -62 ps, 210 us at -64 ps, a
  stop at -75 ps, and stops from +60 to +400 ps; a fault there would hang on a few ps at one
  corner, and cold_start is judged at all three.
  What the stops are (the logs of those model runs, and +100 and -200 ps run again with the
  model's trace, 2026-12-22): at -62 ps the flag rose 22 times and never held 400 us
  within the 1200 us (model_top.sv steady_lock: "no steady lock of 400.0 us within 1200.0
  us"); at -75, -78, -80, -90, -100 and -200 ps, and at +60 to +400 ps, the assertion
  a_win_closed of model/nepilo_checks.sv (a window open at a TDC read that the loop uses), in
  TUNE with the DAC code still moving by a code or two every 100 ns (+100 ps: band 14, code
  163 at 126.2 us; -200 ps: band 12, code 229 at 98.76 us). That assertion says the count that the
  loop takes is no longer a whole window's, the count that the model's TDC stands for; it is
  not a run that ended without the lock flag, so the bench's cold-start reader is left as it
  is. A slip that moves the detector offset by hundreds of ps (a window one clk1.6 cycle,
  625 ps, longer in one mode) lies in the range of that assertion at every corner.
