# Planted faults

Each patch here is a deliberate test bug. signoff applies it with `patch -p1` to a copy of the
project, runs the [[fault]]'s build there if it has one, and expects the named check to fail on
an item that passes without the patch (`signoff help project`, section faults). No patch is ever
applied to the product. Each patch's opening text says what the slip is and what catches it.

| fault | patch | configuration | slip | caught by | without / with the patch | CPU cost |
|---|---|---|---|---|---|---|
| fault_circuit | osc_core_bank_gate.patch | signoff/osc_core.toml | circuits/osc_core.spice: bit 3's band switch xs3 gated by g2 instead of g3 | lvs | LVS passes / fails: g2 and g3 of the schematic unmatched | 7.4 s (0.12 min) |
| fault_layout | osc_core_cap_gap.patch | signoff/osc_core.toml (build `make layout`) | layout/osc_core.py: the coupling caps' MIM units 0.5 um apart in a column instead of 1.0 um | drc | DRC passes / 6 MIM.b (0.60 um) and 6 TM1.b (1.64 um) violations | 39.8 s (0.66 min) |

The costs are the user and system CPU time of `signoff run signoff/osc_core.toml --only faults`
with one fault at a time in the configuration (a copy of the tree, 2026-12-22); with both, the
same command took 21 s of wall time and 50.8 CPU s, and printed:

    PASS  faults       2 of 2 items passed, 21 s
            pass fault_circuit: caught by lvs:osc_core: unmatched nets of the layout: ...; unmatched nets of the schematic: g2 (...), g3 (...)
            pass fault_layout: caught by drc:osc_core/MIM.b: KLayout: 6 of 'Min. MIM space = 0.60' at ...

## fault_circuit_model: not built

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
