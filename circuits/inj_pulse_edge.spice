* inj_pulse_edge -- injection pulse generator at the reference edge: one narrow pulse on the
*   switch gate after each rising ref edge, with no delay line (for the divider-framed windows)
*
* Topology
*   ref -> i1 -> s1 -> i2 -> s2 -> i3 -> s3 -> i4 -> s4 -> i5 -> a     input buffer chain, 5 inverters
*         (s1 falls, s2 rises, s3 falls, s4 rises, a falls at each rising ref edge)
*   s4 --rppd 4.9u x 0.5u--> s4r;  NOR2(s4r on the NMOS, s4 on the PMOS, enb) -> x1 -> i6 -> b
*                                                                   the delayed, gated edge
*   output NOR2(a, b): pulse = not a and not b
*        vdd --P(b)--o1--P(a)-- pulse --N(a)||N(b)-- vss
*   The pulse former of inj_pulse (circuits/inj_pulse.spice) without its RC delay: ref enters
*   the block's own inverters directly, so every node, the first included, switches from a
*   rail-to-rail edge and the pulse starts about 0.15 ns after the reference edge (0.11 to 0.21
*   ns over the corners). At rest (ref low) a = 1, b = 0: N(a) holds pulse low. At the rising
*   ref edge a falls and P(a) pulls pulse up through P(b) (o1 already at vdd); one NOR2 plus
*   inverter later b rises, P(b) opens and N(b) pulls pulse down. The pulse is formed at the
*   output stage from two edges, so no narrow pulse travels through a chain of gates
*   (docs/failures/inj_pulse-pulse-swallowing.md). The small resistor into the NOR2's NMOS gate
*   puts an RC of resistor and gate oxide (not MOS drive) into the a-to-b delay, which narrows
*   the width's spread over the corners (docs/failures/inj_pulse-width-spread.md).
*   At the falling ref edge a rises first (N(a) holds pulse low), then b falls: no pulse.
*   en enters through its own inverter (enb). With en low x1 is held low, so b stays high:
*   P(b) is open and N(b) holds pulse low whatever a does. Both states that en forces are rest
*   states of x1 and b, so en may change at any time except during a pulse, which here means
*   within about 0.3 ns after a rising ref edge (the ref edge's travel to the pulse's end). The
*   logic launches inj_en at the falling reference edge (rtl/nepilo_ctrl.sv), 5 ns from it; the
*   block deck drops en at 19.04 ns, 3 ns after a falling edge (not 40 ps after a rising edge,
*   which here is the pulse's own propagation).
*
* Ports (in order)
*   ref    in   100 MHz reference, rail to rail; loads the source with i1's gate only, 3u + 6u
*               of width: 17.0 fF at tt, 16.2 slow, 17.9 fast (the charge that the 50 ohm
*               source gives over its rising edge over vdd, Miller included, block deck)
*   en     in   injection enable from the logic (standard-cell edges); one 0.5u/1u inverter
*   pulse  out  osc_core's inj: the injection switch gate (sg13_lv_nmos 240u/0.13u ng=120,
*               about 290 fF at tt, 270 slow, 313 fast, as osc_core's deck measures it) plus
*               its route
*   vdd, vss    supply
*
* Sizes and why (all l = 0.13u; fingers at most 8 um)
*   The kit's least sizes (its layout rules): MOS gate length 0.13 um (Gat.a), active width
*   0.15 um (Act.a); rppd width and length 0.5 um (Rppd.a, Rppd.e). Every MOS here has
*   l = 0.13u and 0.5 to 8 um a finger (xne 0.5u the narrowest); xrg 4.9u x 0.5u. Checked by
*   hand against the netlist below, not by a layout run.
*   i1 xn1/xp1 3u/6u: the reference pin's only load, about 17 fF (0.85 ps of RC on the 50 ohm
*     source); s1 (its output into i2's 20u) is the noisiest node of the block (xn1 and xp1 give
*     0.027 and 0.011 ps rms of the 0.039 ps white per pulse at tt), so i1 is not made smaller.
*   i2 4u/16u, i3 48u/16u, i4 32u/192u, i5 384u/64u: a taper of fan-out 3 to 5 from i1 to node
*     a, which drives P(a) (1024u, about 2.3 pF of gate); each stage strong on the edge that
*     fires the pulse (i1 NMOS, i2 PMOS, i3 NMOS, i4 PMOS, i5 NMOS) and weak on the other, so
*     every node crosses vdd/2 at 23 V/ns or faster at tt (table below).
*   xrg rppd 4.9u x 0.5u (40.8 ohm tt, 42.8 slow, 38.8 fast by an operating-point check of the
*     kit's model, hand runs of 2026-12-21, build/run/rppd_op.*) into the 200u NMOS gate (about
*     440 fF): an RC of about 18 ps in the a-to-b delay that moves with R and C only. Why this
*     size: 0.5 um is the kit's least length (layout rule Rppd.e, least salicide-block length;
*     Rppd.a, least width, is 0.5 um too). The kit's rppd model (resistors_mod.lib) gives
*     R = rsh l / (w + 0.006u) + 2 x 35 ohm um / w: rsh 260 ohm/sq at tt (234 and 286 at the
*     resistor corners) and 35 ohm um of end resistance at each end. At l = 0.5u, 4.9u of width
*     keeps the 40.6 ohm that the width was tuned with at 3u x 0.2u (a length the kit can't
*     draw); 5u x 0.5u gives 39.9 ohm, 4.8u 41.6. The body is now 65 % of R (43 % at 3u x
*     0.2u), so R moves more over the corners (+5 % / -5 % against +0.7 % / -1 %), and the width
*     with it: x1.23 / x0.83 over slow / fast (x1.22 / x0.85 at 3u x 0.2u).
*   NOR2 (s4r, enb): PMOS 12u + 12u in series (x1 rises only at the falling ref edge; it must
*     settle within the half period), NMOS on s4r 200u (x1 falls, which starts b: the width
*     knob), NMOS on enb 2u (holds x1 low with en low), as inj_pulse's four-stage version of
*     the project's history sized them.
*   i6 xnh/xph 80u/800u: b must rise sharply (it ends the pulse) into 1024u + 512u of gate
*     (about 3.4 pF); 640u gave a slower pulse fall and a lower peak at slow.
*   Output: xpo1 (gate b) and xpo2 (gate a) 1024u each, in series, about 512u of PMOS: the
*     pulse must reach the rail within the 45 ps into about 300 fF plus the output drains.
*     xnob 512u pulls the pulse down when b rises: a fast fall lets b come later for the same
*     width, so the pulse has longer to rise (256u and 384u gave lower peaks at the same width).
*     xnoa 4u only holds pulse low at rest and with en low.
*   Sizing runs (a 300 fF capacitor in place of osc_core, else the block deck's sources;
*     schematic; build/run/proto_*; tt / slow / fast width ps, peak over vdd):
*     768u output pair, xnob 256u, xrg 3u x 0.3u, NOR2 NMOS 140u, i6 48u/480u, i5 288u/64u:
*       44.6 / 54.9 / 37.4 ps, 0.994 / 0.967 / 1.017 (block deck at tt 45.3 ps, 0.976);
*     1024u pair, i5 384u, i6 64u/640u, xnob 384u, 3u x 0.2u, 240u: 44.9 / 53.2 / 38.7 ps,
*       1.006 / 0.974 / 1.028;
*     the same with i6 80u/800u, xnob 512u, 200u (this block): 43.3 / 52.2 / 37.1 ps,
*       1.009 / 0.985 / 1.028; xnob 608u: 42.0 / 50.3 ps at tt / slow, 0.978 at slow.
* Estimated wire loads (0.15 fF/um): s4 20 um (3 fF); a and b 55 um each (8 fF, the nets spread
*   over the 256-finger output devices). The route from pulse to the switch gate, cw_pulse,
*   belongs to the level above (the block deck: 60 um, 9 fF).
*
* Transistors: 22 MOSFETs (en inverter 2, buffer chain 10, NOR2 4, b inverter 2, output 4),
*   1 rppd.
*
* Status: in the loop's circuit (circuits/top/nepilo.spice: xinj, its pulse injg on osc_core's
*   injection switch, with a 30 um tap to edge_gen_div's pls), so in the trim, pull and loop
*   decks (benches/trim.sp, pull.sp, loop.sp); its block deck is in the blocks bench
*   (benches/blocks/inj_pulse_edge.sp), which the noise budget's injection part runs on
*   (budget/sims.py). The detector deck (benches/detector.sp) and edge_gen_div's block deck
*   (benches/blocks/edge_gen_div.sp) run it between their reference and the injection switch
*   as a device; edge_gen_div's windows are framed by the divider and need no delay, and the
*   pulse comes about 0.15 ns after the reference edge there (edge_gen_div_ti_ps 153.2 ps at
*   tt, 208.2 ps at slow in that deck; hand runs of 2026-12-21). The earlier inj_pulse (an RC
*   delay for the reference-armed edge_gen) and edge_gen are no longer in circuits/.
*
* Measured (schematic; hand runs in the work tree on 2026-12-21, with xrg 4.9u x 0.5u:
*   python3 benches/ngrun.py benches/blocks/inj_pulse_edge.sp --corner C, run folders
*   build/run/inj_pulse_edge.tt, .slow, .fast: ref 100 MHz from 50 ohm with 40 ps edges, en from
*   1 kohm with 30 ps edges; load the real osc_core at band 16, vtune 0.6 V through 40 kohm with
*   20 pF, ibias 100 uA, coil_pi with its centre tap at vdd, 35 fF of tank wire a side, the
*   tank kicked as in osc_core's deck, plus 9 fF on pulse; second period):
*   corner  delay ns  width ps  peak V (/vdd)   fall peak V  off peak V  idd uA  ref pin fF  resid %
*   tt      0.1525    45.10     1.199 (0.999)   0.005        0.044       1330    17.0        24.6
*   slow    0.2077    55.67     1.124 (0.986)   0.004        0.036       1184    16.2        31.0
*   fast    0.1146    37.64     1.280 (1.016)   0.006        0.048       1507    17.9        21.2
*   (with the undrawable 3u x 0.2u, the earlier hand runs: 0.152 / 0.208 / 0.115 ns,
*   45.0 / 54.9 / 38.2 ps, 0.999 / 0.982 / 1.018 vdd.) The tt waveform (the budget's reference
*   run of the same circuit, its first period, build/run/budget_inj.tt/inj/ref): pulse crosses
*   vdd/2 at 1.1732 and 1.2183 ns (45.1 ps, as the second period), peaks at 1.201 V at about
*   1.200 ns, and dips to -0.17 V at about 1.16 ns, just before it rises: a's fall coupled
*   through xpo2's gate overlap, which only turns the switch harder off.
*   Edge rates at vdd/2, V/ns, on the edge that fires the pulse (ref, s1, s2, s3, s4, a, s4r, x1,
*   b, then the pulse's rise and fall):
*   tt      29.8  35.0  23.0  31.4  27.8  51.2  18.2  26.5  38.3   63.6  62.8
*   slow    28.4  24.2  16.6  22.4  19.9  36.0  14.6  19.3  28.6   44.5  45.5
*   fast    31.2  46.8  31.6  43.1  38.9  70.6  22.3  35.2  50.8   89.9  85.2
*   The earlier block inj_pulse in the same stimulus and load (hand runs before this block's
*   resize, with its RC delay): delay 1.933 / 2.296 / 1.637 ns, width 44.0 / 56.2 / 35.6 ps,
*   peak 0.932 / 0.902 / 0.964 vdd, idd 656 / 577 / 751 uA (tt / slow / fast); its RC node
*   crosses at 0.18 / 0.15 / 0.23 V/ns and s1 at 1.7 / 1.3 / 2.3 V/ns.
*   Contract (docs/architecture.md): width 40 to 47 ps at tt at half swing: 45.10 ps, 4.0 % under
*   47; at the corners within the bounds inj_pulse's header keeps, 60 ps at slow (7.2 % under)
*   and 28 ps at fast (34 % over). The width spreads x1.23 / x0.83 (inj_pulse x1.28 / x0.81).
*   delay: ref 50 % rise to pulse 50 % rise; width at vdd/2; peak the largest pulse voltage;
*   fall peak the largest after the falling ref edge (en high); off peak the largest from en's
*   fall (at 19.04 ns) over a whole period with en low (both ref edges); idd the mean vdd current
*   over one period with en high (9 to 19 ns), twice inj_pulse's: it charges b, a, x1 and s4
*   once each period (about 4.3, 2.7, 2.2 and 1.3 pF by the budget's estimate from the netlist,
*   budget/sims.py inj_topology: gates 12.5 fF/um2 plus overlap, drains 1 fF/um); resid as the
*   deck's header says (a sample of where the pulse lands in the free-running tank's cycle).
*   Noise budget, part 4 (the injection instant), estimate, schematic, by the budget's own code
*   (budget/run.py injection: budget/sims.py inj_edge's kicks and .noise at the edge's bias
*   points on this deck, budget/model.py's equations), hand run at tt in the work tree on
*   2026-12-21 with the injection strength 0.9295 (the clean-clone CI run's at d22fea1, tt,
*   measured with inj_pulse's pulse), run folder build/run/budget_inj.tt: budget_inj_ps 0.0338,
*   white per pulse 0.0385 ps, flicker 0.0116 ps; 44 runs (10 nodes, kicks of about 10 mV,
*   0.5 ps steps; the opposite charge's check 1.011 on s1, 1.009 on s2). With the deck's 2 ps
*   step (build/run/budget_inj_2ps.tt) it read 0.0341 ps, 0.0389, 0.0116, the figures of the
*   earlier hand calculation (0.034, 0.039, 0.012 at tt; 0.057 / 0.021 ps at slow / fast with
*   3u x 0.2u, not run again), but its check on s1 read 0.956, near the 0.95 bound, from the
*   step's error. The blocks bench's figure at tt: docs/noise_budget.md.
*   At tt the white part is xn1 0.026 ps, xp2 0.024, xp1 0.012, every other device under 0.007
*   (xrg 0.0035); the largest sensitivity is on s1, 0.78 ps/fC (inj_pulse's RC node about
*   -30 ps/fC). The kicks move each node by about 10 mV: with 2 mV the steps here are tens of
*   fs and the transient's own step errors spoil the check with the opposite charge.
*   No initial condition or .nodeset is needed: the operating point with ref low is the rest
*   state (a high, b low, pulse low), and every node settles to a rail within the half period:
*   the slowest, x1 (rising through the 12u + 12u PMOS into i6's 880u of gate after the falling
*   edge), reaches 0.9 vdd 3.4 ns after it at slow, and is at vdd 50 ps before the next rising
*   edge (a 300 fF load in place of osc_core, build/run/proto_settle.slow).
.subckt inj_pulse_edge ref en pulse vdd vss
* en input inverter
xne enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xpe enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
* input buffer chain (s1 falls, s2 rises, s3 falls, s4 rises, a falls at each rising ref edge)
xn1 s1 ref vss vss sg13_lv_nmos w=3u l=0.13u
xp1 s1 ref vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn2 s2 s1 vss vss sg13_lv_nmos w=4u l=0.13u
xp2 s2 s1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xn3 s3 s2 vss vss sg13_lv_nmos w=48u l=0.13u ng=12
xp3 s3 s2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xn4 s4 s3 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xp4 s4 s3 vdd vdd sg13_lv_pmos w=192u l=0.13u ng=24
xn5 a s4 vss vss sg13_lv_nmos w=384u l=0.13u ng=48
xp5 a s4 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=12
* NOR2(s4 through xrg, enb) -> x1, then b = not x1
xrg s4 s4r vss rppd w=4.9u l=0.5u b=0
xpg1 g1 enb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
xpg2 x1 s4 g1 vdd sg13_lv_pmos w=12u l=0.13u ng=3
xng1 x1 s4r vss vss sg13_lv_nmos w=200u l=0.13u ng=40
xng2 x1 enb vss vss sg13_lv_nmos w=2u l=0.13u
xnh b x1 vss vss sg13_lv_nmos w=80u l=0.13u ng=16
xph b x1 vdd vdd sg13_lv_pmos w=800u l=0.13u ng=160
* output NOR2(a, b)
xpo1 o1 b vdd vdd sg13_lv_pmos w=1024u l=0.13u ng=256
xpo2 pulse a o1 vdd sg13_lv_pmos w=1024u l=0.13u ng=256
xnoa pulse a vss vss sg13_lv_nmos w=4u l=0.13u
xnob pulse b vss vss sg13_lv_nmos w=512u l=0.13u ng=96
* estimated wire loads
cw_s4 s4 vss 3f
cw_a a vss 8f
cw_b b vss 8f
.ends inj_pulse_edge
