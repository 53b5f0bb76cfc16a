# Nepilo datasheet (first landing: schematic)

3.2 GHz pulse injection-locked LC clock multiplier, 100 MHz reference x 32, IHP SG13G2 1.2 V
CMOS (sg13_lv devices), the sampling clock of a receiver's ADC. Everything here is from
transistor netlists (schematic) in ngspice; nothing is drawn or extracted yet. The rows of the
specification, with their status at every corner, are in the README's table of results; the
open ones are on signoff/pending.

## Top level
`circuits/top/nepilo.spice`, subcircuit `nepilo`:

| port | dir | what |
|---|---|---|
| ref | in | 100 MHz reference, rail to rail |
| outbp, outbn | out | 3.2 GHz differential CML clock into the ADC's 100 fF |
| div | out | 100 MHz from the divider chain |
| inj_en, sel | in | from the logic: injection enable, window select |
| b0..b4 | in | band code (b4 the MSB, 1 = capacitor in, code 0 the highest band) |
| d0..d7 | in | DAC code (d7 the MSB) |
| q0..q3, p0..p4 | out | GRO TDC: 4-bit count, held ring nodes |
| vdd, vss | | 1.2 V supply |

Operating corners (the specification's): tt (1.2 V, 27 C), slow (ss, 1.14 V, 105 C, R and C
worst-case slow), fast (ff, 1.26 V, -40 C, R and C best case).

## How it works
- The LC tank (2.5 nH, Q 10; 5-bit MIM bank; MOS varactors on vtune) runs near 3.2 GHz. At each
  rising reference edge, after an RC delay of about 1.93 ns, inj_pulse drives a 35 to 56 ps
  pulse onto a 240 um NMOS switch that shorts the tank through two 18 pF MIM capacitors: the
  tank's phase is realigned to the reference every period.
- edge_gen frames two windows of three clk1.6 cycles from the same flip-flops: one that holds
  the injection (sel = 1) and one free-running (sel = 0), in alternate periods. The GRO TDC
  (about 50 ps a step at tt) measures both; the logic correlates P - F, integrates it and drives
  the DAC through a MASH 1-1 modulator and an RC filter (194 kHz), so that the injected cycle
  is as long as a free one: the tank is centred on 32 x fref.
- The loop's bandwidth is about 5 kHz (gain shift 8). A transistor run covers 32 reference
  periods, far too short for the loop to trim itself, so the loop bench starts it from preset
  codes: the band and code for 3.2 GHz from the tuning sweep, then the code where P - F = 0
  with injection on (benches/trim.sp), which is the loop's own equilibrium.

## Open design questions found while building the blocks
- Gate stress: the tank swings to about vdd + 0.65 V, so the cross-coupled pair, cml_buf's
  input pair and div_cml2's clock pair see gate voltages up to about 1.9 V, above the 1.2 V
  devices' nominal supply. A thick-oxide or capacitively coupled input is the fix to weigh.
- The injection switch's coupled nodes swing about 0.3 V below vss, forward-biasing its
  junctions slightly each cycle.
- osc_core's bias diode sits at 0.6 to 0.77 V over corners at 100 uA: little headroom for
  bias_beta's PMOS outputs at slow.
- inj_pulse's margins are a few percent at the slow corner (delay, width, peak).
- The closed-loop transistor run takes about half an hour on one core (about 370 MOSFETs and
  the kit's resistor models, about 2.2 ps steps throughout).

## Figures by block and corner
<!-- figures: begin -->
<!-- figures: end -->
