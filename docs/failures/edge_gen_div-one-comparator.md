# edge_gen_div: two comparators put their own devices into P - F, and one comparator before the register loads too early

Symptom (the netlist as it stood on 2026-12-20): the post and the free window were
decoded by separate devices, each code with its own mismatch gates, NOR3, pair register and
match NOR2 (xyp/xyf, xhp/xhf, xqp/xqf, xmp/xmf), and only the select gate after them was
shared. The header said that mismatch does not enter the window difference; through the
match's arrival at r1 (which moves the opening edge at slow: the failure note
edge_gen_div-opening-settling) and the pair registers' own clock-to-output it does.

First mend tried, on paper: the code bits selected by sel into ONE comparator, one pair
register (of the upper three bits' match) and one match gate. It fails sel's timing. The pair
register loads the match of the pair just left on c8's rising edge, one or two clk1.6 cycles
before r1's sampling edge (two for odd codes). With the framing rule the post window opens
625 to 1250 ps before the framing sample t_s = t_i + D_s, the free window M = 12 cycles later,
so the free window's register can load as early as t_s + 5000 - D + (c8 to c8b) after the
reference edge: about 5.06 ns at tt and fast, 20 ps after sel's change at 5.04 ns and before
the new code is through the selector, mismatch gates and NOR3 (by the timing of the block deck
at 2026-12-20: D 388 ps, D_s 124 ps, t_i 0.15 ns, c8b about 170 ps after the clk1.6 edge at
tt). Moving sel is the logic's timing, and widening the free window's place is not possible
(M = 12 closes it 0.4 to 0.5 ns before the next pulse).

Fix (circuits/edge_gen_div.spice): the register holds the upper three STATE bits (three TSPC
flip-flops on c8b, where one held the match), and the one comparator on the selected code comes
after it: mismatch bits from transmission gates steered by the selected code bits, a NOR4 with
bit 0 gives m. The code now has until the selected match's cycle, more than a nanosecond after
sel's change (edge_gen_div_sel_m_ps in the block deck). Both windows use the same register,
gates and NOR4; only the transmission-gate halves of the code bits in which fp and ff differ
(bits 2 and 3 at M = 12) and the selectors' halves differ between them. 242 MOSFETs against 245.

Cost, hand runs (schematic, work tree, 2026-12-21; build/cal/c2*..c7* runs of a short deck at
code 0 with the block deck's stimulus, and the block deck, build/run/egdb.*, egdc.*, egdd.*, egde.*): the
register's output reaches m through one more inverter, a transmission gate and a NOR4 (where the
old pair register drove the match NOR2 directly), so an even code's m (which rises with the
register) rose 120 ps later at tt: with the old bit-0 timing its setup to r1's sampling edge
fell to 98 ps at slow. Faster gates after the register (inverters 1.2u/0.6u, gates 0.6u/1u,
then a NOR4 in place of NAND3 and NOR2) and bit 0 of even codes three inverters later (so that
their m stays valid a whole cycle) gave the setup and hold in the block's header. A larger
register (1.5u, 0.9u, 1.2u) with the 0.5u precharge flipped its q as the clock fell (y dipped
while the strong stage 2 still conducted): kept at the old sizes. The least setup, even codes
at slow, is about 155 ps, against 245 ps of the old design; it makes even codes' windows about
1.6 ps narrower than odd codes' at slow (block deck: width1 and width1_next, diff_m11), common
to both windows of a pair since M is even.
