# Block decks: the tank stand-in at a swing the loop no longer gives, an ideal bias and a linear switch gate

Seen: the decks benches/blocks/div_cml2.sp, benches/blocks/cml2cmos.sp,
benches/blocks/edge_gen_div.sp and benches/detector.sp drove the divider with a 3.2 GHz sine of
0.5 V peak a side through 100 ohm a side, fed div_cml2's ibias from an ideal 100 uA source,
and (edge_gen_div and detector) loaded inj_pulse_edge's pulse with a linear 290 fF for the
injection switch's gate. The loop's tank swings 0.47 to 0.50 V differential peak (about 0.24 V a
side) at its lock bands, bias_beta's ib_div moves from 95 to 112 uA over the corners, and the
switch is a 240u/0.13u NMOS. The model's parameters (edge_gen_div's diff, width0, open1_clk,
fs_delay) and the detector_offset row came from these decks.

Cause: the stand-ins were not changed when osc_core's tail current was cut to about 1.5 mA for
the thin-oxide rating (osc_core's header, device voltages), which took the tank's swing down to
about a quarter of a volt a side, nor when bias_beta went into the loop's circuit.

Fix (the four decks' headers give the details):
- The sine runs at the swing of the loop's tank at the corner, keyed by the header's vdd: 235.6,
  247.7, 231.8 mV a side at tt, slow, fast (copies of benches/blocks/osc_core.sp at the loop's
  band and DAC code, 15/138, 9/137, 23/129, no pulse, the steady differential peak from 8.5 ns:
  0.4712, 0.4955, 0.4636 V).
- Through half the tank's resistance at resonance a side: 233.5, 233, 230 ohm. The resistance is
  the peak of |Z| across outp-outn in an AC analysis of the same copies at their operating point
  with the tail off (osc_core's ibias held at 0 V), so that the pair's negative conductance is
  out: 466.9 ohm at 3.209 GHz (tt), 465.8 at 3.210 GHz (slow), 460.3 at 3.195 GHz (fast). The
  running oscillator's large-signal output resistance, from the drop of its swing under a
  resistor across the tank, read 621 ohm (4 kohm) and 608 ohm (8 kohm) at tt, 628 ohm at slow
  and 601 ohm at fast (4 kohm).
- The real bias_beta from the loads' supply, ib_div into the divider's ibias, its other two
  outputs into their clients' diodes, each route 7.5 fF as in circuits/top/nepilo.spice.
- In edge_gen_div and detector, the injection switch as a device (osc_core's xmi) with its
  channel ends on osc_core's bias network and coupling caps, their tank ends at vdd.
- Each deck prints the swing it gets at the divider's input (vtank_mv, with the deck's prefix):
  within 0.2 % of the source's.

Measured, before and after (hand runs through benches/ngrun.py at the decks' 5 ps steps,
schematic, 2026-12-21; tt / slow / fast):
- detector offset_ps: 0.050 / 0.077 / 0.028 before, 0.035 / 0.080 / 0.028 after; frame code 15
  at every corner both times.
- detector with the kit's mismatch, 10 samples at tt (signoff sim signoff/nepilo.toml detector
  --corner tt): offset_ps 0.022 to 0.048 ps, P narrower than F in every sample, frame code 15
  in each (detector_offset, at most 0.5 ps, met; the clean-clone CI run at 751567e read 0.055
  on the earlier stand-in).
- edge_gen_div diff_ps: -0.112 / -0.169 / -0.025 before, -0.099 / -0.170 / -0.028 after;
  width0_ps within 0.18 ps, open1_clk_ps within 0.12 ps, fs_delay_ps within 0.4 ps. The windows
  open 0.75 and 9.8 ps earlier against the reference at tt and slow, 0.01 ps later at fast (the
  divider chain's delay); the
  pulse comes 0.56, 0.85, 0.31 ps earlier into the real switch than into 290 fF.
- div_cml2 swing_mv: 389.6 / 385.6 / 379.4 before, 335.2 / 355.8 / 312.3 after; idd_ma 0.723 /
  0.666 / 0.769 before, 0.721 / 0.713 / 0.730 after (bias_beta's current).
- cml2cmos: 16 edges of 16 and 1.600 GHz at every corner both times; duty 50.14 / 49.15 / 50.64 %
  before, 50.29 / 50.17 / 50.61 % after; delay 182.0 / 284.0 / 111.1 ps before, 183.2 / 279.4 /
  111.8 ps after.

Check against the real tank: in the copies of osc_core's deck (its real cml_buf and div_cml2
with cml2cmos on the tank), div_cml2's output over six tank cycles from 8.5 ns read 335.5,
355.8, 312.9 mV differential peak and 963.7, 881.2, 1043.9 mV common mode at tt, slow, fast,
against 335.2, 355.8, 312.3 mV and 963.6, 881.3, 1044.1 mV in the div_cml2 deck with the new
stand-in (389.6, 385.6, 379.4 mV with the old one).

Left out by the stand-in: the tank's capacitance, which shunts the harmonics of the divider's
input current that a resistor turns into voltage, and the tank's answer to the injection pulse;
the loop and pull decks hold the real tank.
