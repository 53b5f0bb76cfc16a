# Nepilo

Nepilo is a 3.2 GHz pulse injection-locked LC clock multiplier in IHP SG13G2 1.2 V CMOS, the
sampling clock of a receiver's high-speed ADC. It multiplies a 100 MHz reference by 32: at each
reference edge a narrow pulse shorts the LC tank and realigns the output to the clean reference.
The tank is kept centred by correlated double sampling: a gated-ring-oscillator TDC measures the
output cycles just after injection and free-running ones through one path, and a digital
correlator, accumulator and second-order sigma-delta modulator drive the fine tune through an
8-bit R-2R DAC and an RC filter. The analog blocks are hand-written transistor netlists on the
kit's devices; the logic is synthesisable SystemVerilog, co-simulated with the transistors in
ngspice.

## Block diagram

```
 ref 100 MHz ─┬─────────────► inj_pulse ──pulse──► osc_core ◄──► coil_pi (pi model, Q 10, centre tap at vdd)
              │  (RC delay      ▲ en                │ outp / outn  3.2 GHz
              │   ~1.9 ns)      │                   ├──► cml_buf ──► 100 fF differential load (ADC clock)
              │                 │                   └──► div_cml2 ─► cml2cmos ─► div_tspc2 x4 ─► div 100 MHz
              │                 │                                     │ clk1.6
              ├────────────────────────────────────────────► edge_gen ◄┘ sel
              │                 │                                │ win: post-injection or free window
              │                 │                             gro_tdc ─── count, ring phase ──┐
              ▼                 │                                                              ▼
   logic (SystemVerilog, 100 MHz): TDC decode · pair correlator (+1 after injection, -1 free) · accumulator
                                   · 2nd-order sigma-delta (MASH 1-1)
              band b4..b0 ──► osc_core          dac d7..d0 ──► dac_r2r8 ── vtune (RC-filtered) ──► osc_core
 bias_beta ── ib_osc, ib_div, ib_buf ──► osc_core, div_cml2, cml_buf
```

The timing of one reference period and every block's ports are in
[docs/architecture.md](docs/architecture.md).

## Results

Every row of the specification's limits (signoff/nepilo.limits.toml), with its figure at each
corner as the last whole `signoff run signoff/nepilo.toml` measured it (misses included), where
the figure comes from (schematic: transistor netlists of circuits/; model; RTL), the status
that signoff gave it and the run that made it. Rows not yet built read 'not measured' and are
on signoff/pending with their reasons. Jitter figures are estimates; the loop's jitter is
deterministic jitter of a noiseless run, never random jitter.

<!-- results: begin -->
<!-- results: end -->

Plots (docs/, made by docs/plots.py from a bench run at tt): the tuning curves of the 32 bands
(docs/tuning_tt.png, schematic, bench `blocks`) and the lock transient with the reference step
(docs/lock_tt.png, transistors, bench `loop`). The datasheet is docs/datasheet.md.

## Use

Needs the tools of this machine's image (ngspice 45, Icarus Verilog, Verilator, Yosys with
read_slang, the IHP SG13G2 kit under $PDK_ROOT) and `signoff`, the project's sign-off command,
which is installed on the image. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every failure is on the pending list, signoff/pending.

- The main job, the closed transistor loop at the typical corner (prints locked,
  dj_pp_ps, spur_dbc and power_mw; about 60 minutes on one core: the DAC deck, the tuning sweep
  of 32 bands, the trim runs, then 320 ns of the whole loop):

      make loop

- The tests (builds everything from source, runs the logic's unit bench and pytest, then
  `signoff run signoff/nepilo.toml` whole; CI runs this):

      make test

`make help` lists the other targets (blocks, detector, plots, results).

## Open items outside the specification's rows
- The loop bench takes about 50 minutes at one corner on one core, against an aim of 20
  (docs/failures/loop-runtime.md); signoff runs the three corners side by side.
- The transistor loop starts from preset codes trimmed to the loop's equilibrium
  (benches/trim.sp): at its 5 kHz bandwidth the loop would need tens of microseconds to trim
  itself, and the transistor run covers 320 ns. The trim is the bench's, not the logic's: a
  band search and the sequencer are not built yet.
- Design questions found while building the blocks are listed in the datasheet.

## Layout of the project
- circuits/: one block a file; circuits/top/ the levels above (divider chain, whole loop).
- benches/: the bench script (benches/nepilo_bench.py, commands `blocks` and `loop`), block
  decks (benches/blocks/), the detector deck, measurement code (benches/measure.py).
- rtl/: the logic; tb/: its unit bench; benches/cosim/: its co-simulation wrapper.
- signoff/: the configuration, the locked limits and the pending list.
- docs/: architecture, datasheet, plots, design failures (docs/failures/).
- tests/: pytest tests of the measurement code.
