* edge_gen_div -- window generator framed by the divider's own state: one post-injection (sel = 1)
* or one free-running (sel = 0) window of four clk1.6 cycles for the GRO TDC, at a frame code
* that the logic sets, and the framing sample fs of win at the injection pulse
*
* Status: still not in the loop. Run only by its block deck (benches/edge_gen_div.sp, by hand
*   or `make edge_gen_div`) and by hand trim runs of the loop's circuit with it
*   (benches/trim_div.sp on circuits/top/nepilo_div.spice, frame codes set by hand; the project's
*   failure note trim-edge_gen_div). The loop, the detector deck and signoff still use edge_gen
*   (the reference-armed synchroniser framing), and it is not a cell of signoff/nepilo.toml
*   yet. Its use in the loop needs the logic's framing mode (the rule below) and frame codes
*   and the TDC read at the falling reference edge (timing below).
*
* Topology (nothing in the window path samples the reference or the pulse):
*   divider state c8 c4 c2 div (the TSPC chain's outputs) -> one small inverter each (s0n..s3n),
*     a second for the true level (c8b, s1b, s2b, s3b); bit 0 once more from s0n (d0b)
*   per code (fp, ff): mismatch bits y_j = (code bit j == state bit j), each a transmission-gate
*     selector of the state's two levels steered by the static code bit
*   pair register (one per code): hq = NOR3(y1, y2, y3) taken by a TSPC flip-flop clocked by
*     c8b (c8 through two inverters), i.e. on c8's rising edge, the edge that starts a pair of
*     clk1.6 cycles, before that edge's ripple reaches c4: it holds, for the two cycles of the
*     current pair, the match of the upper three bits of the pair just left
*   one-cycle match: m_p = NOR2(hqn_p, y0_p) (pair register and bit 0), m_f likewise;
*     m = sel ? m_p : m_f (transmission-gate selector)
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
*   Why a pair register: the chain is a ripple counter, so the whole four-bit state is valid
*   only from the full ripple (up to 923 ps after the clk1.6 edge at slow) until c8 toggles
*   again (811 ps): at slow no clk1.6 edge can take it in one decode (the project's failure
*   note edge_gen_div-ripple). The upper bits change only on c8's rising edge and hold a pair,
*   so they are registered on that edge; bit 0 (c8 through one or two inverters) picks the
*   cycle.
*
* Decode map (the state as the chain presents it: c8 c4 c2 div are the div_tspc2 q outputs,
*   high = 1; c8 toggles on each rising clk1.6 edge, c4 on each rising c8 edge, c2 on each
*   rising c4 edge, div on each rising c2 edge: a ripple counter):
*   S = c8 + 2 c4 + 4 c2 + 8 div counts DOWN by one at every rising clk1.6 edge (after the
*   ripple, up to four TSPC delays). The block compares with its complement C = 15 - S (each bit
*   of the code is matched against the inverted stage output), which counts UP by one a cycle.
*   Code X (fp3..fp0 or ff3..ff0, bit 0 = fp0) opens its window D after the rising clk1.6 edge
*   that ends the cycle C = X + 2 mod 16 (S = 13 - X mod 16: the edge after which the chain
*   shows S = 12 - X), and the window lasts four cycles (until the edge that ends
*   C = X + 6). Code X + k opens k clk1.6 cycles (k x 625 ps) LATER, mod 16; so ff = fp + M
*   mod 16 opens M cycles after the post window. D = edge_gen_div_open*_clk_ps below.
*   (Measured, block deck and the chain's own run with the same start, at every corner:
*   code 2 opens after the clk1.6 edge at t_ref + 745 ps (tt), 855 (slow), 669 (fast), after
*   which the chain shows S = 10; code 3 opens one cycle later, codes 12 and 13 ten cycles
*   after codes 2 and 3; the same edges with three- and four-cycle windows.)
*
* Timing it serves (the logic's framing and the CDS; figures from the block deck below unless
*   a loop run is named):
*   Framing mode: sel = 1, fp stepped over 0..15, fs read each reference period. fs samples win
*   at t_s = pulse rise + D_s (edge_gen_div_fs_delay_ps: 124 ps at tt, 228 at slow, 91 at fast
*   with the block deck's ideal 45 ps pulse; allowed 75 to 325). The window is W = 2500 + e
*   wide (e = 38, 53, 28 ps at tt, slow, fast). It opens D after its clk1.6 edge (D =
*   edge_gen_div_open1_clk_ps: 388, 549, 280 ps) and closes D + e after the clk1.6 edge four
*   cycles later.
*   Framing rule, the second latest code of the holding set: the codes whose window holds t_s
*   are four consecutive ones, a..a+3 (five, a..a+4, when t_s falls within e after an
*   opening); the framing takes the one before the latest-opening one: a+2 of four, a+3 of
*   five. It opens 625 to 1250 ps before t_s and closes 1250 + e to 1875 + e after it. Against
*   the injection instant t_i = t_s - D_s it opens 625 - D_s to 1250 - D_s before (at least
*   501, 397, 534 ps at tt, slow, fast; 300 required) and closes 1250 + e + D_s to
*   1875 + e + D_s after (at least 1412, 1531, 1369 ps; 700 required), in every lock state:
*   the tank's two lock points and the CML divider's two phases only move the clk1.6 grid,
*   which the framing follows. Its closing clk1.6 edge comes 1250 + D_s - D or more after the
*   pulse (986, 929, 1061 ps), past the clk1.6 edges that the CML divider displaces while the
*   tank recovers from the pulse (within 0.5 ps from about 1 ns after it; the project's
*   failure note trim-edge_gen_div).
*   In the loop (hand trim runs of benches/trim_div.sp with this framing, four-cycle windows,
*   2026-12-20, schematic; the project's failure note trim-edge_gen_div, section "Four-cycle
*   windows and the second-latest code"): D_s 122, 187, 87 ps at tt, slow, fast with
*   inj_pulse's pulse; the window opened 403, 570, 290 ps after its clk1.6 edge and closed
*   438, 619, 317 ps after its closing one; W 2534 to 2553 ps; every state held four codes
*   (slow s4 at the boundary of five); the chosen window opened 437 to 1066 ps before the
*   pulse and closed 1485 to 2112 ps after it; its closing clk1.6 edge came 866 to 1617 ps
*   after the pulse. Period error at the detector's zero within +-0.05 ps a cycle at tt (four
*   states), fast (s1, s2) and slow s1 and s4, but +0.060 and +0.070 ps in slow s2 and s3: at
*   slow the clk1.6 edges 0.87 to 1.2 ns after the pulse were still displaced by up to 2.2 ps,
*   and the closing edge came there (see the note).
*   With inj_pulse's pulse (t_i = 1.64, 1.94, 2.29 ns after the reference edge at fast, tt,
*   slow) the chosen window opens t_i - 1250 + D_s to t_i - 625 + D_s after the reference
*   edge: 0.48 to 1.11 ns (fast), 0.81 to 1.44 (tt), 1.27 to 1.89 (slow), and closes by 3.6,
*   4.0, 4.5 ns, before the TDC read at the falling reference edge (5 ns).
*   Free window: ff = fp + M, M = 10: it opens 6.73 to 7.36 ns (fast), 7.06 to 7.69 (tt), 7.52
*   to 8.14 (slow) after the reference edge, 1.7 ns or more after the TDC read at 5 ns, and
*   closes by 9.88, 10.23, 10.70 ns: at tt and slow after the next reference edge, but at least
*   1.59 ns before the next pulse (11.64, 11.94, 12.29 ns) and long before the read at the next
*   falling edge (15 ns); it sees no pulse. M must be EVEN: the chain's clk1.6 rising edges
*   alternate by +-0.21 ps (tt), +-0.30 (slow), +-0.17 (fast) about their mean (the failure
*   note edge_gen_div-odd-offset). With four-cycle windows both edges of a window have the
*   same parity, so that the alternation cancels within each window (edge_gen_div_diff_m9_ps,
*   M = 9: -0.12, -0.38, -0.11 ps at tt, slow, fast; -0.19, -0.64, -0.11 before r1's stack was
*   reordered; 0.78, 0.64, 0.65 with three-cycle windows). M = 10 is kept: M = 9 was measured
*   with one code pair only, and the margins below are worked out for M = 10.
*   With the pulse moved to about t_i = 0.15 ns after the reference edge: M = 12 (even). The
*   post window then opens -1.01 to -0.38 ns (fast), -0.98 to -0.35 (tt), -0.87 to -0.25 (slow)
*   from the reference edge and closes by 2.14, 2.19, 2.31 ns; the free window opens 6.49 to
*   7.12, 6.52 to 7.15, 6.63 to 7.25 ns and closes by 9.64, 9.69, 9.81 ns, at least 0.34 ns
*   before the next pulse (10.15 ns). M = 10 would open the free window from 5.24 ns (fast),
*   with its m_f rising before a sel change at 5.04 ns; M = 14 would close it after the next
*   pulse (up to 11.05 ns).
*   sel (changes 5.04 ns after the reference edge, 40 ps after the falling one): m is high only
*   in the clk1.6 cycle that ends at its sampling edge (it rises at least 240 ps before that
*   edge and falls at least 149 ps after it, block deck, every corner); its pair register
*   loads at most two cycles before. t_i = 1.64 to 2.29 ns, M = 10: the post window's m_p has
*   fallen by about 2.5 ns (slow); the free window's sampling edge comes at least 6.6 ns after the
*   reference edge (fast: opening 6.73 ns less D plus ckr's 172 ps), so m_f rises after
*   about 6.2 ns and its pair register loads after about 5.4 ns; the loop runs (the failure
*   note trim-edge_gen_div, section "Four-cycle windows and the second-latest code") had m,
*   m_p and m_f at most 18 mV at every sel change, their last transition at least 2.55 ns
*   before one and their next at least 1.35 ns after it. t_i = 0.15 ns, M = 12: m_p has
*   fallen by the reference edge; the free window's
*   sampling edge comes after about 6.38 ns (fast), m_f rises after about 5.95 ns, and its
*   pair register may already hold the pair's match at 5.04 ns, which leaves m_f low (bit 0
*   switches before the register at the pair's first edge). At 5.04 ns neither selected
*   match is under way.
*
* Ports (in order):
*   clk        in   clk1.6, rail to rail (cml2cmos's output); loads: one inverter 1u/0.5u (1.5 um
*                   of gate) plus cw_clk
*   c8 c4 c2 div in the TSPC chain's stage outputs (the divider state); each loads only one
*                   inverter (c8 1u/0.5u, the others 0.6u/0.3u) plus 0.75 fF of route inside
*   fp0..fp3   in   post-injection frame code, fp0 the LSB; static while the loop tunes
*   ff0..ff3   in   free frame code; static while the loop tunes (the logic sets ff = fp + M)
*   sel        in   1 = post-injection window, 0 = free window; changes once a reference period
*                   when neither selected match is under way (above)
*                   (every logic input through the block's own 0.5u/0.3u inverter)
*   pls        in   the injection switch's gate (inj_pulse's output): tapped by one inverter,
*                   1u NMOS / 0.15u PMOS (1.15 um of gate, about 2 fF)
*   win        out  the window, high four clk1.6 cycles; drives the gro_tdc win input
*   fs         out  framing sample: win at the last pulse, held until the next; drives the
*                   logic's bridge (2 fF)
*   vdd, vss        supply
*   Optional parameters (defaults are the design): rwn2, rwn3, rwp3, rwp2 the output and
*   precharge sizes of r1 (rwn2, rwn3, rwp3 also r5); wpw, wnw1, wnw2 the output NOR.
*
* Sizes (every device l = 0.13u, the minimum: logic at 1.6 GHz; its mismatch does not enter the
* window difference, both windows coming through the same r1..r5 and NOR):
*   TSPC flip-flop (edge_gen_div_dff): edge_gen's cell and sizes (stage 1 PMOS 0.8u, NMOS 0.3u;
*     stage 2 NMOS 0.8u, precharge 0.3u; stage 3 PMOS 0.8u, NMOS 0.3u), stage 3's clocked NMOS
*     next to q (the project's failure notes on floating y).
*   r1 (edge_gen_div_dffn2): the same cell with a NOR2 first stage (three PMOS in series 1.2u,
*     1.5 times the two-in-series 0.8u, NMOS 0.3u each; the clocked PMOS at vdd, then u (m)
*     and v (wi) towards x, so that the clocked PMOS's drain stays at vdd while ck is low
*     whatever the inputs do, and r1's load on ckr and its delay do not depend on when m
*     came: with the clocked PMOS next to x, as in edge_gen_div_dff, the stack was still
*     settling at slow when m came 240 ps before the sampling edge, and codes 3/13 differed by
*     -0.567 ps, block deck at slow, see below) and edge_gen's r1 sizes: stage 2 NMOS
*     1.2u, stage 3 NMOS 1.0u, PMOS 1.5u (they make the opening edge and drive the NOR's 3 um of
*     gate, wi's NOR and r2), precharge 1u (y at its rail at the sampling edge however late m
*     came: edge_gen's failure note "the sel=1 window came out narrower at slow").
*   r5: stage 2 NMOS 1.2u, stage 3 NMOS 1.0u, PMOS 1.5u (makes the closing edge: the sizes that
*     r4 had with three-cycle windows, so that the closing edge is made as before).
*   r2, r3, r4: the plain cell. They only shift: each output drives one flip-flop input (r4
*     the inverter r4n) and has a whole clk1.6 cycle to settle, so they need no more than
*     r2 and r3 had; r4, which made the closing edge of three-cycle windows, is now such a
*     shift stage and is sized like r2 and r3. r4n 0.6u/0.3u (one 1.1 um flip-flop input).
*     r4n is the inverter, and not r5's own cell, because the TSPC cell inverts: a fifth
*     inverting stage alone would give not r5, and an inverter after it would put its delay
*     in the closing edge; inside the shift register it is in no timed path.
*   wi NOR2 0.6u PMOS in series, 0.3u NMOS: it only holds r1 (one cycle to settle).
*   Output NOR: edge_gen's (series PMOS 2u each, NMOS 1u on r1n, 0.6u on r5).
*   Clock: six inverters clk -> ckr (1u/0.5u, three of 0.6u/0.3u, 1u/0.5u, 3u/1.5u): the last
*     drives r1..r5's clocks (4.4, 2.2, 2.2, 2.2, 3.3 um of gate, 14.3 um) and 25 um of route with
*     PMOS twice the NMOS; the five before it set ckr's delay (240 ps at tt, 343 at slow,
*     172 at fast after the rising clk edge, iteration deck) so that r1
*     samples m in the middle of the cycle in which it is valid: m rises 236 ps or more
*     before the sampling edge and falls 151 ps or more after it (block deck, every corner).
*     With four inverters (164 ps at tt) and bit 0 three inverters deep, m came 63 ps before
*     the edge at slow and the two windows differed by 6 ps (iteration deck).
*   State inverters: c8 -> s0n 1u/0.5u (it drives c8b's 1.8 um, d0b's 1.2 um and four
*     transmission gates), c8b 1.2u/0.6u (the two pair registers' clocks, 2 x 2.9 um, and two
*     transmission gates), d0b 0.8u/0.4u; the others 0.6u/0.3u. Each chain output sees one
*     inverter, so that the ripple (the chain's timing) hardly moves.
*   Bit 0 is taken from s0n (complement) and d0b (true, one inverter later): its mismatch bit
*     changes 126 to 205 ps after c8 at tt (183 to 275 at slow), before the pair register's
*     output (225 to 272 at tt, 319 to 381 at slow; iteration deck); with bit 0 three and four
*     inverters deep it came up to 130 ps after the register at slow and was the late input
*     (the failure note edge_gen_div-ripple).
*   Pair registers: the TSPC cell with stage 2 NMOS 1u, stage 3 NMOS 0.6u, PMOS 0.8u,
*     precharge 0.5u: their clock-to-output (about 100 ps at slow) is the decode's longest part.
*   Transmission gates 0.3u NMOS / 0.5u PMOS (edge_gen's); the select 0.6u/1u (it drives m:
*     r1's 1.5 um of input gate and 1.5 fF). NOR3 0.9u series PMOS / 0.3u (not on a timed
*     path: the upper bits settle 736 ps after c8's rise at slow, 514 ps before the next one,
*     by the chain's delays). Match NOR2 2u series PMOS /
*     0.5u NMOS (its rise is on the critical path).
*   Logic input inverters 0.5u/0.3u (edge_gen's sel inverter), the second inverter of each
*     code bit and of sel the same: static nodes, their size sets no timing.
*   Sampler: tap 1u NMOS / 0.15u PMOS (the pulse is 45 ps wide: the NMOS pulls pt down within
*     it, the weak PMOS lets it recover over about 100 ps); set PMOS 1.5u; latch inverter
*     0.6u/0.6u and keeper 0.3u whose pull-down is in series with a 0.3u NMOS gated by pt (no
*     fight while pt is low); reset NMOS 0.6u in series with 0.6u gated by pt; five reset-delay
*     inverters 0.3u/0.15u (the one-shot's width); sck 0.5u/0.25u from osb and scn 0.5u/0.3u
*     (together they set the sampler's delay: D_s); the master-slave flip-flop is edge_gen's
*     synchroniser cell (static: it holds fs for the 10 ns to the next pulse); fs inverter
*     0.6u/0.3u.
* Estimated wire loads (0.15 fF per um of route; every net that switches; the static code and
*   sel nets have none): clk 10 um (cw_clk 1.5 fF), ck1..ckn 5 um each (0.75 fF), ckr 25 um
*   (3.75 fF); c8, c4, c2, div 5 um from the cell's edge (0.75 fF; the route from the chain
*   belongs to the level above); s0n, s1n, s1b, s2n, s2b, s3n, s3b, d0b 10 um (1.5 fF); c8b
*   20 um (3 fF); the eight mismatch bits y and hp, hf 5 um (0.75 fF); hqnp, hqnf, mp, mf, m,
*   wi, r1n, r5 10 um (1.5 fF); r4, r4n 5 um (0.75 fF); win 20 um to the cell's edge (3 fF); pls 5 um inside the cell
*   (0.75 fF; the route to the switch belongs to the level above), pt, os, osb 5 um (0.75 fF),
*   sck, scn 10 um (1.5 fF), fs 10 um to the cell's edge (1.5 fF).
*
* Start: nothing is reset. The flip-flops start from the operating point; r1 can hold itself
*   (through wi) only until r5 has risen, so any start state is flushed within ten cycles,
*   and the pair registers within two c8 cycles. The sampler's one-shot is a loop through
*   its latch and reset delay: the block deck gives .ic os = 0, osb = vdd, osr = 0 (without
*   it the operating point failed at slow, also with source stepping). The first reference
*   period should not be used.
*
* Transistors: 245 MOSFETs (logic inputs 36, state inverters 18, mismatch gates 32, pair
*   registers with their NOR3s 30, match NOR2s and select 12, clock inverters 12, r1..r5 with
*   r4n, wi and the output NOR 57, framing sampler 48).
*
* Simulated (schematic, with the estimated wire loads; hand runs of the block deck
* benches/edge_gen_div.sp through benches/ngrun.py, 2026-12-20, four-cycle windows and r1's
* stack as above, this file as committed at f5e8e74, run folders build/run/egd4m.tt,
* egd4m.slow, egd4m.fast; the same figures to the last digit as build/run/egdm2_wave.* (the
* deck with a copy of this cell and its nodes written out): the real divider chain from a 3.2 GHz
* sine through 100 ohm a side, codes and sel through 1 kohm, pls a 45 ps pulse through 30 ohm
* into 290 fF, win into the real gro_tdc, fs into 2 fF; the deck prints each row as
* edge_gen_div_NAME):
*                                               tt        slow      fast
*   width1_ps  (sel = 1, code 2, two windows)  2537.95   2553.44   2528.01
*   width0_ps  (sel = 0, code 12, two windows) 2538.08   2553.69   2528.11
*   diff_ps    (sel 1 - sel 0, M = 10)         -0.133    -0.239    -0.103    (< 0.5 required)
*   width1_c3_ps (code 3)                      2537.96   2553.32   2528.00
*   width0_c13_ps (code 13)                    2538.17   2553.66   2528.11
*   diff_c3_ps (code 3 - code 13, M = 10)      -0.204    -0.340    -0.115    (< 0.5 required)
*   diff_m9_ps (code 3 - code 12, M = 9)       -0.122    -0.378    -0.107
*   open1_clk_ps (code 2 after its clk edge)   388.20    548.58    280.12
*   open0_clk_ps (code 12 after its clk edge)  388.07    548.33    280.02
*   open1_ref_c2_ps / c3 (after t_ref)         1133.1 / 1757.6   1403.6 / 2028.2   948.7 / 1573.4
*   step1_ps (code 2 -> 3)                     624.55    624.54    624.67
*   open0_ref_c12_ps / c13 (after t_ref)       7382.9 / 8007.4   7653.4 / 8277.8   7198.6 / 7823.2
*   step0_ps (code 12 -> 13)                   624.48    624.45    624.66
*   setup_ps (m's rise to r1's sampling edge)  359.2     245.2     433.3
*   hold_ps  (sampling edge to m's fall)       206.3     287.7     146.9
*   glitch_mv (highest win outside windows)    42.7      41.9      47.4
*   dip_mv   (lowest win inside, below vdd)    37.1      68.9      19.1
*   fs_delay_ps (pls rise to the sampler clock) 124.1    228.3     90.7      (75 to 325 allowed)
*   ts_after_open_ps / ts_before_close_ps      934.0 / 1604.0  767.6 / 1785.8  1085.0 / 1443.0
*   fs_in (pulse inside code 2's window)       1 (1.20 V) 1 (1.14 V) 1 (1.26 V)
*   fs_out (pulse in the next period, no window) 0 (0.2 uV) 0 (0.7 uV) 0 (-2.5 uV)
*   idd_ua (block supply, four periods)        242.5     223.8     262.9
*   The widths exceed four cycles by e = 28 to 53 ps (the closing edge, r5 then the NOR's
*   NMOS, is slower than the opening edge), common to both windows; the openings are those of
*   the three-cycle windows within 4 to 8 ps (ckr drives one flip-flop more).
*   Code-dependent opening at slow, before r1's stack was reordered (the same deck with the
*   clocked PMOS next to x, run folders build/run/egd4.tt, egd4.slow, egd4.fast): diff -0.179,
*   -0.135, -0.104 ps, diff_c3 -0.126, -0.567 (past the 0.5 ps limit), -0.114, diff_m9 -0.191,
*   -0.638, -0.105 (tt, slow, fast); widths 2537.76, 2552.21, 2527.72 ps. A waveform run of it
*   at slow (build/run/egd4_wave.slow, the deck with the nodes written out; crossings at
*   vdd/2) put the difference in the opening edge: the closing edges of every window took the
*   same time after their clk1.6 edge within 0.3 ps (600.0 to 600.4), with no stage differing by more than 0.01 ps between a post and a free
*   window; at the opening code 3's took 0.57 ps longer than code 13's (548.33 against
*   547.76), 0.26 ps of it in ckr's last inverter, 0.15 ps in r1 and 0.21 ps in the output
*   NOR, while the five inverters before them agreed within 0.05 ps. m reached r1 later for
*   code 3 (240.2 ps before the sampling edge against 248.0 for code 13; 253.9 and 249.9 for
*   codes 2 and 12), and r1's first-stage node x was still falling: 438 mV 100 ps before the
*   edge for code 3 against 329 mV for code 13 (250 and 304 mV for codes 2 and 12). The output
*   NOR's part is the same 0.2 ps in both pairs (a post window's opening against a free
*   window's), the ckr and r1 parts follow m's arrival. So the opening edge depends on how far
*   r1's first stage has settled at its sampling edge (through r1's clock load on ckr and its
*   own delay), and m's slow rise through the select gate leaves it
*   settling in the last 100 ps at slow; with three-cycle windows the same pair differed by
*   -0.448 ps at slow. Tried first: two inverters (0.6u/0.3u, 1u/0.5u) between m and r1, for a
*   sharp input edge (build/run/egdm_wave.slow): they delayed r1's input by about 140 ps at
*   slow (setup 103 ps) and made diff_c3 -1.154 ps; not kept. Kept: r1's stack reordered (the
*   clocked PMOS at vdd), which gave the table above.
*   The block's clk1.6 rising edges come from the chain: their period-2 alternation
*   (+-0.21/0.30/0.17 ps at tt/slow/fast, the same over a whole frame within 0.02 ps) cancels
*   within a four-cycle window.
* Three-cycle windows (the commit before four-cycle windows, c6d6967's deck): width1 1911.34,
*   1925.46, 1901.71 ps; diff -0.062, 0.014, -0.044; diff_c3 -0.048, -0.448, -0.042; diff_m9
*   0.783, 0.643, 0.649 (tt, slow, fast); a pair at slow with codes 0 and 10: -0.28 ps.
* With the kit's mismatch, four-cycle windows: in a work tree's detector bench on this block's
*   short deck (ten samples at tt, 2026-12-20) eight samples gave |P - F| 0.132 to 0.209 ps, one
*   (seed 8) no window after the start-up period: its match m and r1 worked, but r5 stayed high, so
*   win = NOR(r1n, r5) stayed low and r1 was not held (docs/failures/loop-edge_gen_div.md);
*   the shift stages r2..r5 and r4n are not yet sized for mismatch.
* With the kit's mismatch, three-cycle windows (not rerun with four; hand runs of the block
*   deck at tt, 2026-12-20: the kit's mos_tt_mismatch section in place of mos_tt, ngspice
*   rndseed 1 to 4, one sample a run):
*                                  seed 1    seed 2    seed 3    seed 4    (no mismatch)
*   diff_ps (codes 2/12, M = 10)   -0.098    -0.053    -0.091    -0.091    -0.062
*   diff_c3_ps (codes 3/13)        -0.060    -0.060    -0.038    -0.049    -0.048
*   diff_m9_ps (M = 9)             0.758     0.838     0.797     0.676     0.783
*   width1_ps                      1911.59   1912.49   1903.68   1910.79   1911.34
*   open1_clk_ps                   385.07    370.47    389.82    382.26    381.67
*   setup_ps / hold_ps             347.7/206.7 347.8/211.1 358.9/205.4 365.7/207.3 352.9/211.5
*   fs_delay_ps                    126.97    124.97    127.09    123.81    124.1
*   The widths move together by up to 8.8 ps; their difference stays within 0.10 ps
*   (M = 10). Four samples only; slow and fast were not run with mismatch.
* Not done: mismatch with four-cycle windows, more samples, and slow and fast with mismatch;
*   the loop and detector decks with this block (it does not replace edge_gen yet; the trim
*   deck benches/trim_div.sp was run with it by hand); a framing sweep over
*   all 16 codes (the deck runs codes 2, 3, 12, 13 only); r1's setup time; code pairs other
*   than 2/12, 3/13 and 0/10 for the code-dependent width at slow.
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

* NOR2 and NOR3
.subckt edge_gen_div_nor2 a b y vdd vss wp=1u wn=0.3u
xpa s1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b s1 vdd sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends edge_gen_div_nor2
.subckt edge_gen_div_nor3 a b c y vdd vss
xpa s1 a vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xpb s2 b s1 vdd sg13_lv_pmos w=0.9u l=0.13u
xpc y c s2 vdd sg13_lv_pmos w=0.9u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends edge_gen_div_nor3

* ---- logic inputs: each through its own inverter, then a second for the true polarity -------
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
xbp0 fpn0 fpb0 vdd vss edge_gen_div_inv
xbp1 fpn1 fpb1 vdd vss edge_gen_div_inv
xbp2 fpn2 fpb2 vdd vss edge_gen_div_inv
xbp3 fpn3 fpb3 vdd vss edge_gen_div_inv
xbf0 ffn0 ffb0 vdd vss edge_gen_div_inv
xbf1 ffn1 ffb1 vdd vss edge_gen_div_inv
xbf2 ffn2 ffb2 vdd vss edge_gen_div_inv
xbf3 ffn3 ffb3 vdd vss edge_gen_div_inv

* ---- divider state: each stage output through one small inverter (the chain's only load), then
* a second for the true polarity; c8's second inverter is also the clock of the pair registers
xs0n c8 s0n vdd vss edge_gen_div_inv wp=1u wn=0.5u
xs0b s0n c8b vdd vss edge_gen_div_inv wp=1.2u wn=0.6u
* bit 0 delayed by about the pair register's clock-to-output time, so that both inputs of the
* one-cycle match change together and the match is valid for a whole clk1.6 cycle
xd01 s0n d0b vdd vss edge_gen_div_inv wp=0.8u wn=0.4u
xs1n c4 s1n vdd vss edge_gen_div_inv wp=0.6u wn=0.3u
xs1b s1n s1b vdd vss edge_gen_div_inv wp=0.6u wn=0.3u
xs2n c2 s2n vdd vss edge_gen_div_inv wp=0.6u wn=0.3u
xs2b s2n s2b vdd vss edge_gen_div_inv wp=0.6u wn=0.3u
xs3n div s3n vdd vss edge_gen_div_inv wp=0.6u wn=0.3u
xs3b s3n s3b vdd vss edge_gen_div_inv wp=0.6u wn=0.3u

* ---- mismatch bits: y = (code bit == state bit), i.e. the code bit differs from the count bit
* C = not(state): code bit 1 passes the state's true level, code bit 0 its complement
xyp0 d0b s0n yp0 fpb0 fpn0 vdd vss edge_gen_div_tgmux
xyp1 s1b s1n yp1 fpb1 fpn1 vdd vss edge_gen_div_tgmux
xyp2 s2b s2n yp2 fpb2 fpn2 vdd vss edge_gen_div_tgmux
xyp3 s3b s3n yp3 fpb3 fpn3 vdd vss edge_gen_div_tgmux
xyf0 d0b s0n yf0 ffb0 ffn0 vdd vss edge_gen_div_tgmux
xyf1 s1b s1n yf1 ffb1 ffn1 vdd vss edge_gen_div_tgmux
xyf2 s2b s2n yf2 ffb2 ffn2 vdd vss edge_gen_div_tgmux
xyf3 s3b s3n yf3 ffb3 ffn3 vdd vss edge_gen_div_tgmux

* ---- pair registers: the upper three bits' match, sampled on c8's rising edge (the edge that
* starts the next pair, before its ripple reaches c4): hqn = not(match of the pair just left)
xhp yp1 yp2 yp3 hp vdd vss edge_gen_div_nor3
xhf yf1 yf2 yf3 hf vdd vss edge_gen_div_nor3
xqp hp hqnp c8b vdd vss edge_gen_div_dff wn2=1u wn3=0.6u wp3=0.8u wp2=0.5u
xqf hf hqnf c8b vdd vss edge_gen_div_dff wn2=1u wn3=0.6u wp3=0.8u wp2=0.5u
* the match of one clk1.6 cycle: the pair register and bit 0
xmp hqnp yp0 mp vdd vss edge_gen_div_nor2 wp=2u wn=0.5u
xmf hqnf yf0 mf vdd vss edge_gen_div_nor2 wp=2u wn=0.5u
* select
xmux mp mf m selb seln vdd vss edge_gen_div_tgmux wn=0.6u wp=1u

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
xr5 r4n r5 ckr vdd vss edge_gen_div_dff wn2={rwn2} wn3={rwn3} wp3={rwp3}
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
cw_c8b c8b vss 3f
cw_s1n s1n vss 1.5f
cw_s1b s1b vss 1.5f
cw_s2n s2n vss 1.5f
cw_s2b s2b vss 1.5f
cw_s3n s3n vss 1.5f
cw_s3b s3b vss 1.5f
cw_yp0 yp0 vss 0.75f
cw_yp1 yp1 vss 0.75f
cw_yp2 yp2 vss 0.75f
cw_yp3 yp3 vss 0.75f
cw_yf0 yf0 vss 0.75f
cw_yf1 yf1 vss 0.75f
cw_yf2 yf2 vss 0.75f
cw_yf3 yf3 vss 0.75f
cw_hp hp vss 0.75f
cw_hf hf vss 0.75f
cw_hqnp hqnp vss 1.5f
cw_hqnf hqnf vss 1.5f
cw_mp mp vss 1.5f
cw_mf mf vss 1.5f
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
