* edge_gen -- window generator of the correlated double sampling: frames one post-injection
* (sel = 1) or one free-running (sel = 0) window of three clk1.6 cycles for the GRO TDC
*
* Topology (every flip-flop samples on the falling edge of clk, through an inverter):
*   ref -> inverter -> refn ─┐
*                            NOR-input static master-slave flip-flop (synchroniser): a = ref and not e
*   e ───────────────────────┘   a -> b -> c -> d -> e: four TSPC flip-flops (arm chain, clock cka)
*   sel -> inverter -> TSPC n-latch clocked by a (transparent while a is high) -> sq
*   a, e -> identical two-inverter buffers -> ab, eb -> transmission-gate mux: m = sq ? ab : eb
*   m -> r1 -> r2 -> r3 -> r4: four TSPC flip-flops (retiming chain, clock ckr)
*   win = r1 and not r4 = NOR(r1n, r4)
*   The TSPC flip-flops invert, so the chains carry alternate polarities (bn, c, dn, e and
*   r1n, r2, r3n, r4). One reference edge makes a high for five cycles (until e is seen high),
*   e high four cycles later for five cycles, and a cannot rise again while e is high; both
*   chains are low again 13 cycles after the arming edge (8.1 ns), before the next reference
*   edge. sel = 1: m = a, win from 1 to 4 cycles after a rose; sel = 0: m = e, win from 5 to 8
*   cycles after a rose. Both windows are opened by r1 and closed by r4 on clk1.6 edges, so
*   the select path enters neither width: their difference is what the CDS subtracts.
*   Two clock inverters (cka, ckr) keep the arm chain's switching off the retiming chain's
*   clock; the synchroniser takes ckn from clk itself (4 gates, 1.7 um).
*
* Ports (in order):
*   clk   in   clk1.6, 1.6 GHz rail to rail from cml2cmos (about 11 fF: two clock inverters
*             and the synchroniser's ckn gates, plus cw_clk)
*   ref   in   100 MHz reference, rail to rail; the window is armed on its rising edge
*   sel   in   from the logic (changes on the falling reference edge), through its own inverter:
*             1 = post-injection window, 0 = free window
*   win   out  the window, high for three clk1.6 cycles; drives the gro_tdc win input
*   vdd, vss  supply
*   Optional parameters (defaults are the design; an instance with the ports alone is it):
*   rwn2, rwn3, rwp3, rwp2 the output and precharge sizes of r1 (and rwn2, rwn3, rwp3 of r4);
*   wpw, wnw1, wnw2 the NOR.
*
* Sizes (every device l = 0.13u, the minimum: this is logic at 1.6 GHz and its mismatch does
* not enter the window difference):
*   TSPC flip-flop (edge_gen_dff): stage 1 PMOS 0.8u (two in series pull x up, against one
*     0.3u NMOS), precharge 0.3u, stage 2 NMOS 0.8u (two in series must discharge y early in
*     the clock-high phase), stage 3 PMOS 0.8u and NMOS 0.3u (they drive the next flip-flop's
*     1.1 um of input gate and 10 um of route). The topology of div_tspc2's flip-flop, with
*     its stage-3 order (clocked NMOS next to the output), which the project's failure notes
*     record for floating y ("floating y pulled down by the falling d").
*   r1 and r4: stage 2 NMOS 1.2u, stage 3 NMOS 1.0u, PMOS 1.5u: they make the window edges and
*     drive the NOR (r1n: 3 um of gate plus r2; r4: 2.6 um), so the win edges stay steep.
*     r1's precharge device 1u: its y must be at the rail at the sampling edge whether m
*     arrived early (from eb) or late (from ab, after the latch); with 0.3u, y stood 50 mV low
*     for sel = 1 at slow and that window came out 1.4 ps narrower (the project's failure
*     notes, "the sel=1 window came out narrower at slow").
*   Synchroniser (edge_gen_dffnor): clocked NOR 0.6u PMOS (three in series) / 0.3u NMOS;
*     slave 0.8u / 0.5u; hold loops 0.3u / 0.15u to 0.3u, weaker than the paths they hold so
*     that a new value overwrites them; the slave drives a into b, the ab buffer and the sel
*     latch's clock only (about 2.6 um of gate and 15 um of route).
*   ab, eb buffers: 0.6u/0.3u then 1.2u/0.6u, the same for both, so that both mux inputs are
*     driven statically with equal strength; each drives only its mux gate.
*   sel latch (edge_gen_latn) 0.5u/0.3u: holds sq for one reference period; it is clocked by a,
*     not ab, so that sq has switched before ab rises and m follows ab as it follows eb.
*   mux transmission gates 0.3u NMOS / 0.5u PMOS: m is 1.5 fF of route plus r1's 1.1 um of
*     input gate; at slow m crosses half swing 320 ps (sel = 1) and 346 ps (sel = 0) before
*     r1's sampling edge (waveform run of the block deck).
*   Clock inverters 3u/1.5u: cka drives the synchroniser's ck (1.7 um of gate) and four TSPC
*     clocks (2.2 um each), 10.5 um of gate with 30 um of route; ckr drives r1..r4 (4.0, 2.2,
*     2.2 and 3.3 um), 11.7 um with 25 um of route. PMOS twice the NMOS for equal edges; the
*     cml2cmos characterisation deck loads clk1.6 with these two inverters.
*   Input inverters: ref 0.6u/0.3u (loads: the NOR input, 0.9 um); sel 0.5u/0.3u (the latch).
*   NOR: series PMOS 2u each (two in series pull win up into the gro_tdc input, 3 um of gate
*     plus route); NMOS 1u (r1n: holds win low before the window) and 0.6u (r4: makes the
*     closing edge).
* Estimated wire loads (0.15 fF per um of route): clk 20 um (cw_clk 3 fF), cka 30 um (4.5 fF),
*   ckr 25 um (3.75 fF), a and e 15 um each (2.25 fF), ab, eb, m, r1n, r4 10 um each
*   (1.5 fF), win 20 um to the cell's edge (3 fF; the route on to gro_tdc belongs to the level
*   above).
*
* Start: nothing is reset and no initial condition or .nodeset is needed inside the block.
*   The flip-flops start from whatever the operating point gives; with the clock running and
*   ref low they are flushed within a few cycles, but a reference edge 1.5 ns after t = 0 was
*   still framed wrongly (see 2. below): the level above should let the clock run with ref
*   low for about 3 ns and not use the first period (the decks here do so).
*
* Transistors: 126 MOSFETs (synchroniser 22, eight TSPC flip-flops 72, sel latch 6, buffers
*   and inverters 18, mux 4, NOR 4).
*
* Simulated (schematic, with the estimated wire loads):
* 1. Block deck (characterisation deck of edge_gen: ideal 1.6 GHz clock with 30 ps edges
*    through 200 ohm, ref through 50 ohm, sel alternating through 1 kohm, 10 fF on win for the
*    gro_tdc input; ref's edge 32 ps before a falling clk edge; figures from four periods):
*                                         tt        slow      fast
*      sel = 1 window width (ps)          1911.92   1928.32   1903.13
*      sel = 0 window width (ps)          1911.85   1928.33   1903.06
*      sel = 1 minus sel = 0 (ps)         0.07      -0.01     0.07
*      ref edge to sel = 1 opening (ps)   1462      1529      1415
*      ref edge to sel = 0 opening (ps)   3962      4028      3915   (4 cycles later)
*      r4 low to the next ref edge (ps)   1128      1097      1149   (everything is low)
*      highest win outside windows (mV)   34        31        39
*      lowest win inside, below vdd (mV)  18        47        10
*      supply current (uA)                170       158       184
*    The widths exceed three cycles (1875 ps) by 29 to 53 ps: the closing edge (r4 rising,
*    then the NOR's NMOS) is slower than the opening edge (r1n falling, then the NOR's series
*    PMOS). This is common to both windows; the difference is what the CDS uses.
* 2. Reference phase sweep (the block deck's sources, sel held at 1, the reference period
*    12 clk cycles plus 20 ps so that its edge slides 20 ps a period against the clock, ten
*    measured periods, clk falling 144 ps down to -36 ps after the ref edge; slow once more
*    from 264 ps down to 84 ps). The reference is captured on the first falling clk edge that
*    comes at least t_s after it (t_s the synchroniser's aperture, within 20 ps); the window
*    opens one cycle after that edge plus the retiming delay D (falling clk at the pin to
*    win at half swing, through r1 and the NOR):
*                                         tt        slow      fast
*      t_s (ps)                           124..144  184..203  84..104
*      D (ps)                             176       243       129
*      sel = 1 opening, over all phases   925..1570 1051..1696 837..1482   (ps after ref)
*      sel = 1 closing, over all phases   2836..3482 2979..3624 2740..3386
*      free window closing, latest (ps)   5982      6125      5885
*    Against the injection instant (1.9 to 2.0 ns at typical, 1.5 to 2.4 ns over corners):
*    at tt the window opens at least 330 ps before and closes at least 836 ps after it; at
*    slow it closes at least 579 ps after 2.4 ns; at fast it opens only 18 ps before
*    1.5 ns: 150 ps of margin there needs an injection at 1.63 ns or later at fast.
*    Near the aperture the synchroniser resolves late, and at slow that reaches the sel = 1
*    opening: 0.3, 0.5, 0.7 and 4.7 ps late with the clk edge 80, 60, 40 and 20 ps beyond
*    the aperture's edge (fast: within 0.1 ps down to 20 ps; tt not resolved). The sel = 0
*    window does not see it (e is four cycles later), so in the loop the reference edge should
*    come at least 80 ps after the aperture (0.3 ps there) at slow; the detector deck keeps it
*    more than 250 ps away at every corner.
*    The sweeps' first period (its reference edge 1.5 ns after t = 0, clock running from
*    t = 0) framed a short window (650 ps): it is start-up and is not counted above.
* 3. Detector deck (the specification's detector figure: a 3.2 GHz sine through 100 ohm per
*    side into the divider chain, its clk1.6 into this block, win into the real gro_tdc; one
*    sel = 1 and one sel = 0 window; no mismatch):
*                                         tt        slow      fast
*      offset_ps                          0.068     0.033     0.050
*      width_sel1_ps                      1912.717  1928.745  1903.362
*      width_sel0_ps                      1912.649  1928.712  1903.312
*    With the kit's mismatch, 10 samples at tt (bench "detector" through signoff, seeds 1 to
*    10): offset_ps 0.048 to 0.063 (0.061 0.056 0.053 0.048 0.052 0.059 0.052 0.063 0.052
*    0.061), limit 0.5; the widths move together from 1906.8 to 1917.9 ps (sigma 4.1 ps), the
*    sel = 1 opening from 1231 to 1246 ps after ref. Slow and fast were not run with mismatch.
.subckt edge_gen clk ref sel win vdd vss rwn2=1.2u rwn3=1u rwp3=1.5u rwp2=1u wpw=2u wnw1=1u wnw2=0.6u

* ---- flip-flop and latch cells used below ---------------------------------------------------
* positive-edge TSPC flip-flop, 9 transistors, inverting: q = not(d) after each rising ck;
* stage 3 has its clocked NMOS on top (next to q), so that a falling q couples into the driven
* clock line and not into the floating-high y
.subckt edge_gen_dff d q ck vdd vss wn2=0.8u wn3=0.3u wp3=0.8u wp2=0.3u
xp1 s1 d vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp2 x ck s1 vdd sg13_lv_pmos w=0.8u l=0.13u
xn1 x d vss vss sg13_lv_nmos w=0.3u l=0.13u
xp3 y ck vdd vdd sg13_lv_pmos w={wp2} l=0.13u
xn2 y x s2 vss sg13_lv_nmos w={wn2} l=0.13u
xn3 s2 ck vss vss sg13_lv_nmos w={wn2} l=0.13u
xp4 q y vdd vdd sg13_lv_pmos w={wp3} l=0.13u
xn4 q ck s3 vss sg13_lv_nmos w={wn3} l=0.13u
xn5 s3 y vss vss sg13_lv_nmos w={wn3} l=0.13u
.ends edge_gen_dff

* static master-slave flip-flop with a NOR input, 22 transistors: q = not(u or v) after each
* rising ck (ckn = not ck). Master and slave hold in cross-coupled pairs, so a late input is
* regenerated to a rail: this is the synchroniser of the asynchronous ref.
.subckt edge_gen_dffnor u v q ck ckn vdd vss
* master: clocked NOR, transparent while ck is low
xp1 s1 u vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 s2 v s1 vdd sg13_lv_pmos w=0.6u l=0.13u
xp3 mm ck s2 vdd sg13_lv_pmos w=0.6u l=0.13u
xn1 mm ckn s3 vss sg13_lv_nmos w=0.3u l=0.13u
xn2 s3 u vss vss sg13_lv_nmos w=0.3u l=0.13u
xn3 s3 v vss vss sg13_lv_nmos w=0.3u l=0.13u
* master hold: inverter mm -> mn, clocked inverter mn -> mm while ck is high
xp4 mn mm vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn4 mn mm vss vss sg13_lv_nmos w=0.3u l=0.13u
xp5 s4 mn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp6 mm ckn s4 vdd sg13_lv_pmos w=0.3u l=0.13u
xn5 mm ck s5 vss sg13_lv_nmos w=0.3u l=0.13u
xn6 s5 mn vss vss sg13_lv_nmos w=0.3u l=0.13u
* slave: clocked inverter mn -> q, transparent while ck is high
xp7 s6 mn vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp8 q ckn s6 vdd sg13_lv_pmos w=0.8u l=0.13u
xn7 q ck s7 vss sg13_lv_nmos w=0.5u l=0.13u
xn8 s7 mn vss vss sg13_lv_nmos w=0.5u l=0.13u
* slave hold: inverter q -> qn, clocked inverter qn -> q while ck is low
xp9 qn q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn9 qn q vss vss sg13_lv_nmos w=0.15u l=0.13u
xp10 s8 qn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp11 q ck s8 vdd sg13_lv_pmos w=0.3u l=0.13u
xn10 q ckn s9 vss sg13_lv_nmos w=0.3u l=0.13u
xn11 s9 qn vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends edge_gen_dffnor

* TSPC n-latch, 6 transistors, non-inverting: q follows d while ck is high, holds while ck is low
.subckt edge_gen_latn d q ck vdd vss
xp1 x d vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn1 x ck s1 vss sg13_lv_nmos w=0.3u l=0.13u
xn2 s1 d vss vss sg13_lv_nmos w=0.3u l=0.13u
xp2 q x vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn3 q ck s2 vss sg13_lv_nmos w=0.3u l=0.13u
xn4 s2 x vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends edge_gen_latn

* ---- input inverters ---------------------------------------------------------------------------
xpir refn ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnir refn ref vss vss sg13_lv_nmos w=0.3u l=0.13u
xpis seln sel vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnis seln sel vss vss sg13_lv_nmos w=0.3u l=0.13u
* clock buffers: cka for the arm chain a..e, ckr for the retiming chain r1..r4
xpca cka clk vdd vdd sg13_lv_pmos w=3u l=0.13u
xnca cka clk vss vss sg13_lv_nmos w=1.5u l=0.13u
xpcr ckr clk vdd vdd sg13_lv_pmos w=3u l=0.13u
xncr ckr clk vss vss sg13_lv_nmos w=1.5u l=0.13u

* ---- arm chain: a = ref and not e, retimed; b..e = a delayed 1..4 cycles ---------------------
xfa refn e a cka clk vdd vss edge_gen_dffnor
xfb a bn cka vdd vss edge_gen_dff
xfc bn c cka vdd vss edge_gen_dff
xfd c dn cka vdd vss edge_gen_dff
xfe dn e cka vdd vss edge_gen_dff

* ---- select: sel captured while a is high (sq), then m = sq ? ab : eb -----------------------
* ab, eb: a and e each through the same two-inverter buffer, so that both mux inputs are
* static, equally strong and at their rails long before r1 samples m
xpa1 an a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna1 an a vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa2 ab an vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xna2 ab an vss vss sg13_lv_nmos w=0.6u l=0.13u
xpe1 en e vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xne1 en e vss vss sg13_lv_nmos w=0.3u l=0.13u
xpe2 eb en vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xne2 eb en vss vss sg13_lv_nmos w=0.6u l=0.13u
* the latch is clocked by a itself, so that sq has settled before ab rises
xls seln sqn a vdd vss edge_gen_latn
xpsq sq sqn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnsq sq sqn vss vss sg13_lv_nmos w=0.3u l=0.13u
xnta m sq ab vss sg13_lv_nmos w=0.3u l=0.13u
xpta m sqn ab vdd sg13_lv_pmos w=0.5u l=0.13u
xnte m sqn eb vss sg13_lv_nmos w=0.3u l=0.13u
xpte m sq eb vdd sg13_lv_pmos w=0.5u l=0.13u

* ---- retiming chain: r1..r4 = m delayed 1..4 cycles ----------------------------------------
* r1: stronger output stage (it makes the opening edge) and a 1 um precharge device, so that
* its y is at the rail at the sampling edge however late in the cycle m arrived
xr1 m r1n ckr vdd vss edge_gen_dff wn2={rwn2} wn3={rwn3} wp3={rwp3} wp2={rwp2}
xr2 r1n r2 ckr vdd vss edge_gen_dff
xr3 r2 r3n ckr vdd vss edge_gen_dff
xr4 r3n r4 ckr vdd vss edge_gen_dff wn2={rwn2} wn3={rwn3} wp3={rwp3}

* ---- win = r1 and not r4 = nor(r1n, r4) ----------------------------------------------------
xpw1 w1 r4 vdd vdd sg13_lv_pmos w={wpw} l=0.13u
xpw2 win r1n w1 vdd sg13_lv_pmos w={wpw} l=0.13u
xnw1 win r1n vss vss sg13_lv_nmos w={wnw1} l=0.13u
xnw2 win r4 vss vss sg13_lv_nmos w={wnw2} l=0.13u

* ---- estimated wire loads -------------------------------------------------------------------
cw_clk clk vss 3f
cw_cka cka vss 4.5f
cw_ckr ckr vss 3.75f
cw_a a vss 2.25f
cw_e e vss 2.25f
cw_ab ab vss 1.5f
cw_eb eb vss 1.5f
cw_m m vss 1.5f
cw_r1n r1n vss 1.5f
cw_r4 r4 vss 1.5f
cw_win win vss 3f
.ends edge_gen
