# osc_core: the extracted core simulated several times slower than the schematic

Status: fixed by merging the extraction's fingers (2026-12-21). signoff's extraction is kept
as it is (one transistor a finger, 433 of them); layout/merge_fingers.py writes it again with
the fingers of each device as one instance with m = N (fingers that share model, gate, bulk,
w, l and the drain/source pair in either order: the schematic's 32 instances), and both
configurations simulate that netlist as osc_core's `extracted` (make extract, after make
layout, at every make test). On the core bench at tt (benches/core.sp, hand runs of this
state's drawing, one thread each, 2026-12-21) the merged netlist read fmax 3.13394 GHz and
amplitude 1.05854 V, the raw extraction's figures to every printed digit, in 11.2 CPU s against
50.8 s raw and 9.9 s on the schematic. Two traps of the merge are in its header: fingers
extracted with as = 0 get their four junction values from w as the kit's wrapper computes them,
and the merge keeps one finger's w with m (w = N w with ng = N is another device in the kit's
card). Every device of osc_core is on the plain card (rfmode=0) since the varactors left the RF
card, so signoff's rule that gives rfmode=1 to fingers gated by an RF-card net meets nothing in
this design; the rfmode check that stood beside signoff's extraction (it found 433 of 433
fingers matched to their schematic devices, none on another card) was removed with the
pending row on that rule.

Earlier status (2026-12-20): tried, not kept. The layout, the schematic and signoff/nepilo.toml
went back to the drawing with the fixed MIM at 18.8 um and the schematic core in every bench:
even with the fewer, longer fingers below, a clean-clone CI run with the extraction in every
bench (commit 9abfd2b, 2026-12-20) was still in the model's parameter runs of the loop bench
after 70 minutes (the loop's circuit's trim runs 15 to 21 minutes each under CI's load), about
3 hours a corner in all, beyond CI's time; it was stopped.

Seen: with the drawn core's extraction in every bench (signoff's extraction, capacitance only),
the oscillator deck's 4 ns tuning run (benches/blocks/osc_core.sp, inj=0, tstop 4.0n, tt) took
47 s extracted against 2.6 s with the schematic core (15 s of it without the rfmode=1 fingers),
and the loop's circuit (a 30 ns trim-deck run) 389 s against 133 s. The loop bench would have
taken hours a corner. Hand runs of the same deck on this machine, one thread each, (ngspice 45,
`ngspice -b` timed with /usr/bin/time, osc_core replaced in the cells by the extracted netlist):
36.0 s extracted against 2.2 s schematic, and 54.7 s extracted when run beside another run.

Cause: the extraction writes one transistor a finger: 433 MOSFETs against the schematic's 32
instances. Every finger whose gate is on the tank nets outp/outn runs the kit's NQS RF model
(pspnqs103va, rfmode=1): the varactors' 2 x 10 fingers (rfmode=1 in the schematic too) and the
cross-coupled pair's 2 x 30 (signoff gives rfmode=1 to every gate on a net that an rfmode=1
device also gates; a known tool behaviour, the pending row tool_pex_rfmode). An NQS finger
costs about 0.5 s of the oscillator deck (an extraction with the new pair and varactors: 24.9 s
with its 28 NQS fingers, 11.2 s with rfmode removed from them, hand runs), a plain one about
0.03 s.

Fix: the devices drawn with fewer, longer fingers (layout/osc_core.py; circuits/osc_core.spice
with the same ng, and there the reasons: gate resistance, varactor Q, the injection gate's RC):
- pair xm1/xm2 60u/0.13u: ng 30 -> 10 (fingers 2 -> 6 um), gate contacted at the source end;
- varactors xv1/xv2 20u/0.25u: ng 10 -> 4 (2 -> 5 um);
- injection switch xmi 240u/0.13u: ng 120 -> 40 (2 -> 6 um), gate contacted at both ends;
- band switch units 12u/0.13u: ng 4 -> 2 (3 -> 6 um), the bank 1.5 um wider a side, its bias
  resistors in two columns instead of three;
- tail units and inverters unchanged (one finger each already).
The shorter injection switch (20.7 um instead of 61.5) moves everything above it down; xcib is
redrawn 9 x 25 um (same area) in the strip beside the outp port, and the block is 18 um lower.
The fixed MIM xcfix is re-centred, 15.2 -> 16.1 um square, because the tank lost wiring
(fmin at fast rose to 3.107 GHz with 15.2 um, 13 MHz from its row).

Figures (extracted layout; signoff run of signoff/osc_core.toml in the work tree, 2026-12-19
before, 2026-12-20 after; fmin from benches/core.sp copied with band code 31 and the DAC at
code 0, hand runs on the extracted netlists):

| | before | after |
|---|---|---|
| extracted MOSFETs | 433 | 239 |
| of them NQS (rfmode=1) | 80 | 28 |
| oscillator deck, tt, extracted, the two run side by side | 54.7 s | 27.4 s |
| the same, single runs at other times | 36.0 s | 19.9 s (xcfix 15.2 um), 25.1 s |
| oscillator deck, tt, schematic, the two run side by side | 3.5 s | 3.9 s |
| core bench (benches/core.sp, 15 ns), fmin at fast | 187 s | 116 s |
| core_fmax tt / slow / fast | 3.467 / 3.396 / 3.539 GHz | 3.447 / 3.367 / 3.530 GHz |
| fmin at fast (band 31, DAC code 0) | 3.057 GHz | 3.053 GHz |
| fmin at tt / slow | | 2.955 / 2.862 GHz |
| wiring capacitance, all | 1084 fF | 1009 fF |
| on outp / outn | 104.2 / 104.5 fF | 90.2 / 90.3 fF |
| on pi / ni | 204.1 / 204.0 fF | 174.7 / 171.0 fF |
| injection gate's wiring | 56.7 fF | 24.4 fF |
| area | 38 105 um2 | 35 372 um2 |
| xcfix | 15.2 um | 16.1 um |

DRC 0 errors (the kit's KLayout deck) and LVS matched (netgen) after the change. With xcfix
left at 15.2 um the new fingers gave fmax 3.456 GHz at slow and fmin 3.107 GHz at fast; 16.1 um
gave 3.367 and 3.053 (margins of 87 and 67 MHz, like the 116 and 63 MHz before). The oscillator
deck's frequency at band 16, vtune 0.6 V, tt, extracted: 3.175 GHz before, 3.161 GHz after.
