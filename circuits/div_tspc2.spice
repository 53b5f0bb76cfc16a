* div_tspc2 -- true-single-phase-clock divide-by-2 (one stage of the 1.6 GHz to 100 MHz chain)
*
* Topology: a rising-edge TSPC flip-flop of three clocked stages with its inverted output fed
* back to its data input, and an output inverter.
*   stage 1 (xm1..xm3): clocked inverter, transparent while clk is low: x = not d; while clk
*     is high x can only fall (xm2 off).
*   stage 2 (xm4..xm6): precharged while clk is low (y high); when clk rises, y falls if x is
*     high (xm5, xm6) and then floats.
*   stage 3 (xm7..xm9): while clk is high d = not y; while clk is low d floats (xm7 off, y
*     precharged; xm9 off). d is the flip-flop's inverted output and feeds stage 1.
*   output inverter (xm10, xm11): q = not d, so the dynamic node d never sees the next stage.
*   q toggles on every rising clk edge: q is clk / 2 with about 50 % duty.
*   In stage 3 the clocked device xm9 sits on top, next to d, and the y-gated xm8 below it:
*   then the falling d couples into the clk line, not into the floating-high y (with the order
*   reversed, y dropped by 0.29 V at tt as d fell; now by 0.03 V).
*   No reset: the divider free-runs and its start state is arbitrary.
*
* Ports (in order):
*   clk  in   clock, rail to rail (clk1.6 for the first stage, the previous q for the others)
*   q    out  clk / 2, rail to rail; drives the next stage's clk (about 3.2 fF) or the
*             logic's input bridge (5 fF)
*   vdd, vss  supply
*
* Sizes (all l = 0.13u, the minimum, for speed; the same cell serves every stage):
*   NMOS xm3, xm5, xm6, xm8, xm9, xm11 0.3u (twice the minimum width): the first stage must
*     divide to 1.9 GHz at slow; with 0.3u it divides to 3.3 GHz there (1.7x margin), so
*     wider devices would only load clk and cost current.
*   xm1, xm2 0.6u: two PMOS in series pull x high while clk is low, the weakest pull in the
*     loop, so each gets twice the NMOS width; the fmax figures below are with these.
*   xm4 0.4u: precharges y (about 2 fF) within a clk-low half period with room to spare, and
*     keeps the clk load low.
*   xm7 0.4u: pulls d high after y falls, as xm4 pulls y; d rising (q falling) is then the
*     slower clk-to-q path, 159 ps against 113 ps at tt, far inside 1.9 GHz's 526 ps period.
*   xm10 0.6u / xm11 0.3u: drives the next stage's clk (3.2 fF) plus routes (about 1 fF) with
*     20-80 % edges of 45 to 52 ps at tt; its 0.9u of gate is the only load on d besides stage 1.
* Estimated wire loads (0.15 fF per um of route, inside the cell): clk to its four gates
*   6 um (cw_clk 0.9 fF); x 3 um (0.45 fF); y 3 um (0.45 fF); d to stage 1 and the output
*   inverter 5 um (0.75 fF); q 2 um to the cell's edge (0.3 fF). The route to the next stage
*   belongs to the level above (circuits/top/div_chain.spice).
*
* Measured (schematic, benches/blocks/div_tspc2.sp: four stages in a row, 1.6 GHz clock with
* 30 ps edges through 200 ohm, 0.75 fF routes between stages, 5 fF bridge on the last):
*                                   tt      slow    fast
*   first stage fmax (GHz)           4.8     3.3     6.8   (divides at 1.3, 1.6, 1.9: all corners)
*   last stage fout (MHz)            100     100     100
*   current, four stages (uA)        29.4    27.5    31.5
*   current, first stage (uA)        15.7    14.6    16.8
*   clk to q, first stage (ps)       136     190     100   (q rising 113/158/85, falling 159/223/116)
*   q edges 20-80 %, rise/fall (ps)  52/45   70/65   39/33
*   clk input capacitance (fF)       3.2     3.1     3.4   (switched charge over vdd)
*   last stage (200 MHz clk) floating nodes at the end of their phase, from their rail (mV;
*   negative: beyond the rail):
*     x (low)                        -7      -8      -4
*     y (high)                       33      44      22
*     d (high or low)                10      16      1
*   at 20 MHz clk (25 ns phases) the first stage still divides rail to rail at every corner,
*   its floating nodes within 0.1 mV (x) and beyond their rails by clock coupling (y, d).
*   The fmax scan keeps 30 ps clock edges; a pass needs exact division and q within 10 % of
*   each rail; near fmax q stops reaching ground first.
*
* Transistors: 11 MOSFETs (9 in the flip-flop, 2 in the output inverter).
.subckt div_tspc2 clk q vdd vss
* stage 1: clocked inverter, x = not d while clk is low
xm1 n1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm2 x clk n1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm3 x d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* stage 2: y precharged while clk is low, evaluates not x when clk rises
xm4 y clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xm5 y x n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm6 n2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* stage 3: d = not y while clk is high (clocked NMOS on top, next to d)
xm7 d y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xm9 d clk n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm8 n3 y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* output inverter: q = not d
xm10 q d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm11 q d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* estimated wire loads
cw_clk clk vss 0.9f
cw_x x vss 0.45f
cw_y y vss 0.45f
cw_d d vss 0.75f
cw_q q vss 0.3f
.ends div_tspc2
