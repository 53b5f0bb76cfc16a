* nepilo: the whole 3.2 GHz pulse injection-locked clock multiplier, every analog block
* (a level above the leaves; the benches include it, it is not a cell)
*
* Topology (as the block page of the specification draws it)
*   ref --> inj_pulse_edge --injg--> osc_core (injection switch) <--> coil_pi (centre tap at vdd)
*   tank outp/outn --> cml_buf --> outbp/outbn (the ADC's clock; the bench loads it, 100 fF)
*   tank outp/outn --> div_chain: div_cml2 -> cml2cmos (clk16, 1.6 GHz) -> div_tspc2 x4 -> c8,
*     c4, c2, div (the divider's state; div also to the logic)
*   clk16, c8, c4, c2, div (div_chain), fp, ff, sel (the logic), injg (a tap of the injection
*     switch's gate) --> edge_gen_div --win--> gro_tdc --> q3..q0, p4..p0 (to the logic;
*     dith from the logic dithers the GRO's step once a pair);
*     edge_gen_div --fs--> the logic (the framing sample)
*   Nothing in the window path takes the reference: ref drives inj_pulse_edge only, and the
*     windows are framed by the divider's own state at the frame codes that the logic sets.
*   d7..d0 (from the logic) --> dac_r2r8 --vtune--> osc_core varactors
*   b4..b0 (from the logic) --> osc_core bank;  inj_en (from the logic) --> inj_pulse_edge en
*   bias_beta --> ib_osc (osc_core), ib_div (div_cml2), ib_buf (cml_buf)
* Ports (in order)
*   ref            in   100 MHz reference, rail to rail
*   outbp outbn    out  buffered 3.2 GHz differential clock
*   div            out  100 MHz from the divider chain (for the band search and the reference
*                       watch; also edge_gen_div's state bit 3)
*   inj_en sel     in   from the logic: injection enable, window select (1 = post-injection)
*   b0 .. b4       in   band code from the logic (b4 the MSB, 1 = capacitor in)
*   d0 .. d7       in   DAC code from the logic (d7 the MSB)
*   q0 .. q3       out  GRO TDC count (q0 the LSB); p0 .. p4 out: held ring nodes
*   fp0 .. fp3     in   post-injection frame code from the logic (fp0 the LSB), static while
*                       the loop tunes
*   ff0 .. ff3     in   free frame code from the logic, ff = fp + 12 mod 16 (the logic's
*                       FRAME_M = 12, even, for inj_pulse_edge's pulse about 0.15 ns after the
*                       reference edge: edge_gen_div's header)
*   fs             out  framing sample (win at the last pulse) to the logic
*   dith           in   the GRO's step dither from the logic (a pseudo-random bit that changes
*                       once a pair, between a pair's F and the next P: gro_tdc's header)
*   vdd vss        supply
* Timing (edge_gen_div's and inj_pulse_edge's headers; the logic's rtl/): the pulse comes about
*   0.15 ns after the rising reference edge. The logic reads the TDC at the falling reference
*   edge and changes sel about 40 ps after it, so that a sel = 1 half of the logic's pair runs
*   from the falling edge before a rising edge to the falling edge after it: the post window
*   (the frame code's, four clk1.6 cycles) opens about 0.35 to 1 ns before the rising edge and
*   closes by about 2.3 ns after it, holding the pulse; the free window (ff, 12 cycles later,
*   sel = 0) opens about 6.5 to 7.3 ns after the rising edge and closes by about 9.8 ns,
*   before the next pulse. Each window is read at the falling edge after it.
* Estimated wire loads (0.15 fF per um of route, to vss):
*   cw_outp, cw_outn  35 fF: the tank's routes to cml_buf and div_cml2 and between the coil's
*                     ports and the core, about 230 um a side (the coil sits beside the core;
*                     the buffer and divider at its edge)
*   cw_injg           9 fF: inj_pulse_edge's output stage to the injection switch, 60 um (as
*                     inj_pulse_edge's block deck)
*   cw_injg_eg        4.5 fF: a tap of the switch's gate net to edge_gen_div, 30 um
*                     (edge_gen_div sits by the divider at the tank's edge)
*   cw_win            4.5 fF: edge_gen_div to gro_tdc, 30 um
*   cw_vtune          15 fF: dac_r2r8's filter to the varactors, 100 um
*   cw_ref            15 fF: the reference's route from the pad to inj_pulse_edge, 100 um
*   cw_clk16_eg       4.5 fF: clk1.6 from the divider chain to edge_gen_div, 30 um (as
*                     edge_gen_div's block deck)
*   cw_c8_eg .. cw_div_eg  1.5 fF each: the chain's stage outputs to edge_gen_div, 10 um
*                     (as the block deck)
*   cw_fs             1.5 fF: fs to the cell's edge, 10 um
*   cw_ib_*           7.5 fF each: bias routes, 50 um (these carry DC only)
* Start-up: nothing is reset (the divider chain and edge_gen_div's flip-flops free-run from
*   their start state). The benches give a defined start state (benches/loop.sp's header): the
*   tank, vtune, the CML divider off its balance, the TSPC chain's and edge_gen_div's floating
*   d nodes, edge_gen_div's shift register and its framing one-shot at rest.

.subckt nepilo ref outbp outbn div inj_en sel b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 p0 p1 p2 p3 p4 fp0 fp1 fp2 fp3 ff0 ff1 ff2 ff3 fs dith vdd vss
xbias ib_osc ib_div ib_buf vdd vss bias_beta
xcoil outp outn vdd vss coil_pi
xosc outp outn vtune injg b0 b1 b2 b3 b4 ib_osc vdd vss osc_core
xinj ref inj_en injg vdd vss inj_pulse_edge
xbuf outp outn outbp outbn ib_buf vdd vss cml_buf
xdc outp outn clk16 c8 c4 c2 div ib_div vdd vss div_chain
xeg clk16 c8 c4 c2 div fp0 fp1 fp2 fp3 ff0 ff1 ff2 ff3 sel injg win fs vdd vss edge_gen_div
xtdc win q0 q1 q2 q3 p0 p1 p2 p3 p4 dith vdd vss gro_tdc
xdac d0 d1 d2 d3 d4 d5 d6 d7 vtune vdd vss dac_r2r8
cw_outp outp vss 35f
cw_outn outn vss 35f
cw_injg injg vss 9f
cw_injg_eg injg vss 4.5f
cw_win win vss 4.5f
cw_vtune vtune vss 15f
cw_ref ref vss 15f
cw_clk16_eg clk16 vss 4.5f
cw_c8_eg c8 vss 1.5f
cw_c4_eg c4 vss 1.5f
cw_c2_eg c2 vss 1.5f
cw_div_eg div vss 1.5f
cw_fs fs vss 1.5f
cw_ib_osc ib_osc vss 7.5f
cw_ib_div ib_div vss 7.5f
cw_ib_buf ib_buf vss 7.5f
.ends nepilo
