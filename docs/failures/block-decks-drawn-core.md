# Block decks: the tank stand-in, cml_buf's band and bias_beta's loads behind the drawn oscillator core

Seen: once osc_core was re-centred on its drawing's extraction (fixed MIM 22.5u x 22.5u a side,
injection coupling caps 41.25u x 55u m=4, 13.64 pF, tail 32 units, 1.35 mA at tt) and the
configurations simulated it as its extraction merged by finger, the block decks still described
the schematic core:
- benches/blocks/div_cml2.sp, cml2cmos.sp, edge_gen_div.sp and benches/detector.sp drove the
  divider with the schematic core's swing, 235.6 / 247.7 / 231.8 mV a side at tt / slow / fast,
  where the drawn core at the loop's new preset bands gives 210.6 / 223.6 / 209.1 mV (about
  10 % less);
- the copy of osc_core's injection network in edge_gen_div.sp and detector.sp had the earlier
  coupling caps, 55u x 55u m=4 (18.2 pF), and its headers gave the bias resistors, rhigh
  0.5u x 1.3u, as 3.5 kohm (sheet resistance times squares), where the kit's model gives
  4.53 kohm;
- benches/blocks/cml_buf.sp ran the oscillator at the schematic core's lock bands (15 / 9 / 23);
  by hand its osc_core is the schematic, whose bands sit higher than the drawn core's, so a
  hand run at the new bands without the extraction would put the tank off 3.2 GHz;
- benches/blocks/bias_beta.sp loaded ib_buf with cml_buf's earlier two tails (456 um of gate)
  and ib_osc with a 36-unit tail, where cml_buf has four tails (528 um) and osc_core 32 units.

Cause: the decks hold stand-ins and copies of other blocks' values (swing, resistance,
injection network, band, tails), and nothing ties those copies to the blocks they copy; they
were not updated with osc_core's drawing nor with cml_buf's four-tail buffer.

Fix (the decks' headers give the details and the runs):
- vtk is the drawn core's steady swing, from osc_core's block deck on the extraction merged by
  finger at band 13 / 7 / 20 and DAC code 154 / 108 / 168, no pulse, from 8.5 ns. rtk, half the
  peak of |Z| across outp-outn with the tail off, was re-measured there: 467.0 / 469.7 /
  463.2 ohm against the earlier 466.9 / 465.8 / 460.3, under 1 % apart, so rtk was kept.
- edge_gen_div and detector: xcip, xcin cap_cmim w=41.25u l=55u m=4; 4.53 kohm in the text.
- cml_buf: band and code of the new preset, vt = vdd code/256; run by hand through
  SIGNOFF_HEADER and SIGNOFF_NETLIST with a cell netlist whose osc_core is the merged
  extraction.
- bias_beta: the loads are cml_buf's four tails and a 32-unit osc_core tail; the currents did
  not move (0.01 %) and the start times moved under 0.005 ns.

Measured after (hand runs, 2026-12-21, tt / slow / fast): detector offset_ps 0.035 / 0.082 /
0.028 (before 0.035 / 0.080 / 0.028), frame code 15 at each; edge_gen_div diff_ps -0.099 /
-0.170 / -0.042 (before -0.099 / -0.170 / -0.028); div_cml2 swing 329.2 / 349.5 / 307.4 mV
(before 335.2 / 355.8 / 312.3); cml_buf swing 0.548 / 0.562 / 0.532 V (before 0.551 / 0.565 /
0.535). Against the real tank (osc_core's block deck on the extraction with div_cml2 and
cml2cmos on it), div_cml2's output read 329.2 / 349.3 / 307.5 mV differential peak and 963.7 /
881.6 / 1044.1 mV common mode, against 329.2 / 349.5 / 307.4 and 963.9 / 881.7 / 1044.3 mV from
the div_cml2 deck with the new stand-in. With the kit's mismatch, 10 samples at tt through
signoff sim: detector offset_ps 0.014 to 0.052 ps (before 0.022 to 0.048).

A second, smaller failure on the way: a hand run of benches/ngrun.py with SIGNOFF_NETLIST given
as a path relative to the project stopped at once with "Could not find include file". The deck
is copied into its run folder and ngspice resolves the include from there. Fix: give
SIGNOFF_HEADER and SIGNOFF_NETLIST as absolute paths.
