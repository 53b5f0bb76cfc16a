* nepilo_div: the whole loop as circuits/top/nepilo.spice, with the divider-framed edge generator
* (edge_gen_div) in edge_gen's place (a level above the leaves; decks include it, it is not a
* cell). Used by the trim deck benches/trim_div.sp; the loop, detector and signoff decks still
* use nepilo (edge_gen).
*
* Topology: as nepilo, except the window path
*   clk16, c8, c4, c2, div (div_chain), fp, ff, sel (the logic), injg (inj_pulse's output, the
*   injection switch's gate) --> edge_gen_div --win--> gro_tdc;  edge_gen_div --fs--> the logic
*   Nothing in the window path takes the reference: ref drives inj_pulse only.
* Ports (in order): nepilo's, then the frame codes and the framing sample
*   ref outbp outbn div inj_en sel b0 .. b4 d0 .. d7 q0 .. q3 p0 .. p4  as nepilo
*   fp0 .. fp3     in   post-injection frame code from the logic (fp0 the LSB), static while
*                       the loop tunes
*   ff0 .. ff3     in   free frame code, ff = fp + M mod 16 (M = 10 with inj_pulse's pulse at
*                       about 1.95 ns after the reference edge; edge_gen_div's header)
*   fs             out  framing sample (win at the last pulse) to the logic's bridge
*   vdd vss             supply
* sel: edge_gen_div takes sel directly (no reference-armed latch), so sel must change when
*   neither selected match is under way; the logic changes it about 40 ps after the falling
*   reference edge (about 5.04 ns after the rising one), inside the interval that
*   edge_gen_div's header allows (m_p has fallen by 1.5 ns, m_f's pair register loads after
*   5.34 ns, with the pulse at about 1.95 ns). With a sel that toggles each reference period
*   the two windows of a pair fall in one reference period: P opening about 0.5 to 1.9 ns after
*   the rising edge of the period whose first half has sel = 1, F about 6.7 to 8.2 ns after it
*   (sel = 0 by then), each four clk1.6 cycles long, F closing by about 10.7 ns, before the next
*   pulse (benches/trim_div.sp); the TDC is read at the falling reference edges.
* Estimated wire loads (0.15 fF per um of route, to vss): nepilo's, and
*   cw_clk16_eg       4.5 fF: clk1.6 from the divider chain to edge_gen_div, 30 um (as the
*                     block deck benches/edge_gen_div.sp)
*   cw_c8_eg .. cw_div_eg  1.5 fF each: the chain's stage outputs to edge_gen_div, 10 um
*                     (as the block deck)
*   cw_injg_eg        4.5 fF: a tap of the switch's gate net to edge_gen_div, 30 um (beside
*                     cw_injg; edge_gen_div sits by the divider at the tank's edge)
*   cw_fs             1.5 fF: fs to the cell's edge, 10 um
*   cw_ref stays nepilo's 15 fF, although the reference now goes to inj_pulse only.
* Start-up: as nepilo (the benches set the tank, the divider chain and vtune); the deck also
*   sets edge_gen_div's framing one-shot at rest (os 0, osb vdd, osr 0), as its block deck.

.subckt nepilo_div ref outbp outbn div inj_en sel b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 p0 p1 p2 p3 p4 fp0 fp1 fp2 fp3 ff0 ff1 ff2 ff3 fs vdd vss
xbias ib_osc ib_div ib_buf vdd vss bias_beta
xcoil outp outn vdd vss coil_pi
xosc outp outn vtune injg b0 b1 b2 b3 b4 ib_osc vdd vss osc_core
xinj ref inj_en injg vdd vss inj_pulse
xbuf outp outn outbp outbn ib_buf vdd vss cml_buf
xdc outp outn clk16 c8 c4 c2 div ib_div vdd vss div_chain
xeg clk16 c8 c4 c2 div fp0 fp1 fp2 fp3 ff0 ff1 ff2 ff3 sel injg win fs vdd vss edge_gen_div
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
cw_clk16_eg clk16 vss 4.5f
cw_c8_eg c8 vss 1.5f
cw_c4_eg c4 vss 1.5f
cw_c2_eg c2 vss 1.5f
cw_div_eg div vss 1.5f
cw_injg_eg injg vss 4.5f
cw_fs fs vss 1.5f
.ends nepilo_div
