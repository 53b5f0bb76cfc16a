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
*                  Miller part moving over corners; the inverter's gate behind xcc1)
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
*   xmn1/xmp1 1u/2u: stage 1 sets the sensitivity. Recorded sweep (slow, an ideal 1.6 GHz
*     differential source at 0.96 V common mode through 1.3 kohm per side, real loads):
*       stage 1 n/p    150 mV diff peak: duty, worst low, idd     400 mV: duty, idd
*       0.5u/1u        81.4 %, 0.52 V (fails), 106 uA             51.7 %, 142 uA
*       1u/2u          53.8 %, 0.06 V, 140 uA                     50.0 %, 168 uA
*       2u/4u          51.3 %, -0.01 V, 164 uA                    49.8 %, 191 uA
*     1u/2u keeps the output rail to rail down to 150 mV at slow (8 dB under the divider's
*     0.39 V) at 24 uA less than 2u/4u and half its gate load on the divider. P = 2 N puts
*     the trip point near vdd/2 (0.62 V at tt, operating point), so that the self-biased
*     stage sits mid-supply.
*   xcc2 cap_cmim 4u x 4u (25 fF), xrf2 rhigh 0.5u x 8.5u: the same bias loop for stage 2
*     (0.6 ns); x swings nearly rail to rail, so 25 fF against stage 2's 3 fF is plenty.
*   xmn2/xmp2 1u/2u: stage 2 squares x (0.08 to 1.13 V at tt) to full swing at the least load.
*   xmn3/xmp3 2u/4.5u, xmn4/xmp4 4u/8u (2 fingers): a taper of about 2 to 2.5 per stage from
*     stage 2 to the load on out, sized for the earlier window generator edge_gen (the first
*     div_tspc2's clk, 3.2 fF, edge_gen's two 3u/1.5u clock inverters, its clk route and
*     synchroniser gates, and the routes to them, about 25 to 30 fF; 20-80 % edges of 31/28 ps
*     at tt, 48/43 ps slow, 23/21 ps fast into it). The load now (edge_gen_div): the first
*     div_tspc2's clk (3.2 fF) and its 10 um route (1.5 fF), edge_gen_div's one clock inverter
*     1u/0.5u (1.5 um of gate) and its 1.5 fF of clk route, the 30 um route to it (4.5 fF), and
*     out's own 1.5 fF: about 15 fF. The stages were not resized for it: rise and fall edges are
*     now 24/21 ps (tt), 39/34 ps (slow), 17/15 ps (fast) (the table below; the stages'
*     current is about 16 to 19 % lower than into edge_gen's load); P:N 2.25 and 2 still
*     balance rise and fall.
*   xcd cap_cmim 2u x 2u (6.3 fF): matches inp's input capacitance at tt (7.3 against 7.1 fF
*     with the wire loads) so that the divider's two outputs see about the same load.
*   xcc1 and xcc2 have their top plate (PLUS) on the inverter inputs g1, g2, xcd on inn; the
*     plates' parasitics are left to extraction (the kit's model has none).
* Estimated wire loads (0.15 fF per um of route, inside the cell): inp, inn 5 um each
*   (0.75 fF); g1, x, g2, y 5 um each (0.75 fF); z 8 um (1.2 fF); out 10 um to the cell's edge
*   (1.5 fF). The routes to div_cml2, div_tspc2 and edge_gen_div belong to the level above.
*
* Measured (schematic, benches/blocks/cml2cmos.sp: a real div_cml2 driven by its tank stand-in,
* a 3.2 GHz differential sine at vdd common mode at the drawn oscillator core's swing, 210.6 mV
* (tt), 223.6 mV (slow), 209.1 mV (fast) peak per side, through half the tank's resistance at
* resonance (233.5, 233, 230 ohm), the real bias_beta into the divider's ibias, with the
* divider's start condition; out loaded as by the level above: a real div_tspc2 (its q, c8,
* with edge_gen_div's c8 inverter as a device), edge_gen_div's first clock inverter 1u/0.5u as
* a device, its clk route and the 30 um route to it; 16 cycles from 4 ns; figures as the deck
* prints them; hand runs in the work tree, 2026-12-21, python3 benches/ngrun.py
* benches/blocks/cml2cmos.sp --corner C --dir build/run/c2c_C, 4.5 to 6.2 CPU s each; in
* brackets the figures this header gave before, from the earlier stand-in, 0.5 V peak per side
* through 100 ohm and an ideal 100 uA, with the same load):
*                                         tt              slow            fast
*   cml2cmos_fout_ghz                     1.600 (1.600)   1.600 (1.600)   1.600 (1.600)
*   cml2cmos_duty_pct (at vdd/2)          50.3 (50.1)     50.3 (49.2)     50.6 (50.6)
*   cml2cmos_low_v (worst cycle minimum)  -0.028 (-0.029) -0.022 (-0.022) -0.029 (-0.031)
*   cml2cmos_high_v (worst cycle maximum) 1.242 (1.246)   1.173 (1.175)   1.303 (1.310)
*   cml2cmos_idd_ua                       170 (173)       138 (141)       206 (207)
*   cml2cmos_delay_ps (inp-inn to out)    184 (182)       280 (284)       112 (111)
*   cml2cmos_trise_ps (out 20-80 %)       24.4 (24.4)     39.6 (39.1)     17.6 (17.1)
*   cml2cmos_tfall_ps                     22.1 (21.2)     36.3 (34.0)     16.0 (15.3)
*   cml2cmos_settle_ns (from t = 0)       1.97 (1.97)     2.70 (2.71)     1.90 (1.90)
*   cml2cmos_vin_mv (input, diff peak)    333 (390)       354 (388)       309 (378)
*   cml2cmos_vtank_mv (stand-in, a side)  210.3           223.4           208.8
*   cml2cmos_edges                        16              16              16
*   Duty 50.26 to 50.58 % over the 16 cycles at every corner (duty_min, duty_max; these runs),
*   out rail to rail. From the earlier stand-in only (not rerun with the present one): the
*   waveform (the same deck writing v(out), v(q1) and the inverter's output, hand runs
*   build/wave/cml2cmos.C, 2026-12-21): out's 16 periods 624.5 to 625.5 ps, q1 (c8) 1250 ps and
*   rail to rail at every corner; against the earlier edge_gen's load (its two 3u/1.5u clock
*   inverters, 3 fF of clk route and 2 fF of synchroniser gates), the present lighter load took
*   16 to 19 % less current and made the edges 19 to 24 % faster. The settling time includes
*   the divider's own start; the first output edge comes at 0.6 to 0.9 ns. With the earlier
*   edge_gen's load and the earlier stand-in (not run again with these): a tank at 2.9 and
*   3.5 GHz (the deck with the drive's frequency changed)
*   gave 1.450 and 1.750 GHz out, duty 49.6/48.6 % (slow) to 50.7/50.6 % (fast), still rail to
*   rail, delay 108 to 301 ps, settling 1.4 to 3.1 ns over the three corners.
* Least input (the recorded sweep's source, 1.6 GHz; rail to rail and duty 40 to 60 %; with the
*   earlier edge_gen's load, not run again): below 50 mV differential peak at tt and fast
*   (50 mV: duty 51.5 %, low 0.02 V at tt), about 150 mV at slow (100 mV fails: low 0.33 V,
*   duty 65 %).
*
* Transistors: 8 MOSFETs (4 inverters), 2 rhigh, 3 cap_cmim.
.subckt cml2cmos inp inn out vdd vss
xcc1 g1 inp cap_cmim w=5u l=5u
xrf1 g1 x vss rhigh w=0.5u l=8.5u b=0
xmn1 x g1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp1 x g1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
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
