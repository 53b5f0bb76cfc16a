* edge_gen_div -- window generator framed by the divider's own state: one post-injection (sel = 1)
* or one free-running (sel = 0) window of four clk1.6 cycles for the GRO TDC, at a frame code
* that the logic sets, and the framing sample fs of win at the injection pulse
*
* Benches: its block deck benches/blocks/edge_gen_div.sp (`make edge_gen_div`), the detector
*   bench benches/detector.sp (the chain, this block, inj_pulse_edge and gro_tdc, framed per
*   sample as the logic frames), and the loop's circuit circuits/top/nepilo.spice (xeg) in the
*   trim, pull and loop decks (benches/trim.sp, benches/pull.sp, benches/loop.sp). The first
*   trim runs of this block, made before the single comparator below, ran on development copies
*   of the trim deck and of the loop's circuit that are not kept (the failure note "Trim deck
*   with edge_gen_div", section What was run).
*
* Topology (nothing in the window path samples the reference or the pulse):
*   divider state c8 c4 c2 div (the TSPC chain's outputs) -> one small inverter each (s0n..s3n),
*     a second for the true level (c8b, s1b, s2b, s3b); bit 0 also through d0b, d0x, d0y (two,
*     three and four inverters after c8)
*   selected code: kn_j = not(sel ? fp_j : ff_j) (each code bit through its own inverter, then a
*     transmission-gate selector steered by sel), kb_j = not kn_j: ONE comparator serves both
*     windows, so that both come through the same devices
*   state register: the upper three state bits (s1b, s2b, s3b) taken by three TSPC flip-flops
*     clocked by c8b (c8 through two inverters), i.e. on c8's rising edge, the edge that starts
*     a pair of clk1.6 cycles, before that edge's ripple reaches c4: for the two cycles of the
*     current pair they hold the upper bits of the pair just left (q1n..q3n, and q1..q3 through
*     one inverter each)
*   comparator: z_j = (kb_j ? q_jn : q_j) = 1 where the registered bit j matches the code (j =
*     1..3); z0 = (kb0 ? d0x : d0y) the same for the live bit 0, which picks one cycle of the
*     pair; m = NOT NAND4(z0..z3) (a NAND4 and an inverter), high for one clk1.6 cycle
*   clk -> six inverters -> ckr (rising with clk1.6, delayed so that it samples m in the middle
*     of its valid cycle)
*   r1 = (m or wi) retimed on ckr (TSPC flip-flop with a NOR2 first stage, output r1n);
*     r2..r5 shift it (TSPC, inverting: r2, r3n, r4, then one inverter r4n and r5, so that r5
*     is r1 four cycles later, true); wi = NOR2(r1n, r5) = r1 and not r5 holds r1 high until
*     r5 has risen, so that r1 is high five cycles for a one-cycle m
*   win = r1 and not r5 = NOR(r1n, r5): open four clk1.6 cycles; r1 makes the opening edge,
*     r5 the closing edge, r1 falls one cycle after the closing edge
*   framing sample: pls -> tap inverter (pt) -> one-shot (os set by pt low, latched, reset by
*     its own state after five inverters) -> sck, scn -> static master-slave flip-flop (the old
*     edge_gen synchroniser's cell) taking win on sck rising -> inverter -> fs, held until the
*     next pulse
*   Why a register at all: the chain is a ripple counter, so the whole four-bit state is valid
*   only from the full ripple (up to 923 ps after the clk1.6 edge at slow) until c8 toggles
*   again (811 ps): at slow no clk1.6 edge can take it in one decode (the project's failure
*   note edge_gen_div-ripple). The upper bits change only on c8's rising edge and hold a pair,
*   so they are registered on that edge; bit 0 picks the cycle.
*   Why the state and not the match is registered: with the code compared before the register
*   (one register of the upper bits' match), the free window's register would load its match
*   as early as about 20 ps after sel's change (tt and fast, at the earliest framing position),
*   before the new code is through (the project's failure note edge_gen_div-one-comparator). Compared after the
*   register, the selected code has until the free match's cycle: 0.87 ns or more (below).
*
* Decode map (the state as the chain presents it: c8 c4 c2 div are the div_tspc2 q outputs,
*   high = 1; c8 toggles on each rising clk1.6 edge, c4 on each rising c8 edge, c2 on each
*   rising c4 edge, div on each rising c2 edge: a ripple counter):
*   S = c8 + 2 c4 + 4 c2 + 8 div counts DOWN by one at every rising clk1.6 edge (after the
*   ripple, up to four TSPC delays). The block compares with its complement C = 15 - S, which
*   counts UP by one a cycle. Code X (fp3..fp0 or ff3..ff0, bit 0 = fp0) opens its window D
*   after a rising clk1.6 edge and lasts four cycles; code X + k opens k clk1.6 cycles (k x 625
*   ps) LATER, mod 16; so ff = fp + M mod 16 opens M cycles after the post window. D =
*   edge_gen_div_open1_clk_ps below. Even codes take m in the first cycle of a pair (their m
*   rises with the state register's output, one cycle after its load), odd codes in the second
*   (m rises with bit 0, two cycles after the load). Measured (block deck, its defined start):
*   code 15 opens 740 ps before the reference edge at tt (469 slow, 925 fast with the earlier
*   beta-multiplier bias; 461 at slow with bias_beta's CTAT share, the deck's reference one
*   clk1.6 cycle later: its Framing), code 0 one cycle
*   later (625.3 to 626.3 ps), code 11 7.5 ns after code 15.
*
* Re-arm lockout: a selected match sets r1 at any sampling edge, but r1 holds itself only while
*   r5 is low (wi = r1 and not r5). After a window whose r1 rose at sampling edge k, r1 is high
*   for edges k..k+4 and r5 for edges k+4..k+8. A selected match sampled at edges k+5..k+8 sets
*   r1 for one cycle while r5 is high: no window opens and nothing holds r1 (the window is
*   lost); at edge k+9 r1's rise and r5's fall share an edge and the later of the two makes the
*   opening. So a window opens only from a match at least ten cycles after the last window's
*   (the project's failure note edge_gen_div-rearm-lockout). Consequences:
*   (1) M (ff = fp + M mod 16) is at least 10 (at M = 9 the free window's r1 rise shares an edge
*       with the post window's r5 fall); the post window after the free one has 32 - M cycles.
*   (2) The free window's match must come after sel's change that selects it (otherwise it is
*       taken with the post code, or lost), and the post window's must be taken before sel
*       changes again. sel changes just after each rising reference edge (the logic's rising-
*       edge register: 40 ps after it in the decks and the co-simulation, up to about 1.4 ns
*       behind the routed clock tree at slow). F's match comes M x 625 ps after P's; measured
*       (block deck), P's match comes at most 1.59, 1.48, 1.32 ns before the reference edge at
*       fast, tt, slow over the framing's positions, so at M = 12 F's comes 5.91 ns or more
*       after the rising edge, 4.5 ns or more after sel's change. P's match is taken by r1
*       before its window opens, 0.25 ns or more before the reference edge, and r1 then holds
*       itself, so sel's change after the edge reaches no window. (When sel changed 40 ps after
*       the falling edge, at 5.04 ns, F's match had to come after 5.04 ns: M = 10 put it
*       before, from 4.66 ns at fast, and M = 12 0.87 ns or more after it.)
*
* Timing it serves (the logic's framing and the CDS; figures from the block deck's hand runs
*   below, schematic, 2026-12-21, unless named; t_i the pulse's rise after the reference edge
*   with inj_pulse_edge: 0.115, 0.153, 0.209 ns at fast, tt, slow):
*   Framing mode: sel = 1, fp stepped over 0..15, fs read each reference period. fs samples win
*   at t_s = t_i + D_s (D_s = edge_gen_div_fs_delay_ps: 86, 119, 169 ps at fast, tt, slow with
*   inj_pulse_edge's pulse into the switch gate). The window is W = 2500 + e wide (e = 33, 45, 64
*   ps: its closing edge, r5 then the NOR's NMOS, is slower than its opening edge). It opens D
*   after its rising clk1.6 edge (D = edge_gen_div_open1_clk_ps: 281, 390, 551 ps).
*   Framing rule, the second latest code of the run: the codes whose window holds t_s are four
*   consecutive ones, a..a+3, or five, a..a+4, when t_s falls within e after an opening; the
*   framing takes the second latest of the run, a+2 of four, a+3 of five (the one before the
*   latest-opening code, which opened 0 to 625 ps before t_s). Its window opens 625 to 1250 ps
*   before t_s and closes 1250 + e to 1875 + e after it, in every lock state: the tank's two lock
*   points and the CML divider's two phases only move the clk1.6 grid, which the framing follows.
*   Against the pulse (worst over the framing's 625 ps of positions, at fast, tt, slow):
*     post window opens 625 - D_s to 1250 - D_s before t_i: at least 539, 506, 456 ps (300 wanted)
*     post window closes 1250 + e + D_s to 1875 + e + D_s after t_i: at least 1369, 1414, 1483 ps
*       (700 wanted), by 2.3 ns after the reference edge, before the TDC read at 5 ns
*     its closing clk1.6 edge comes 1250 + D_s - D or more after t_i: 1055, 979, 868 ps, past the
*       clk1.6 edges that the CML divider displaces while the tank recovers from the pulse
*       (within 0.5 ps from about 1 ns after it at tt; at slow edges up to 1.2 ns after it were
*       still displaced by up to 2.2 ps in the trim runs: the project's failure note
*       trim-edge_gen_div)
*   Free window, M = 12 (even: the chain's clk1.6 rising edges alternate by +-0.17 to 0.30 ps
*     about their mean, and with four-cycle windows both edges of a window have the same parity,
*     the failure note edge_gen_div-odd-offset; at least 10: the lockout): it opens 7.5 ns after
*     the post window, 6.4 ns or more after the reference edge (after the TDC read at 5 ns), and
*     closes at most 9375 ps + D_s + e after t_i, so that it ends 625 - D_s - e before the next
*     pulse: at least 506, 461, 392 ps at fast, tt, slow (the margin the sampler's delay and the
*     closing edge leave; a smaller D_s would widen it but bring the post window's closing clk1.6
*     edge as much nearer the pulse: the two margins add up to 1875 - D - e). It closes long
*     before the read at the next falling edge (15 ns). M = 10 would open the free window
*     1.25 ns earlier, from about 5.2 ns, just after the TDC read at 5 ns (the read's hold; and
*     before sel's change when sel changed at the falling edge); M = 14 would close the free
*     window after the next pulse.
*   sel (changes 40 ps after each rising reference edge in the decks, as the logic's rising-edge
*     register launches it; up to about 1.4 ns after it behind the routed clock tree at slow):
*     only the comparator's code follows sel; the state register holds the state, not a match,
*     so the new code has until the selected match's cycle. Both selected matches lie between a
*     falling reference edge and the next rising edge, where sel does not change: P's before
*     the rising edge inside its window's read interval, F's 0.87 ns or more after the falling
*     edge that starts its own. sel falls inside the post window, after r1 has taken its match;
*     it rises again after the free window has closed. Block deck at tt (signoff sim
*     signoff/nepilo.toml blocks --corner tt, 2026-12-22, not yet run at slow and fast): the
*     selected match rose 6213.0 ps or more after sel's change (edge_gen_div_sel_m_ps, F's;
*     P's 8712.8 ps), and sel changed next 928.1 ps after r1's sampling edge of the post
*     window at code 15 (the framing's code of the deck's start, opening 741 ps before the
*     reference edge), 302.5 ps at code 0 (opening 116 ps before it, later than any framing
*     position), 3428.1 and 2802.5 ps after the free windows' (edge_gen_div_m_sel_ps, the
*     least: 302.5 ps). With sel changing 40 ps after the falling edge instead (the deck
*     before), the free match rose 989, 1214, 1545 ps after sel's change at fast, tt, slow at
*     the deck's framing position, and would at the earliest framing position 866, 977,
*     1142 ps after it; the post match 3.4 ns or more after sel's rise.
*   m is high for one clk1.6 cycle: even codes' m rises with the state register's output (one
*     cycle after its load) and falls with bit 0, odd codes' rises with bit 0 and falls with the
*     register (two cycles after the load). r1 samples it with setup (m's rise to ckr's edge)
*     and hold (ckr's edge to m's fall) of at least 378, 285, 152 and 191, 261, 368 ps (block
*     deck, fast, tt, slow). At slow the short setup makes even codes' windows 0.8 ps narrower
*     than odd codes' (width1_next against width1, diff_m11), common to both windows of a pair
*     (M even).
*
* Ports (in order):
*   clk        in   clk1.6, rail to rail (cml2cmos's output); loads: one inverter 1u/0.5u (1.5 um
*                   of gate) plus cw_clk
*   c8 c4 c2 div in the TSPC chain's stage outputs (the divider state); each loads only one
*                   inverter (c8 1u/0.5u, the others 0.6u/0.3u) plus 0.75 fF of route inside
*   fp0..fp3   in   post-injection frame code, fp0 the LSB; static while the loop tunes
*   ff0..ff3   in   free frame code; static while the loop tunes (the logic sets ff = fp + M)
*   sel        in   1 = post-injection window, 0 = free window; changes once a reference period,
*                   just after the rising reference edge, when neither selected match is
*                   under way (above)
*                   (every logic input through the block's own 0.5u/0.3u inverter)
*   pls        in   the injection switch's gate (inj_pulse_edge's output): tapped by one
*                   inverter, 1u NMOS / 0.15u PMOS (1.15 um of gate, about 2 fF)
*   win        out  the window, high four clk1.6 cycles; drives the gro_tdc win input
*   fs         out  framing sample: win at the last pulse, held until the next; drives the
*                   logic's bridge (2 fF)
*   vdd, vss        supply
*   Optional parameters (defaults are the design): rwn2, rwn3, rwp3, rwp2 the output and
*   precharge sizes of r1 and r5; wpw, wnw1, wnw2 the output NOR.
*
* Sizes (every device l = 0.13u, the minimum: logic at 1.6 GHz). Both windows come through the
* same devices but for the code's own path (the two codes differ in bits 2 and 3 when M = 12,
* so those two bits' transmission gates and code selectors pass the other half of the gate):
*   TSPC flip-flop (edge_gen_div_dff): edge_gen's cell and sizes (stage 1 PMOS 0.8u, NMOS 0.3u;
*     stage 2 NMOS 0.8u, precharge 0.3u; stage 3 PMOS 0.8u, NMOS 0.3u), stage 3's clocked NMOS
*     next to q (the project's failure notes on floating y).
*   r1 (edge_gen_div_dffn2): the same cell with a NOR2 first stage (three PMOS in series 1.2u,
*     1.5 times the two-in-series 0.8u, NMOS 0.3u each; the clocked PMOS at vdd, then u (m)
*     and v (wi) towards x, so that the clocked PMOS's drain stays at vdd while ck is low
*     whatever the inputs do, and r1's load on ckr and its delay do not depend on when m
*     came: the project's failure note edge_gen_div-opening-settling) and edge_gen's r1 sizes:
*     stage 2 NMOS 1.2u, stage 3 NMOS 1.0u, PMOS 1.5u (they make the opening edge and drive the
*     NOR's 3 um of gate, wi's NOR and r2), precharge 1u (y at its rail at the sampling edge
*     however late m came: edge_gen's failure note "the sel=1 window came out narrower at
*     slow").
*   r5: r1's output and precharge sizes (stage 2 NMOS 1.2u, stage 3 NMOS 1.0u, PMOS 1.5u,
*     precharge 1u): it makes the closing edge as r1 makes the opening one. With the default
*     0.3u precharge the closing edge came 7 ps earlier at tt (e 38 against 45 ps).
*   r2, r3, r4: the plain cell. They only shift: each output drives one flip-flop input (r4
*     the inverter r4n) and has a whole clk1.6 cycle to settle. r4n 0.6u/0.3u (one 1.1 um
*     flip-flop input); it is an inverter, not r5's own cell, because the TSPC cell inverts: a
*     fifth inverting stage alone would give not r5, and an inverter after it would put its
*     delay in the closing edge; inside the shift register it is in no timed path.
*   wi NOR2 0.6u PMOS in series, 0.3u NMOS: it only holds r1 (one cycle to settle).
*   Output NOR: edge_gen's (series PMOS 2u each, NMOS 1u on r1n, 0.6u on r5).
*   Clock: six inverters clk -> ckr (1u/0.5u, three of 0.6u/0.3u, 1u/0.5u, 3u/1.5u): the last
*     drives r1..r5's clocks (4.4, 2.2, 2.2, 2.2, 4.4 um of gate) and 25 um of route with PMOS
*     twice the NMOS; the five before it set ckr's delay (240 ps at tt, 343 at slow, 172 at
*     fast after the rising clk edge) so that r1 samples m inside the cycle in which it is
*     valid (setup and hold above).
*   State inverters: c8 -> s0n 1u/0.5u (it drives c8b's 1.8 um and d0b's 1.2 um), c8b
*     1.2u/0.6u (the state register's three clocks, 3 x 2.9 um), d0b 0.8u/0.4u, d0x, d0y, d0n
*     0.6u/0.3u; the others 0.6u/0.3u. Each chain output sees one inverter, so that the ripple
*     (the chain's timing) hardly moves.
*   Bit 0: odd codes take d0x (c8 through three inverters), even codes d0y (four): an even
*     code's m rises with the state register's output and falls with bit 0, so its bit 0 comes
*     late enough to keep that m valid for about a whole cycle (the project's failure note
*     edge_gen_div-one-comparator).
*   State register: the TSPC cell with stage 2 NMOS 1u, stage 3 NMOS 0.6u, PMOS 0.8u,
*     precharge 0.5u (the old pair register's sizes); 1.5u, 0.9u, 1.2u with the same precharge
*     let y dip as the clock fell and q flip (hand run). Its outputs' inverters 1.2u/0.6u (each
*     drives a transmission gate into a NOR4 input).
*   Comparator: transmission gates 0.6u NMOS / 1u PMOS for bits 1..3 (in the match path),
*     0.3u/0.5u for bit 0 and the code selectors (edge_gen's); NAND4 2.4u series NMOS / 0.6u
*     PMOS and its inverter 1.6u/0.8u (it drives r1's 1.5 um and 1.5 fF): m's rise, the even
*     codes' critical edge, is the NAND4's fall; a NOR4 (2.4u series PMOS) in their place made
*     it 240 ps at slow and the even codes' windows 4 ps narrower than odd codes' there; kb
*     inverters 0.5u/0.3u (static nodes).
*   Logic input inverters 0.5u/0.3u (edge_gen's sel inverter), sel's second inverter the same.
*   Sampler: tap 1u NMOS / 0.15u PMOS (the pulse is 38 to 55 ps wide: the NMOS pulls pt down
*     within it, the weak PMOS lets it recover over about 100 ps); set PMOS 1.5u; latch inverter
*     0.6u/0.6u and keeper 0.3u whose pull-down is in series with a 0.3u NMOS gated by pt (no
*     fight while pt is low); reset NMOS 0.6u in series with 0.6u gated by pt; five reset-delay
*     inverters 0.3u/0.15u (the one-shot's width); sck 0.5u/0.25u from osb and scn 0.5u/0.3u
*     (together they set the sampler's delay: D_s); the master-slave flip-flop is edge_gen's
*     synchroniser cell (static: it holds fs for the 10 ns to the next pulse); fs inverter
*     0.6u/0.3u.
* Estimated wire loads (0.15 fF per um of route; every net that switches; the static code
*   inputs have none): clk 10 um (cw_clk 1.5 fF), ck1..ckn 5 um each (0.75 fF), ckr 25 um
*   (3.75 fF); c8, c4, c2, div 5 um from the cell's edge (0.75 fF; the route from the chain
*   belongs to the level above); s0n, s1n, s1b, s2n, s2b, s3n, s3b, d0b 10 um (1.5 fF); d0x,
*   d0y 5 um; c8b 20 um (3 fF); the selected code kn, kb (they change with sel), the state
*   register's q1n..q3n, q1..q3, the match bits z0..z3 and hn 5 um (0.75 fF); m, wi, r1n, r5 10
*   um (1.5 fF); r4, r4n 5 um (0.75 fF); win 20 um to the cell's edge (3 fF); pls 5 um inside
*   the cell (0.75 fF; the route to the switch belongs to the level above), pt, os, osb 5 um
*   (0.75 fF), sck, scn 10 um (1.5 fF), fs 10 um to the cell's edge (1.5 fF).
*
* Start: nothing is reset. The flip-flops and the chain start from the operating point, and a
*   floating node's start value comes from leakage (under mismatch, from the sample): a deck
*   that needs a known start gives .ic on the chain's d nodes, r1..r5, the state register and
*   the sampler's one-shot (the block deck and the detector bench do: their headers; both
*   also give gro_tdc's, which lets their operating points converge by gmin stepping). r1 can
*   hold itself (through wi) only until r5 has risen, so any start state is flushed within ten
*   cycles; the first reference period should not be used. The logic must not rely on a start
*   count: it frames (the rule above).
*
* Transistors: 242 MOSFETs (logic inputs 20, code selectors and kb inverters 24, state inverters
*   22, state register with its inverters 33, comparator gates, NAND4 and inverter 26, clock
*   inverters 12, r1..r5 with r4n, wi and the output NOR 57, framing sampler 48).
*
* Simulated (schematic, with the estimated wire loads; hand runs of the block deck
*   benches/blocks/edge_gen_div.sp through benches/ngrun.py, 2026-12-22, at the deck's 5 ps
*   steps, run folders build/run/egd_tt, _slow, _fast: the real divider chain, cml2cmos with its
*   2u/4u first stage, from the deck's tank stand-in (a 3.2 GHz sine at the drawn oscillator
*   core's swing at the loop's preset band of the corner with bias_beta's temperature-
*   compensated current, 207.7, 176.6, 243.1 mV peak a side, through half the
*   tank's resistance at resonance a side, 233.5, 233, 230 ohm; the deck's header), its ibias
*   from the real bias_beta, the
*   defined start state (gro_tdc's included), the reference into the real inj_pulse_edge, its
*   pulse into the injection switch as a device (osc_core's 240u/0.13u with its bias network,
*   4.53 kohm a side, and its 13.64 pF coupling caps, as drawn) plus routes and pls, codes and
*   sel through 1 kohm as the logic drives them, win into the real gro_tdc, fs into 2 fF;
*   codes 15 (P1, P2), 11 (F1, F2), 0 (P3) and 12 (F3); the deck prints each row as
*   edge_gen_div_NAME):
*                                                         tt      slow      fast
*   width1_ps (sel = 1, code 15, two windows)          2544.89   2563.49   2532.88
*   width0_ps (sel = 0, code 11, two windows)          2545.01   2563.71   2532.94
*   diff_ps (sel 1 - sel 0, M = 12)                     -0.099    -0.169    -0.048
*   width1_next_ps (code 0)                            2544.91   2562.44   2532.92
*   width0_next_ps (code 12)                           2544.92   2562.23   2532.96
*   diff_next_ps (code 0 - code 12, M = 12)             -0.016     0.210    -0.039
*   diff_m11_ps (code 0 - code 11, M = 11)              -0.110    -1.270    -0.022
*   open1_clk_ps (D: code 15 after its clk edge)        389.63    549.67    281.60
*   open0_clk_ps (code 11)                              389.42    549.36    281.48
*   close1_clk_ps (D + e: close after its clk edge)     434.42    613.03    314.44
*   close0_clk_ps                                       434.43    613.06    314.43
*   open1_ref_ps (code 15 after t_ref)                  -760.8    -499.7    -940.2
*   open1_ref_next_ps (code 0)                          -135.5     126.9    -315.0
*   step1_ps (code 15 -> 0)                             625.34    626.53    625.25
*   open0_ref_ps (code 11 after t_ref)                  6739.0    7000.0    6559.7
*   open0_ref_next_ps (code 12)                         7364.5    7627.1    7185.0
*   step0_ps (code 11 -> 12)                            625.52    627.03    625.32
*   setup_ps (m's rise to r1's sampling edge)            278.1     142.1     374.0
*   hold_ps (sampling edge to m's fall)                  261.0     368.0     190.4
*   sel_m_ps (sel's change to the match; sel now     6193.2    6513.8    5973.7
*     40 ps after the rising edge)
*   m1_ref_ps (P's match after t_ref)                  -1265.8    -945.3   -1485.1
*   m0_ref_ps (F's match after t_ref)                   6234.4    6554.9    6015.0
*   glitch_mv (highest win outside)                       46.5      46.3      50.1
*   dip_mv (lowest win inside, below vdd)                 35.9      67.6      18.5
*   ti_ps (t_ref to the pulse)                           153.2     208.2     115.3
*   fs_delay_ps (D_s: pulse to sck)                      119.2     167.9      86.0
*   ts_after_open_ps (t_s after P1 opens)               1034.0     876.5    1142.4
*   ts_before_close_ps                                  1510.8    1686.9    1390.4
*   ti_after_open_ps (t_i after P1 opens)                914.6     708.5    1056.3
*   ti_before_close_ps                                  1630.2    1854.9    1476.5
*   close1_before_fall_ps (P1 closes before 5 ns)       3216.0    2936.3    3407.4
*   open0_after_fall_ps (F1 opens after 5 ns)           1739.0    2000.0    1559.7
*   close0_before_fall_ps (F1 closes before 15 ns)      5716.0    5436.3    5907.4
*   close0_before_pulse_ps (F1 closes before the pulse)     869.9     645.1    1023.5
*   frame_code (the rule's code)                            15        15        15
*   frame_codes_held                                         4         4         4
*   fs_in_v (fs after P1's pulse, V)                     1.200     1.140     1.260
*   fs_out_v (fs a period later, V)                    1.5e-06   6.6e-07   3.1e-07
*   idd_ua (block supply, four periods)                  254.5     235.3     276.0
*   The table before (2026-12-21: the stand-in of the beta multiplier alone, 210.6, 223.6,
*   209.1 mV, cml2cmos's earlier 1u/2u first stage, sel 40 ps after the falling edge) read
*   open1_ref -741.2 / -478.7 / -925.3 ps and ti_after_open 895.0 / 687.5 / 1041.3 ps; the
*   other rows but sel_m (sel's new timing) moved by less than 25 ps. With the present stand-in
*   and the earlier cml2cmos the
*   deck at slow needed its reference one clk1.6 cycle later (the chain's start dropped one:
*   nepilo_bench.py, edge_gen_div_framed); with the present cml2cmos it frames at once.
*   The widths exceed four cycles by e = 33 to 64 ps (close_clk - open_clk), common to both
*   windows; 15 is the framing rule's code for this start at every corner (frame_code), four
*   codes holding the sample. Nothing above 51 mV outside the windows (glitch_mv), fs after
*   the pulse inside P1 at vdd and a period later at 0 V.
* Detector bench (benches/detector.sp: the same chain, stand-in, bias, switch, start and
*   sources, gro_tdc started at its index 0, the post window of the second period framed from
*   the first period's pulse by the rule, codes through the block's selector; schematic,
*   2026-12-21): hand runs through benches/ngrun.py without mismatch at the deck's 5 ps steps
*   (build/run/det_tt, _slow, _fast; the stand-in at the drawn core's swing), frame code 15 at
*   every corner:
*                                   tt        slow      fast
*     width_sel1_ps (P)             2544.975  2563.595  2532.918
*     width_sel0_ps (F)             2545.010  2563.677  2532.946
*     offset_ps                     0.035     0.082     0.028
*     ti_after_open_ps              895.2     687.8     1041.4
*     ti_before_close_ps            1649.8    1875.8    1491.5
*     close_sel0_before_pulse_ps    850.2     624.2     1008.5
*   With the stand-in at the schematic core's swing (235.6, 247.7, 231.8 mV a side; the switch's
*   coupling caps then 55u x 55u m=4, 18.2 pF; build/run/new_detector_*, the same day, 5 ps):
*   offset_ps 0.035, 0.080, 0.028; with the earlier 0.5 V-a-side stand-in (an ideal 100 uA,
*   290 fF for the switch; build/run/base_detector_*): 0.050, 0.077, 0.028. With the kit's
*   mismatch and the drawn core's stand-in (signoff sim signoff/nepilo.toml detector --corner
*   tt -j 2, 10 samples, build/signoff/det_rf, 5 ps, 2026-12-21): offset_ps 0.014 to 0.052 ps
*   (P narrower than F in every sample), widths 2540.9 to 2547.8 ps, frame code 15 in every
*   sample, 1.05 CPU minutes a sample. With the kit's mismatch and the schematic core's
*   stand-in (signoff sim signoff/nepilo.toml
*   detector --corner tt, 10 samples, build/signoff/det_fe, 5 ps): offset_ps 0.022 to 0.048 ps
*   (P narrower than F in every sample), widths 2540.9 to 2547.7 ps, frame code 15 in every
*   sample, 0.9 CPU minutes a sample. On the earlier stand-in at 2.5 ps (signoff sim
*   signoff/nepilo.toml detector --corner tt, 10 samples, build/signoff/egd_det3): offset_ps
*   0.014 to 0.047 ps (P narrower than F in every sample), widths 2541.2 to 2552.9 ps, frame
*   code 15 in every sample, every operating point by gmin stepping; 3.4 CPU minutes a sample.
* Not done: mismatch samples at slow and fast; a framing sweep over all 16 codes in one run
*   (the block deck runs codes 15, 0, 11, 12; the detector bench frames from one window). The
*   trim runs in the project's failure note trim-edge_gen_div used the two-comparator design
*   and inj_pulse's pulse; the loop's circuit (circuits/top/nepilo.spice) has this comparator.
.subckt edge_gen_div clk c8 c4 c2 div fp0 fp1 fp2 fp3 ff0 ff1 ff2 ff3 sel pls win fs vdd vss
+ rwn2=1.2u rwn3=1u rwp3=1.5u rwp2=1u wpw=2u wnw1=1u wnw2=0.6u

* ---- cells -------------------------------------------------------------------------------------
* positive-edge TSPC flip-flop, 9 transistors, inverting: q = not(d) after each rising ck
* (edge_gen's cell: stage 3 with its clocked NMOS next to q)
.subckt edge_gen_div_dff d q ck vdd vss wn2=0.8u wn3=0.3u wp3=0.8u wp2=0.3u
xp1 s1 d vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp2 x ck s1 vdd sg13_lv_pmos w=0.8u l=0.13u
xn1 x d vss vss sg13_lv_nmos w=0.3u l=0.13u
xp3 y ck vdd vdd sg13_lv_pmos w={wp2} l=0.13u
xn2 y x s2 vss sg13_lv_nmos w={wn2} l=0.13u
xn3 s2 ck vss vss sg13_lv_nmos w={wn2} l=0.13u
xp4 q y vdd vdd sg13_lv_pmos w={wp3} l=0.13u
xn4 q ck s3 vss sg13_lv_nmos w={wn3} l=0.13u
xn5 s3 y vss vss sg13_lv_nmos w={wn3} l=0.13u
.ends edge_gen_div_dff

* the same flip-flop with a NOR2 first stage, 11 transistors: q = not(u or v) after each
* rising ck (stage 1: three PMOS in series from vdd, ck, u, v; two NMOS in parallel)
.subckt edge_gen_div_dffn2 u v q ck vdd vss wn2=0.8u wn3=0.3u wp3=0.8u wp2=0.3u
xp1 s1 ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xp1b s1b u s1 vdd sg13_lv_pmos w=1.2u l=0.13u
xp2 x v s1b vdd sg13_lv_pmos w=1.2u l=0.13u
xn1 x u vss vss sg13_lv_nmos w=0.3u l=0.13u
xn1b x v vss vss sg13_lv_nmos w=0.3u l=0.13u
xp3 y ck vdd vdd sg13_lv_pmos w={wp2} l=0.13u
xn2 y x s2 vss sg13_lv_nmos w={wn2} l=0.13u
xn3 s2 ck vss vss sg13_lv_nmos w={wn2} l=0.13u
xp4 q y vdd vdd sg13_lv_pmos w={wp3} l=0.13u
xn4 q ck s3 vss sg13_lv_nmos w={wn3} l=0.13u
xn5 s3 y vss vss sg13_lv_nmos w={wn3} l=0.13u
.ends edge_gen_div_dffn2

* static master-slave flip-flop with a NOR input, 22 transistors (edge_gen's synchroniser
* cell): q = not(u or v) after each rising ck (ckn = not ck); both latches hold statically
.subckt edge_gen_div_dffs u v q ck ckn vdd vss
xp1 s1 u vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 s2 v s1 vdd sg13_lv_pmos w=0.6u l=0.13u
xp3 mm ck s2 vdd sg13_lv_pmos w=0.6u l=0.13u
xn1 mm ckn s3 vss sg13_lv_nmos w=0.3u l=0.13u
xn2 s3 u vss vss sg13_lv_nmos w=0.3u l=0.13u
xn3 s3 v vss vss sg13_lv_nmos w=0.3u l=0.13u
xp4 mn mm vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn4 mn mm vss vss sg13_lv_nmos w=0.3u l=0.13u
xp5 s4 mn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp6 mm ckn s4 vdd sg13_lv_pmos w=0.3u l=0.13u
xn5 mm ck s5 vss sg13_lv_nmos w=0.3u l=0.13u
xn6 s5 mn vss vss sg13_lv_nmos w=0.3u l=0.13u
xp7 s6 mn vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp8 q ckn s6 vdd sg13_lv_pmos w=0.8u l=0.13u
xn7 q ck s7 vss sg13_lv_nmos w=0.5u l=0.13u
xn8 s7 mn vss vss sg13_lv_nmos w=0.5u l=0.13u
xp9 qn q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn9 qn q vss vss sg13_lv_nmos w=0.15u l=0.13u
xp10 s8 qn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp11 q ck s8 vdd sg13_lv_pmos w=0.3u l=0.13u
xn10 q ckn s9 vss sg13_lv_nmos w=0.3u l=0.13u
xn11 s9 qn vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends edge_gen_div_dffs

* inverter
.subckt edge_gen_div_inv a y vdd vss wp=0.5u wn=0.3u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends edge_gen_div_inv

* transmission-gate selector: y = s ? a : b (sn = not s)
.subckt edge_gen_div_tgmux a b y s sn vdd vss wn=0.3u wp=0.5u
xna y s a vss sg13_lv_nmos w={wn} l=0.13u
xpa y sn a vdd sg13_lv_pmos w={wp} l=0.13u
xnb y sn b vss sg13_lv_nmos w={wn} l=0.13u
xpb y s b vdd sg13_lv_pmos w={wp} l=0.13u
.ends edge_gen_div_tgmux

* NOR2 and NAND4
.subckt edge_gen_div_nor2 a b y vdd vss wp=1u wn=0.3u
xpa s1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b s1 vdd sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends edge_gen_div_nor2
.subckt edge_gen_div_nand4 a b c d y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpd y d vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna y a s1 vss sg13_lv_nmos w=2.4u l=0.13u
xnb s1 b s2 vss sg13_lv_nmos w=2.4u l=0.13u
xnc s2 c s3 vss sg13_lv_nmos w=2.4u l=0.13u
xnd s3 d vss vss sg13_lv_nmos w=2.4u l=0.13u
.ends edge_gen_div_nand4

* ---- logic inputs: each through its own inverter; sel also once more for the true polarity ----
xisel sel seln vdd vss edge_gen_div_inv
xisb seln selb vdd vss edge_gen_div_inv
xip0 fp0 fpn0 vdd vss edge_gen_div_inv
xip1 fp1 fpn1 vdd vss edge_gen_div_inv
xip2 fp2 fpn2 vdd vss edge_gen_div_inv
xip3 fp3 fpn3 vdd vss edge_gen_div_inv
xif0 ff0 ffn0 vdd vss edge_gen_div_inv
xif1 ff1 ffn1 vdd vss edge_gen_div_inv
xif2 ff2 ffn2 vdd vss edge_gen_div_inv
xif3 ff3 ffn3 vdd vss edge_gen_div_inv
* ---- the selected code: kn = not(sel ? fp : ff) through a transmission gate, kb its true level
xks0 fpn0 ffn0 kn0 selb seln vdd vss edge_gen_div_tgmux
xks1 fpn1 ffn1 kn1 selb seln vdd vss edge_gen_div_tgmux
xks2 fpn2 ffn2 kn2 selb seln vdd vss edge_gen_div_tgmux
xks3 fpn3 ffn3 kn3 selb seln vdd vss edge_gen_div_tgmux
xkb0 kn0 kb0 vdd vss edge_gen_div_inv
xkb1 kn1 kb1 vdd vss edge_gen_div_inv
xkb2 kn2 kb2 vdd vss edge_gen_div_inv
xkb3 kn3 kb3 vdd vss edge_gen_div_inv

* ---- divider state: each stage output through one small inverter (the chain's only load), then
* a second for the true polarity; c8's second inverter is also the clock of the state register
xs0n c8 s0n vdd vss edge_gen_div_inv wp=1u wn=0.5u
xs0b s0n c8b vdd vss edge_gen_div_inv wp=1.2u wn=0.6u
* bit 0 delayed (d0x three inverters after c8, d0y four), so that an even code's match, which
* rises with the state register and falls with bit 0, is valid for about a whole clk1.6 cycle
xd01 s0n d0b vdd vss edge_gen_div_inv wp=0.8u wn=0.4u
xd0x d0b d0x vdd vss edge_gen_div_inv wp=0.6u wn=0.3u
xd0y d0x d0y vdd vss edge_gen_div_inv wp=0.6u wn=0.3u
xs1n c4 s1n vdd vss edge_gen_div_inv wp=0.6u wn=0.3u
xs1b s1n s1b vdd vss edge_gen_div_inv wp=0.6u wn=0.3u
xs2n c2 s2n vdd vss edge_gen_div_inv wp=0.6u wn=0.3u
xs2b s2n s2b vdd vss edge_gen_div_inv wp=0.6u wn=0.3u
xs3n div s3n vdd vss edge_gen_div_inv wp=0.6u wn=0.3u
xs3b s3n s3b vdd vss edge_gen_div_inv wp=0.6u wn=0.3u

* ---- state register: the upper three state bits, sampled on c8's rising edge (the edge that
* starts the next pair, before its ripple reaches c4): q1n = not(c4 of the pair just left), q1
* its true level; likewise bits 2 and 3
xq1 s1b q1n c8b vdd vss edge_gen_div_dff wn2=1u wn3=0.6u wp3=0.8u wp2=0.5u
xq2 s2b q2n c8b vdd vss edge_gen_div_dff wn2=1u wn3=0.6u wp3=0.8u wp2=0.5u
xq3 s3b q3n c8b vdd vss edge_gen_div_dff wn2=1u wn3=0.6u wp3=0.8u wp2=0.5u
xq1i q1n q1 vdd vss edge_gen_div_inv wp=1.2u wn=0.6u
xq2i q2n q2 vdd vss edge_gen_div_inv wp=1.2u wn=0.6u
xq3i q3n q3 vdd vss edge_gen_div_inv wp=1.2u wn=0.6u

* ---- one comparator on the selected code: match bits z = (code bit != state bit), since the
* block matches C = not(state): code bit 1 passes the state's complement, code bit 0 its true
* level. Bit 0 from the live state (d0x for odd codes, d0y one inverter later for even codes),
* bits 1..3 from the state register
xz0 d0x d0y z0 kb0 kn0 vdd vss edge_gen_div_tgmux
xz1 q1n q1 z1 kb1 kn1 vdd vss edge_gen_div_tgmux wn=0.6u wp=1u
xz2 q2n q2 z2 kb2 kn2 vdd vss edge_gen_div_tgmux wn=0.6u wp=1u
xz3 q3n q3 z3 kb3 kn3 vdd vss edge_gen_div_tgmux wn=0.6u wp=1u
* the match of one clk1.6 cycle: m = z0 and z1 and z2 and z3
xhn z0 z1 z2 z3 hn vdd vss edge_gen_div_nand4
xm hn m vdd vss edge_gen_div_inv wp=1.6u wn=0.8u

* ---- retiming chain on the rising clk1.6 edge --------------------------------------------------
xck1 clk ck1 vdd vss edge_gen_div_inv wp=1u wn=0.5u
xck2 ck1 ck2 vdd vss edge_gen_div_inv wp=0.6u wn=0.3u
xck3 ck2 ck3 vdd vss edge_gen_div_inv wp=0.6u wn=0.3u
xck4 ck3 ck4 vdd vss edge_gen_div_inv wp=0.6u wn=0.3u
xck5 ck4 ckn vdd vss edge_gen_div_inv wp=1u wn=0.5u
xck6 ckn ckr vdd vss edge_gen_div_inv wp=3u wn=1.5u
* r1 = (m or wi) retimed; wi = r1 and not r5 holds r1 until r5 has risen
* (the flip-flops invert: r1n, r2 = r1 one cycle later, r3n, r4 = r1 three cycles later; r4
* through one inverter (r4n), so that the fifth flip-flop gives r5 = r1 four cycles later)
xr1 m wi r1n ckr vdd vss edge_gen_div_dffn2 wn2={rwn2} wn3={rwn3} wp3={rwp3} wp2={rwp2}
xr2 r1n r2 ckr vdd vss edge_gen_div_dff
xr3 r2 r3n ckr vdd vss edge_gen_div_dff
xr4 r3n r4 ckr vdd vss edge_gen_div_dff
xr4i r4 r4n vdd vss edge_gen_div_inv wp=0.6u wn=0.3u
xr5 r4n r5 ckr vdd vss edge_gen_div_dff wn2={rwn2} wn3={rwn3} wp3={rwp3} wp2={rwp2}
xwi r1n r5 wi vdd vss edge_gen_div_nor2 wp=0.6u wn=0.3u

* ---- win = r1 and not r5 = nor(r1n, r5) -----------------------------------------------------
xpw1 w1 r5 vdd vdd sg13_lv_pmos w={wpw} l=0.13u
xpw2 win r1n w1 vdd sg13_lv_pmos w={wpw} l=0.13u
xnw1 win r1n vss vss sg13_lv_nmos w={wnw1} l=0.13u
xnw2 win r5 vss vss sg13_lv_nmos w={wnw2} l=0.13u

* ---- framing sample: win taken on the injection pulse, delayed -------------------------------
* tap, then a one-shot: os is set high by the tapped pulse (pt low) through xps, held by the
* latch xol/xokp/xokn (its pull-down off while pt is low), and reset through xnr1/xnr2 by its
* own state delayed (osr), once pt is high
xtap pls pt vdd vss edge_gen_div_inv wp=0.15u wn=1u
xps os pt vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnr1 os osr sr vss sg13_lv_nmos w=0.6u l=0.13u
xnr2 sr pt vss vss sg13_lv_nmos w=0.6u l=0.13u
xol os osb vdd vss edge_gen_div_inv wp=0.6u wn=0.6u
xokp os osb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xokn os osb sk vss sg13_lv_nmos w=0.3u l=0.13u
xokt sk pt vss vss sg13_lv_nmos w=0.3u l=0.13u
xod1 osb od1 vdd vss edge_gen_div_inv wp=0.3u wn=0.15u
xod2 od1 od2 vdd vss edge_gen_div_inv wp=0.3u wn=0.15u
xod3 od2 od3 vdd vss edge_gen_div_inv wp=0.3u wn=0.15u
xod4 od3 od4 vdd vss edge_gen_div_inv wp=0.3u wn=0.15u
xod5 od4 osr vdd vss edge_gen_div_inv wp=0.3u wn=0.15u
* delay and the sampler's two clock phases (sck high while the one-shot is set)
xsd1 osb sck vdd vss edge_gen_div_inv wp=0.5u wn=0.25u
xsd2 sck scn vdd vss edge_gen_div_inv wp=0.5u wn=0.3u
xsmp win vss fsn sck scn vdd vss edge_gen_div_dffs
xfs fsn fs vdd vss edge_gen_div_inv wp=0.6u wn=0.3u

* ---- estimated wire loads ---------------------------------------------------------------------
cw_clk clk vss 1.5f
cw_ck1 ck1 vss 0.75f
cw_ck2 ck2 vss 0.75f
cw_ck3 ck3 vss 0.75f
cw_ck4 ck4 vss 0.75f
cw_ckn ckn vss 0.75f
cw_ckr ckr vss 3.75f
cw_c8 c8 vss 0.75f
cw_c4 c4 vss 0.75f
cw_c2 c2 vss 0.75f
cw_div div vss 0.75f
cw_s0n s0n vss 1.5f
cw_d0b d0b vss 1.5f
cw_d0x d0x vss 0.75f
cw_d0y d0y vss 0.75f
cw_c8b c8b vss 3f
cw_s1n s1n vss 1.5f
cw_s1b s1b vss 1.5f
cw_s2n s2n vss 1.5f
cw_s2b s2b vss 1.5f
cw_s3n s3n vss 1.5f
cw_s3b s3b vss 1.5f
cw_kn0 kn0 vss 0.75f
cw_kn1 kn1 vss 0.75f
cw_kn2 kn2 vss 0.75f
cw_kn3 kn3 vss 0.75f
cw_kb0 kb0 vss 0.75f
cw_kb1 kb1 vss 0.75f
cw_kb2 kb2 vss 0.75f
cw_kb3 kb3 vss 0.75f
cw_q1n q1n vss 0.75f
cw_q2n q2n vss 0.75f
cw_q3n q3n vss 0.75f
cw_q1 q1 vss 0.75f
cw_q2 q2 vss 0.75f
cw_q3 q3 vss 0.75f
cw_z0 z0 vss 0.75f
cw_z1 z1 vss 0.75f
cw_z2 z2 vss 0.75f
cw_z3 z3 vss 0.75f
cw_hn hn vss 0.75f
cw_m m vss 1.5f
cw_wi wi vss 1.5f
cw_r1n r1n vss 1.5f
cw_r4 r4 vss 0.75f
cw_r4n r4n vss 0.75f
cw_r5 r5 vss 1.5f
cw_win win vss 3f
cw_pls pls vss 0.75f
cw_pt pt vss 0.75f
cw_os os vss 0.75f
cw_osb osb vss 0.75f
cw_sck sck vss 1.5f
cw_scn scn vss 1.5f
cw_fs fs vss 1.5f
.ends edge_gen_div
