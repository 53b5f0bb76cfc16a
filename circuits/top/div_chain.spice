* div_chain -- the divider chain: 3.2 GHz tank to clk1.6 and 800, 400, 200, 100 MHz
*
* A level above the cells (benches .include it as circuits/top/div_chain.spice):
*   div_cml2 (CML divide-by-2, 3.2 -> 1.6 GHz differential)
*   -> cml2cmos (CML to rail-to-rail: clk1.6)
*   -> four div_tspc2 in a row (clk16 -> c8 -> c4 -> c2 -> div).
*
* Ports (in order):
*   inp, inn   in   tank outputs, common mode vdd (div_cml2's inputs)
*   clk16      out  clk1.6, rail to rail (cml2cmos output); also goes to edge_gen_div outside
*                   (its clk: one inverter 1u/0.5u, 1.5 um of gate, and its cw_clk 1.5 fF, plus
*                   the 30 um route of the level above, 4.5 fF)
*   c8         out  800 MHz, first div_tspc2 output
*   c4         out  400 MHz, second stage output
*   c2         out  200 MHz, third stage output
*   div        out  100 MHz, last stage output, to the logic's input bridge
*                   c8, c4, c2 and div are also edge_gen_div's divider state outside: each
*                   loads one small inverter of it (c8 1u/0.5u, the others 0.6u/0.3u) and its
*                   0.75 fF inside, plus 10 um of route in the level above (1.5 fF)
*   ibias      in   div_cml2's reference current from bias_beta (100 uA typical)
*   vdd, vss        supply
*
* Estimated wire loads between the cells (0.15 fF per um of route; each cell keeps its own
* inside): d16p, d16n div_cml2 to cml2cmos 10 um each (1.5 fF); clk16 cml2cmos to the first
* div_tspc2 10 um (1.5 fF; the route to edge_gen_div belongs to the level above); c8, c4, c2
* between abutting div_tspc2 cells 5 um each (0.75 fF); div to the chain's edge 5 um
* (0.75 fF; the route on to the logic's bridge and the routes of c8, c4, c2 and div to
* edge_gen_div belong to the level above).
*
* The TSPC stages free-run from an arbitrary start state; nothing is reset. A deck that runs
* the chain may give `.nodeset v(X.xt1.d)=0` (and xt2..xt4) so that the operating point does
* not need source stepping (the TSPC d nodes float while their clk is low).
*
* Measured (schematic; the chain driven by a 3.2 GHz differential sine at vdd common mode,
* 0.5 V peak per side, through 100 ohm per side, ibias 100 uA from an ideal bench source, div
* loaded by 5 fF for the logic's bridge, start state from .ic v(d16p) = vdd - 50 mV; rising
* edges of every output counted over 60 ns after 20 ns; current over 5 cycles of div;
* with div_cml2 and cml2cmos as they stood on the day, so rerun when either changes; a run of
* 2026-12-18, before edge_gen_div, so the stage outputs carried none of its inverters; not
* rerun since, nor after cml2cmos's first stage went from 1u/2u to 2u/4u on 2026-12-22, which
* took 25 uA more at tt in cml2cmos's own deck):
*                                        tt      slow    fast
*   div frequency (MHz)                  100     100     100    (every stage divides by 2)
*   clk16 duty at vdd/2 (%)              49.3    49.0    49.7
*   supply current, vdd pin (uA)         1004    923     1077   (plus the 100 uA ibias)
*   of which the four div_tspc2 (uA)     29      28      31     (benches/blocks/div_tspc2.sp)
*
* Transistors: div_cml2 15 + cml2cmos 8 + four div_tspc2 44 = 67 MOSFETs (at this writing).
.subckt div_chain inp inn clk16 c8 c4 c2 div ibias vdd vss
xdiv inp inn d16p d16n ibias vdd vss div_cml2
cw_d16p d16p vss 1.5f
cw_d16n d16n vss 1.5f
xc2c d16p d16n clk16 vdd vss cml2cmos
cw_clk16 clk16 vss 1.5f
xt1 clk16 c8 vdd vss div_tspc2
cw_c8 c8 vss 0.75f
xt2 c8 c4 vdd vss div_tspc2
cw_c4 c4 vss 0.75f
xt3 c4 c2 vdd vss div_tspc2
cw_c2 c2 vss 0.75f
xt4 c2 div vdd vss div_tspc2
cw_div div vss 0.75f
.ends div_chain
