* nepilo: the whole 3.2 GHz pulse injection-locked clock multiplier, every analog block
* (a level above the leaves; the benches include it, it is not a cell)
*
* Topology (as the block page of the specification draws it)
*   ref --> inj_pulse --injg--> osc_core (injection switch) <--> coil_pi (centre tap at vdd)
*   tank outp/outn --> cml_buf --> outbp/outbn (the ADC's clock; the bench loads it, 100 fF)
*   tank outp/outn --> div_chain: div_cml2 -> cml2cmos (clk16, 1.6 GHz) -> div_tspc2 x4 -> div
*   clk16, ref, sel --> edge_gen --win--> gro_tdc --> q3..q0, p4..p0 (to the logic)
*   d7..d0 (from the logic) --> dac_r2r8 --vtune--> osc_core varactors
*   b4..b0 (from the logic) --> osc_core bank;  inj_en (from the logic) --> inj_pulse en
*   bias_beta --> ib_osc (osc_core), ib_div (div_cml2), ib_buf (cml_buf)
* Ports (in order)
*   ref            in   100 MHz reference, rail to rail
*   outbp outbn    out  buffered 3.2 GHz differential clock
*   div            out  100 MHz from the divider chain (for the band search; unloaded here but
*                       for its route)
*   inj_en sel     in   from the logic: injection enable, window select
*   b0 .. b4       in   band code from the logic (b4 the MSB, 1 = capacitor in)
*   d0 .. d7       in   DAC code from the logic (d7 the MSB)
*   q0 .. q3       out  GRO TDC count (q0 the LSB); p0 .. p4 out: held ring nodes
*   vdd vss        supply
* Estimated wire loads (0.15 fF per um of route, to vss):
*   cw_outp, cw_outn  35 fF: the tank's routes to cml_buf and div_cml2 and between the coil's
*                     ports and the core, about 230 um a side (the coil sits beside the core;
*                     the buffer and divider at its edge)
*   cw_injg           9 fF: inj_pulse's driver to the injection switch, 60 um
*   cw_win            4.5 fF: edge_gen to gro_tdc, 30 um
*   cw_vtune          15 fF: dac_r2r8's filter to the varactors, 100 um
*   cw_ref            15 fF: the reference's route to inj_pulse and edge_gen, 100 um
*   cw_ib_*           7.5 fF each: bias routes, 50 um (these carry DC only)
* Start-up: the benches set the tank, the divider chain and vtune (see benches/nepilo_bench.py).

.subckt nepilo ref outbp outbn div inj_en sel b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 p0 p1 p2 p3 p4 vdd vss
xbias ib_osc ib_div ib_buf vdd vss bias_beta
xcoil outp outn vdd vss coil_pi
xosc outp outn vtune injg b0 b1 b2 b3 b4 ib_osc vdd vss osc_core
xinj ref inj_en injg vdd vss inj_pulse
xbuf outp outn outbp outbn ib_buf vdd vss cml_buf
xdc outp outn clk16 c8 c4 c2 div ib_div vdd vss div_chain
xeg clk16 ref sel win vdd vss edge_gen
xtdc win q0 q1 q2 q3 p0 p1 p2 p3 p4 vdd vss gro_tdc
xdac d0 d1 d2 d3 d4 d5 d6 d7 vtune vdd vss dac_r2r8
cw_outp outp vss 35f
cw_outn outn vss 35f
cw_injg injg vss 9f
cw_win win vss 4.5f
cw_vtune vtune vss 15f
cw_ref ref vss 15f
cw_ib_osc ib_osc vss 7.5f
cw_ib_div ib_div vss 7.5f
cw_ib_buf ib_buf vss 7.5f
.ends nepilo
