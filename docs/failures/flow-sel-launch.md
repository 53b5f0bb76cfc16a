# Flow: sel reaches edge_gen_div too late at the slow corner

What was seen: in the routed logic (flow/flow.py, 2026-12-22, the stock flow's final report
with its extracted parasitics; a session of our own on 6_final.odb and 6_final.spef for the
per-port figures) the output sel misses its requirement at the slow corner by 0.77 ns (signoff
sim's run of bench flow; 0.78 and 0.76 in two earlier runs) and meets it at the fast corner by 0.04 ns (after the
flow's repair had upsized its gates). The corner report shows it at fast only: at slow the
path group's worst is the TDC read's (flow-half-period-read.md).

The requirement (flow/nepilo_ctrl.sdc): edge_gen_div's comparator takes the code that sel
selects, and the free window's match comes 866 ps (fast), 977 (tt) and 1142 ps (slow) after
sel's change at the earliest framing position, with sel changing 40 ps after the falling edge
(edge_gen_div's header, its block deck). Less the block's input inverter and code selector and
a margin, sel must be steady at the block 0.75 ns after the falling edge at the clk port.

What the logic gives at slow (the first run's routed path, 6_final): the clock tree from the clk port to
sel_n's clock pin 0.80 ns (five buffer levels and the falling-edge register's own clock
inverter), sel_n's clock to output 0.29 ns, the AND with rst_n 0.18 ns, the output buffer
0.15 ns: 1.41 ns after the falling edge. Even against the slow corner's own figure (about
1.03 ns after the edge) it misses by 0.4 ns.

Cause: the block's timing assumes that sel changes 40 ps after the falling edge (the
co-simulation bridges' delay); a register behind a balanced clock tree of about 530 registers
launches it one clock latency later. No flow setting removes the tree's latency from one
register without skewing the rest (the stock flow builds a balanced tree).

Fixes that were open (the first made: rtl/nepilo_ctrl.sv launches sel at the rising edge):
- sel's fall (P to F) may come anywhere between the post window's match (about 1.5 ns before
  the rising edge) and the free window's match (0.87 ns or more after the falling edge), and
  its rise (F to P) between the free match and the next post match (3.4 ns or more after the
  falling edge): launched from the rising edge instead (plus the same 1.4 ns), both edges would
  sit about 3 ns inside their windows; the TDC read's tag rd_sel would then take sel as it stood
  at the falling edge from the rising-edge register, as now; or
- edge_gen_div takes sel at a later point of its cycle (its own register), so that the code
  has a whole clk1.6 pair after a change that comes up to about 1.5 ns after the falling edge.

After the fixes in rtl/ (the held read rd2_* on the rising edge; sel launched at the rising edge, with its output delay counted from that edge in flow/nepilo_ctrl.sdc; the framing's set judged one period after its last code, flow-fs-half-period.md), flow/flow.py on the work tree (2026-12-22) read setup +0.250 ns at slow and +2.082 ns at fast, hold +0.202 and +0.049 ns, no route violation, 79,705 um2, 5,566 cells, 17.0 CPU minutes: flow_setup met.
