* cml2cmos -- CML to CMOS converter: div_cml2's 1.6 GHz output to clk1.6, rail to rail
*
* Topology: two AC-coupled, self-biased CMOS inverters, then two plain inverters.
*   inp --||-- g1 --[inv 1]-- x --||-- g2 --[inv 2]-- y --[inv 3]-- z --[inv 4]-- out
*         xcc1   |            |  xcc2  |             |
*                +---xrf1-----+        +----xrf2-----+
*   inn --|| xcd -- vss  (dummy: gives inn the load that inp sees)
*   Each coupling capacitor blocks the divider's common mode (about 0.96 V, far above an
*   inverter's trip point near vdd/2); each rhigh feedback resistor from an inverter's output to
*   its input carries no mean current, so the input sits at that inverter's own trip point at
*   every corner and the 1.6 GHz input swings around it: the duty cycle does not depend on
*   the P/N ratio's corner drift. Stage 2 re-centres stage 1's output the same way, so a
*   residual offset of stage 1 does not reach the output. Stages 3 and 4 taper up to the load.
*   out is in phase with inp (four inversions). Only inp is converted; the pair's two sides
*   are complementary, so the output crossing follows the differential crossing.
*   With no input the four stages rest at the trip point (out near vdd/2); nothing to start.
*
* Ports (in order):
*   inp, inn  in   div_cml2's outp and outn: 1.6 GHz CML, common mode about 0.96 V, about
*                  0.4 V differential peak, behind its 1.3 kohm rppd loads; input capacitance
*                  inp 7.3 fF, inn 7.1 fF (tt; 5.8/7.7 fF slow, 9.4/6.5 fF fast, with inp's
*                  Miller part moving over corners; the inverter's gate behind xcc1), measured
*                  with the earlier 1u/2u stage 1; with 2u/4u inp's is larger by about 2.5 fF
*                  (an estimate: the gate's 3 fF more behind xcc1), not measured again
*   out       out  clk1.6, rail to rail: the first div_tspc2's clk and edge_gen_div's clk
*                  (one inverter 1u/0.5u, 1.5 um of gate, and its 1.5 fF of clk route)
*   vdd, vss       supply
*
* Sizes and why (l = 0.13u, the minimum, for every MOSFET, for speed):
*   xcc1 cap_cmim 5u x 5u (38 fF): against stage 1's gate (about 3 fF) it passes 0.9 of the
*     input, and with xrf1 it sets the bias's time constant (below). A first cut with 7u x 7u
*     and a 17u rhigh (34u in stage 2) took 5.3 ns at slow to bring the duty within 45 to
*     55 % (failure note "cml2cmos: slow settling of the coupling bias").
*   xrf1 rhigh w 0.5u l 8.5u (25 kohm at the typical sheet, 32 and 19 kohm at wcs and bcs):
*     Rf*Cc = 1.0 ns, made shorter still by the inverter's gain (Miller); the stage's
*     high-pass corner, from Cc and Rf/(1+A), is estimated at a few hundred MHz, far below
*     1.45 GHz. Its load on x (25 kohm) is
*     small against the inverter's output resistance.
*   xmn1/xmp1 2u/4u: stage 1 sets the sensitivity. Recorded sweep (slow, an ideal 1.6 GHz
*     differential source at 0.96 V common mode through 1.3 kohm per side, real loads, with the
*     earlier edge_gen's load):
*       stage 1 n/p    150 mV diff peak: duty, worst low, idd     400 mV: duty, idd
*       0.5u/1u        81.4 %, 0.52 V (fails), 106 uA             51.7 %, 142 uA
*       1u/2u          53.8 %, 0.06 V, 140 uA                     50.0 %, 168 uA
*       2u/4u          51.3 %, -0.01 V, 164 uA                    49.8 %, 191 uA
*     The block was first sized 1u/2u, for 24 uA less and half the gate load on the divider.
*     Over process, supply and temperature that lacked margin: at ss, 1.14 V, -40 C, with the
*     real tank, its pulse and the divider (the pull deck, benches/pull.sp, at that point's band 8,
*     code 116), x swung only 0.38 to 0.79 V and y 0.40 to 0.76 V. The divider's half cycle
*     that the pulse shortens then left clk1.6 short of vdd/2, and clk1.6 lost one cycle after
*     every pulse: a 1254 ps period, while div_cml2's output kept every cycle. The framing rule
*     and the detector then count a window one cycle long.
*     - With 2u/4u in stage 1, the same run keeps every clk1.6 cycle (periods 517 to 732 ps,
*       none long), y swings 0.27 to 0.87 V.
*     - With stage 2 alone at 2u/4u (xcc2 6u x 6u) it also kept them, y 0.35 to 0.78 V.
*     - Stage 2 coupled directly to x (no xcc2, xrf2) still lost them.
*     (Hand runs, 2026-12-22, the pull deck of the PVT sweep's point with the block's variants.)
*     At the three corners 2u/4u takes 23 to 39 uA more, 2.5 % off the divider's swing, and 12 to
*     13 % off the delay (the table below). P = 2 N puts the trip point near vdd/2 (0.62 V at
*     tt, operating point), so that the self-biased stage sits mid-supply.
*   xcc2 cap_cmim 4u x 4u (25 fF), xrf2 rhigh 0.5u x 8.5u: the same bias loop for stage 2
*     (0.6 ns); 25 fF against stage 2's 3 fF passes about 0.9 of x.
*   xmn2/xmp2 1u/2u: stage 2 squares x to full swing at the least load (x, y: about 0.08 to
*     1.13 V at tt with the earlier 1u/2u stage 1; at ss, 1.14 V, -40 C, not rail to rail: above).
*   xmn3/xmp3 2u/4.5u, xmn4/xmp4 4u/8u (2 fingers): a taper of about 2 to 2.5 per stage from
*     stage 2 to the load on out, sized for the earlier window generator edge_gen (the first
*     div_tspc2's clk, 3.2 fF, edge_gen's two 3u/1.5u clock inverters, its clk route and
*     synchroniser gates, and the routes to them, about 25 to 30 fF; 20-80 % edges of 31/28 ps
*     at tt, 48/43 ps slow, 23/21 ps fast into it). The load now (edge_gen_div): the first
*     div_tspc2's clk (3.2 fF) and its 10 um route (1.5 fF), edge_gen_div's one clock inverter
*     1u/0.5u (1.5 um of gate) and its 1.5 fF of clk route, the 30 um route to it (4.5 fF), and
*     out's own 1.5 fF: about 15 fF. The stages were not resized for it: rise and fall edges are
*     23/21 ps (tt), 35/32 ps (slow), 17/15 ps (fast) (the table below); P:N 2.25 and 2 still
*     balance rise and fall.
*   xcd cap_cmim 2u x 2u (6.3 fF): matched inp's input capacitance at tt (7.3 against 7.1 fF
*     with the wire loads) with the earlier 1u/2u stage 1, so that the divider's two outputs saw
*     about the same load; not resized for 2u/4u (inp about 2.5 fF more, an estimate: about
*     3 ps of skew between the divider's outputs through its 1.3 kohm loads; only inp is
*     converted).
*   xcc1 and xcc2 have their top plate (PLUS) on the inverter inputs g1, g2, xcd on inn; the
*     plates' parasitics are left to extraction (the kit's model has none).
* Estimated wire loads (0.15 fF per um of route, inside the cell): inp, inn 5 um each
*   (0.75 fF); g1, x, g2, y 5 um each (0.75 fF); z 8 um (1.2 fF); out 10 um to the cell's edge
*   (1.5 fF). The routes to div_cml2, div_tspc2 and edge_gen_div belong to the level above.
*
* Measured (schematic, benches/blocks/cml2cmos.sp: a real div_cml2 driven by its tank stand-in,
* a 3.2 GHz differential sine at vdd common mode at the drawn oscillator core's swing with
* bias_beta's temperature-compensated current, 207.7 mV (tt), 176.6 mV (slow), 243.1 mV (fast)
* peak per side, through half the tank's resistance at resonance (233.5, 233, 230 ohm), the real
* bias_beta into the divider's ibias, with the divider's start condition; out loaded as by the
* level above: a real div_tspc2 (its q, c8, with edge_gen_div's c8 inverter as a device),
* edge_gen_div's first clock inverter 1u/0.5u as a device, its clk route and the 30 um route to
* it; 16 cycles from 4 ns; figures as the deck prints them; hand runs, 2026-12-22, python3
* benches/ngrun.py benches/blocks/cml2cmos.sp --corner C --dir build/run/c2c_C; in brackets the
* same deck with the earlier 1u/2u stage 1):
*                                         tt              slow            fast
*   cml2cmos_fout_ghz                     1.600 (1.600)   1.600 (1.600)   1.600 (1.600)
*   cml2cmos_duty_pct (at vdd/2)          50.2 (50.3)     50.1 (50.7)     50.3 (50.4)
*   cml2cmos_low_v (worst cycle minimum)  -0.033 (-0.028) -0.027 (-0.018) -0.033 (-0.031)
*   cml2cmos_high_v (worst cycle maximum) 1.250 (1.242)   1.179 (1.166)   1.310 (1.306)
*   cml2cmos_idd_ua                       195 (170)       155 (133)       246 (206)
*   cml2cmos_delay_ps (inp-inn to out)    162 (184)       259 (296)       95 (108)
*   cml2cmos_trise_ps (out 20-80 %)       22.9 (24.5)     35.4 (45.5)     16.7 (17.2)
*   cml2cmos_tfall_ps                     20.6 (22.1)     32.2 (42.6)     15.0 (15.6)
*   cml2cmos_settle_ns (from t = 0)       1.95 (1.98)     2.69 (2.72)     1.89 (1.90)
*   cml2cmos_vin_mv (input, diff peak)    320 (328)       283 (291)       350 (354)
*   cml2cmos_vtank_mv (stand-in, a side)  207.4           176.4           242.8
*   cml2cmos_edges                        16              16              16
*   Duty 50.10 to 50.29 % over the 16 cycles at every corner (duty_min, duty_max; these runs),
*   out rail to rail. From the earlier stand-in only (0.5 V peak per side through 100 ohm, an
*   ideal 100 uA) and the earlier 1u/2u stage 1 (not rerun with the present ones): the
*   waveform (the same deck writing v(out), v(q1) and the inverter's output, hand runs
*   build/wave/cml2cmos.C, 2026-12-21): out's 16 periods 624.5 to 625.5 ps, q1 (c8) 1250 ps and
*   rail to rail at every corner. The settling time includes the divider's own start; the first
*   output edge comes at 0.6 to 0.9 ns. With the earlier edge_gen's load and the earlier
*   stand-in (not run again with these): a tank at 2.9 and 3.5 GHz (the deck with the drive's
*   frequency changed) gave 1.450 and 1.750 GHz out, duty 49.6/48.6 % (slow) to 50.7/50.6 %
*   (fast), still rail to rail, delay 108 to 301 ps, settling 1.4 to 3.1 ns over the three
*   corners.
* Least input (the recorded sweep's source, 1.6 GHz; rail to rail and duty 40 to 60 %; with the
*   earlier edge_gen's load and the earlier 1u/2u stage 1, not run again): below 50 mV differential peak at tt and fast
*   (50 mV: duty 51.5 %, low 0.02 V at tt), about 150 mV at slow (100 mV fails: low 0.33 V,
*   duty 65 %).
*
* Transistors: 8 MOSFETs (4 inverters), 2 rhigh, 3 cap_cmim.
.subckt cml2cmos inp inn out vdd vss
xcc1 g1 inp cap_cmim w=5u l=5u
xrf1 g1 x vss rhigh w=0.5u l=8.5u b=0
xmn1 x g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp1 x g1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xcc2 g2 x cap_cmim w=4u l=4u
xrf2 g2 y vss rhigh w=0.5u l=8.5u b=0
xmn2 y g2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp2 y g2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn3 z y vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp3 z y vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xmn4 out z vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp4 out z vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xcd inn vss cap_cmim w=2u l=2u
cw_inp inp vss 0.75f
cw_inn inn vss 0.75f
cw_g1 g1 vss 0.75f
cw_x x vss 0.75f
cw_g2 g2 vss 0.75f
cw_y y vss 0.75f
cw_z z vss 1.2f
cw_out out vss 1.5f
.ends cml2cmos
