* gro_tdc -- gated ring oscillator TDC: five-stage ring held while win is low, 4-bit counter
*
* Topology:
*   win -> [inv A] -> wa -> [inv B] -> en ..... gates of the five footers (NMOS)
*                      wa -> [always-on transmission gate] -> winb ... gates of the five headers
*   ring: s4 -> stage 0 -> s0 -> stage 1 -> s1 -> ... -> stage 4 -> s4 (five inverting stages)
*     stage i: header PMOS (vdd-h_i, gate winb) / PMOS h_i-s_i / NMOS s_i-g_i / footer NMOS
*     (g_i-vss, gate en); input s_(i-1). While win is high the ring runs; while win is low
*     every stage's header and footer are off and each node holds its charge, a node caught
*     mid-swing included; it resumes from there at the next window.
*   step dither: dith -> inverter (xdip, xdin) -> dn -> gate of the PMOS switch xsw between s2
*     and ld; ld carries a small load (the drain junction of xcl, an NMOS held off). dith = 1
*     puts the load on s2 and lengthens the step by about 0.4 %; dith = 0 leaves only the switch's
*     own junction on s2.
*   read: s_i -> inverter -> r_i -> inverter -> p_i (p_i = s_i as a logic level); p0 has a
*     weak keeper inverter p0 -> r0, so a held s0 near mid-swing still gives p0 at a rail.
*   count: bit 0 = rising-edge TSPC toggle clocked by p0 (its stage-3 node is q0); bits 1..3 =
*     falling-edge TSPC toggles (gro_tdc_nbit) each clocked by the bit below: a ripple up
*     counter of rising edges of s0, wrapping at 16. The count and the index both come from
*     p0, so they agree at every read.
*   Code (architecture page, "GRO TDC code"): after a rising edge of s0 the held nodes s0..s4
*     read 11010 (index 0), 10010, 10110, 10100, 10101, 00101, 01101, 01001, 01011, 01010
*     (index 9), then 11010 with the count one higher; fine = 10*count + index mod 160 and
*     one step is one stage delay. Checked against the logic's decode table in the deck.
*
* Ports (in order):
*   win        in   window, high = ring runs; from edge_gen_div's output NOR (four clk1.6 cycles);
*                   about 4.5 um of gate (inverter A) plus the route of the level above
*   q0..q3     out  count of rising edges of s0, q0 the LSB, wrapping; read while win is low
*   p0..p4     out  held ring nodes s0..s4 as rail-to-rail levels; read while win is low
*   dith       in   step dither from the logic (a pseudo-random bit, changed once per pair of
*                   windows at a falling reference edge, when the ring is held): 1 = the ring's
*                   step about 0.4 % longer. Last before the supplies, so that the older ports
*                   keep their places. 0.45 um of gate (its inverter).
*   vdd, vss        supply
*
* Sizes (l = 0.13u unless given):
*   ring PMOS xp* 1.6u, NMOS xn* 0.8u, l 0.13u: sweep at tt (this block's deck, stage delay =
*     mean time between successive ring-node crossings in the windows):
*       l 0.26u, PMOS 1u, NMOS 0.5u, header 1.5u, footer 0.8u        117 ps (deck lsb figure)
*       l 0.13u, same widths                                          65 ps
*       l 0.13u, 1.2u / 0.6u, header 2.4u, footer 1.2u                56 ps (slow 78, fast 40)
*       l 0.13u, 1.6u / 0.8u, header 3.2u, footer 1.6u (chosen)       50 ps (slow 70, fast 37)
*     Minimum length: the first cut at twice the minimum was at 117 ps, twice the target
*     (40 to 60 ps at tt). Past 1.6u the stages mostly load themselves (1.2u to 1.6u gave
*     only 56 to 50 ps). PMOS twice the NMOS: rising and falling steps 52 and 49 ps.
*   headers xpe* 3.2u, footers xne* 1.6u: twice the device they feed, so that the series
*     switch's resistance is about half the ring device's. One header and one footer per
*     stage: a node held mid-swing then has no path to any other node (with shared switched rails, a held mid-swing stage would
*     conduct between the common rails and pull the other held nodes toward it; reasoning,
*     not simulated). Holding: at slow (105 C) the held nodes move by at most 25 mV between
*     2 ns and 7.8 ns after the window closes (after a first charge sharing of about
*     90 mV), far from flipping a node that sits at a rail.
*   driver: A (xmwp 3u, xmwn 1.5u) loads win with 4.5 um of gate; it drives inverter B and,
*     through the transmission gate (xmtn, xmtp 3u, gates at vdd and vss, always on), the
*     headers' 16 um plus 6 fF of route. B (xmep 4u, xmen 2u) drives the footers' 8 um plus
*     6 fF. Measured at tt: win to en 140 ps (rising) and 131 ps (falling), win to winb 120
*     and 111 ps, so the ring's on time follows the window to within 9 ps; en edges 63/44 ps,
*     winb edges 106/131 ps (20 to 80 %).
*   step dither (why it is there: the ring holds its phase from window to window, and where a
*     pair of windows advances it by nearly a whole number of steps or a simple fraction, at
*     some corner or temperature, the residues repeat and the mean of P - F is biased; the
*     logic's dith changes the step from pair to pair, never within a pair, so that the
*     residues spread and P - F itself carries no dither; architecture page, "GRO TDC code"):
*     the change wanted is about 0.4 % of the step: about 0.4 step a pair of windows (99 steps
*     at tt), so the residue wanders over a whole step in a few tens of pairs, while the
*     pair's own error stays zero. Node s2 carries about 8 fF (the next stage's 2.4 um of gate,
*     its own drains, the read inverter and 1.5 fF of wire: an estimate), and one node's two
*     edges are a fifth of the period, so 0.4 % of the step is about 2 % of s2's load, 0.15 fF.
*     Switch: a PMOS (xsw, 0.15u, the least width), so that one inverter gives on for dith =
*     1; it passes s2 from vdd down to about its threshold, enough for a load on one node.
*     Load: the drain junction of a 0.15u NMOS held off (xcl); a gate was too large. Tried at
*     tt (schematic, this block's deck, hand runs 2026-12-21, gro_tdc_dith_pct):
*       switch 0.3u, NMOS gate 0.3u / 0.13u (source, drain at vss) on ld       1.04 %
*       switch 0.15u, NMOS gate 0.22u                                           0.70 %
*       switch 0.15u, NMOS gate 0.15u                                           0.59 %
*       switch 0.15u, PMOS gate 0.15u (source, drain, bulk at vdd)              0.47 %
*       switch 0.15u, NMOS 0.15u held off, its drain junction (chosen)          0.44 %
*       switch 0.15u alone (its own junction on ld)                             0.29 %
*     The switch's junction on s2 is there at either dith: against the block without the
*     dither the step at dith = 0 is 0.26 % longer at tt (ring period over the windows, 50.45
*     -> 50.58 ps) and 0.28 % at slow (70.38 -> 70.58 ps), same deck, hand runs 2026-12-21.
*     dn's inverter xdip 0.3u / xdin 0.15u: the least load on the logic's output; it drives
*     only the switch's gate. A change of dith while the ring is held shares ld's charge with
*     s2 (ld's junction is about 1/50 of s2's load) and couples dn's edge through xsw's
*     overlap: the deck's third run (dith changed in each hold, before the read) moved the
*     held s2 by 0.3 to 56 mV at tt (56 mV at the first change, ld floating before it), 9 to
*     17 mV at slow and 11 to 50 mV at fast, with every read valid, the counts equal to p0's edges and the read margin
*     unchanged (the table below). A held node moved so shifts the ring's phase between two
*     pairs, never within one (the logic changes dith only between pairs).
*   read inverters xra* 0.4u / 0.2u: the least load on the ring node (0.6 um of gate);
*     xrb1..4 0.6u / 0.3u drive the logic's bridge (2 fF); xrb0 1.2u / 0.6u drives bit 0's
*     clock (2.3 um of gate) and the bridge; keeper xrk0p 0.15u/0.4u, xrk0n 0.15u/0.8u, weak
*     against xra0 (W/L an eighth of xra0's), so it only adds hysteresis.
*   counter: TSPC cells of the div_tspc2 class (NMOS 0.3 to 0.6u, PMOS 0.5 to 0.8u): bit 0
*     must toggle at 1/(10 x stage delay), 2.0 GHz at tt and 2.7 GHz at fast; the deck counts
*     correctly at every corner, and the counter's dynamic nodes hold through the 8 ns read
*     gap at slow (105 C).
* Estimated wire loads (0.15 fF per um): each ring node s0..s4 to the next stage and its read
*   inverter 10 um (1.5 fF); en and winb along the five stages 40 um each (6 fF); p0 to bit
*   0's clock gates 8 um (1.2 fF); q0..q2 to the next bit 5 um (0.75 fF). Routes to the logic
*   belong to the level above.
*
* Start: the level above gives .ic s0..s4 = 1 1 0 1 0 (index 0) and q0..q3 = 0 and, for the
*   counter's floating nodes, .ic c0x = 0, c0y = vdd, xb1.y = xb2.y = xb3.y = vdd (all inside
*   this instance): without the last five the operating point puts bit 0 in the other state
*   and the first read shows count 1 (fine 10).
*
* Measured (schematic, benches/blocks/gro_tdc.sp: win from a NOR2 like edge_gen's output,
* six windows of 0.9, 1.875, 2.5, 1.25, 3.1, 1.875 ns each followed by an 8 ns hold, q and p
* read 0.2 ns before the next window, decoded with the logic's table; dith = 0 but for the
* last two columns; hand runs of the deck on this file, 2026-12-21, python3 benches/ngrun.py
* benches/blocks/gro_tdc.sp --corner C, run folders build/run/gro_tdc.tt, .slow, .fast):
*   corner  lsb ps  decode  count   fit lsb  fit offset  idd uA  margin  step ps       dith
*                   errors  errors  ps       ps                  mV      dith 0 / 1    pct
*   tt      52.0    0       0       50.95    29.5        59.1    598     50.58 / 50.80  0.437
*   slow    74.1    1       0       68.87    111.2       40.5    570     70.58 / 70.88  0.416
*   fast    37.6    0       0       36.43    47.4        85.1    630     36.80 / 36.97  0.470
*   lsb = mean of width/increment; fit = least-squares width = lsb*increment + offset (the
*   offset, about one step, is the start and stop dead time of the ring; it is the same for
*   both windows and cancels in their difference); step = the ring's period over the windows
*   / 10 (the deck's header), the figure that the dither's share comes from. idd: win high
*   19 % of the time. All 7 reads valid at every corner; the count's change in every window
*   equal to the rising edges of p0, the counter's clock, at every corner (count errors 0).
*   Third run, dith changed in each hold (the deck's toggle figures): invalid reads 0, count
*   errors 0, read margin 600 / 570 / 630 mV, held s2 moved by at most 55.8 / 16.6 / 49.9 mV
*   (tt / slow / fast).
*   slow's decode error: window 5 (3062 ps) counted 43 against round(3062 / 74.12) = 41; the
*   ring's own period gives 3062 ps = 43.4 steps of 70.58 ps, and the window before it left a
*   residue that the next count carries, so the count is right and the check's prediction
*   (lsb = mean of width / increment, which includes the dead time) is two low: the check
*   is kept as it was. The block before the dither (the same deck with a dith port that goes
*   nowhere, hand runs 2026-12-21): tt 52.17 / 0 / 50.02 / 63.37, slow 73.46 / 0 / 70.59 /
*   55.27 (lsb, decode errors, fit lsb, fit offset), steps 50.45 and 70.38 ps: the fit's
*   figures move by a count in one window or two (the residues carried with a 0.26 % longer
*   step), not by the ring, whose step moved by 0.26 and 0.28 %.
*   Expect the extracted ring at 0.45 to 0.8 of this speed (the known figure for rings here).
*
* Transistors: 88 MOSFETs (driver 6, ring 20, step dither 4, read buffers 22, counter 36).
.subckt gro_tdc win q0 q1 q2 q3 p0 p1 p2 p3 p4 dith vdd vss
* ---- gate driver: en (footers) = win after two inverters; winb (headers) = wa after an
* always-on transmission gate, so that both enables follow win with about the same delay
xmwp wa win vdd vdd sg13_lv_pmos w=3u l=0.13u
xmwn wa win vss vss sg13_lv_nmos w=1.5u l=0.13u
xmep en wa vdd vdd sg13_lv_pmos w=4u l=0.13u
xmen en wa vss vss sg13_lv_nmos w=2u l=0.13u
xmtn winb vdd wa vss sg13_lv_nmos w=3u l=0.13u
xmtp winb vss wa vdd sg13_lv_pmos w=3u l=0.13u
* ---- ring: stage i drives s_i from s_(i-1) (s0 from s4), each with its own header and footer
xpe0 h0 winb vdd vdd sg13_lv_pmos w=3.2u l=0.13u
xp0  s0 s4 h0 vdd sg13_lv_pmos w=1.6u l=0.13u
xn0  s0 s4 g0 vss sg13_lv_nmos w=0.8u l=0.13u
xne0 g0 en vss vss sg13_lv_nmos w=1.6u l=0.13u
xpe1 h1 winb vdd vdd sg13_lv_pmos w=3.2u l=0.13u
xp1  s1 s0 h1 vdd sg13_lv_pmos w=1.6u l=0.13u
xn1  s1 s0 g1 vss sg13_lv_nmos w=0.8u l=0.13u
xne1 g1 en vss vss sg13_lv_nmos w=1.6u l=0.13u
xpe2 h2 winb vdd vdd sg13_lv_pmos w=3.2u l=0.13u
xp2  s2 s1 h2 vdd sg13_lv_pmos w=1.6u l=0.13u
xn2  s2 s1 g2 vss sg13_lv_nmos w=0.8u l=0.13u
xne2 g2 en vss vss sg13_lv_nmos w=1.6u l=0.13u
xpe3 h3 winb vdd vdd sg13_lv_pmos w=3.2u l=0.13u
xp3  s3 s2 h3 vdd sg13_lv_pmos w=1.6u l=0.13u
xn3  s3 s2 g3 vss sg13_lv_nmos w=0.8u l=0.13u
xne3 g3 en vss vss sg13_lv_nmos w=1.6u l=0.13u
xpe4 h4 winb vdd vdd sg13_lv_pmos w=3.2u l=0.13u
xp4  s4 s3 h4 vdd sg13_lv_pmos w=1.6u l=0.13u
xn4  s4 s3 g4 vss sg13_lv_nmos w=0.8u l=0.13u
xne4 g4 en vss vss sg13_lv_nmos w=1.6u l=0.13u
* ---- read buffers: p_i = s_i through two inverters; p0 with a weak keeper (r0 <- p0)
xra0p r0 s0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xra0n r0 s0 vss vss sg13_lv_nmos w=0.2u l=0.13u
xrb0p p0 r0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xrb0n p0 r0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xrk0p r0 p0 vdd vdd sg13_lv_pmos w=0.15u l=0.4u
xrk0n r0 p0 vss vss sg13_lv_nmos w=0.15u l=0.8u
xra1p r1 s1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xra1n r1 s1 vss vss sg13_lv_nmos w=0.2u l=0.13u
xrb1p p1 r1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrb1n p1 r1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xra2p r2 s2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xra2n r2 s2 vss vss sg13_lv_nmos w=0.2u l=0.13u
xrb2p p2 r2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrb2n p2 r2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xra3p r3 s3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xra3n r3 s3 vss vss sg13_lv_nmos w=0.2u l=0.13u
xrb3p p3 r3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrb3n p3 r3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xra4p r4 s4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xra4n r4 s4 vss vss sg13_lv_nmos w=0.2u l=0.13u
xrb4p p4 r4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrb4n p4 r4 vss vss sg13_lv_nmos w=0.3u l=0.13u
* ---- bit 0: rising-edge TSPC toggle clocked by p0; q0 is its stage-3 node
xc0m1 c0a q0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xc0m2 c0x p0 c0a vdd sg13_lv_pmos w=0.6u l=0.13u
xc0m3 c0x q0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc0m4 c0y p0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xc0m5 c0y c0x c0b vss sg13_lv_nmos w=0.6u l=0.13u
xc0m6 c0b p0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xc0m7 q0 c0y vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xc0m8 q0 p0 c0c vss sg13_lv_nmos w=0.6u l=0.13u
xc0m9 c0c c0y vss vss sg13_lv_nmos w=0.6u l=0.13u
* ---- bits 1..3: falling-edge TSPC toggles (the dual cell), each clocked by the bit below
.subckt gro_tdc_nbit clk q vdd vss
xm1 a q vss vss sg13_lv_nmos w=0.3u l=0.13u
xm2 x clk a vss sg13_lv_nmos w=0.3u l=0.13u
xm3 x q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm4 y clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xm5 y x b vdd sg13_lv_pmos w=0.8u l=0.13u
xm6 b clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xm7 q y vss vss sg13_lv_nmos w=0.4u l=0.13u
xm8 q clk c vdd sg13_lv_pmos w=0.8u l=0.13u
xm9 c y vdd vdd sg13_lv_pmos w=0.8u l=0.13u
.ends gro_tdc_nbit
xb1 q0 q1 vdd vss gro_tdc_nbit
xb2 q1 q2 vdd vss gro_tdc_nbit
xb3 q2 q3 vdd vss gro_tdc_nbit
* ---- step dither: dith -> inverter -> dn; PMOS switch s2 - ld (gate dn, on when dith = 1);
* the load on ld is the drain junction of an NMOS held off (gate, source and bulk at vss)
xdip dn dith vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdin dn dith vss vss sg13_lv_nmos w=0.15u l=0.13u
xsw  ld dn s2 vdd sg13_lv_pmos w=0.15u l=0.13u
xcl  ld vss vss vss sg13_lv_nmos w=0.15u l=0.13u
* ---- estimated wire loads (0.15 fF per um)
cw_s0 s0 vss 1.5f
cw_s1 s1 vss 1.5f
cw_s2 s2 vss 1.5f
cw_s3 s3 vss 1.5f
cw_s4 s4 vss 1.5f
cw_winb winb vss 6f
cw_en en vss 6f
cw_p0 p0 vss 1.2f
cw_q0 q0 vss 0.75f
cw_q1 q1 vss 0.75f
cw_q2 q2 vss 0.75f
.ends gro_tdc
