# Flow: the TDC read's half-period path into the correlator, lock detector and accumulator

What was seen: the routed logic (flow/flow.py, 2026-12-22) misses setup at the slow corner by
3.09 ns (3.16 ns in the first run at 35 % utilisation); the fast corner meets setup (0.04 ns,
on sel: flow-sel-launch.md). About 80 to 120 endpoints violate before repair, all in one
family: from the falling-edge registers rd2_q, rd2_p (the TDC read held one falling edge) to the
rising-edge registers of the correlator (p_cnt_r, fine_prev_r), the lock detector (lock_ok,
sum_r, run_r) and the accumulator (acc_r). The worst at the end of the flow: rd2_p[0] to
acc_r[10], about 8 ns of logic at slow against the 5 ns between a falling edge and the next rising
edge.

Cause: rtl/nepilo_ctrl.sv takes the held read rd2_* at a falling edge and the correlator,
lock detector and accumulator take tdc_decode's fine count at the next rising edge (the
architecture page: "a path of half a period, from a falling-edge flip-flop to rising-edge
ones"). In those 5 ns sit tdc_decode (10 x count + index), the correlator's difference with
its wrap (+160) and e = P - F, then the lock detector's |e| against the window, the 25-bit sum
and its magnitude against LOCK_SUM, and the accumulator's shift by GAIN, the 20-bit subtraction
and its saturation: ripple arithmetic of about 8 ns at 1.08 V, 125 C. It fits a whole period:
given one, the same paths read +0.63 ns of slack at slow (flow-setup-rd2-rising.md).

Attempts in the flow (each its own note): flow-setup-swap-arith.md (the stock flow's faster
adders), flow-setup-abc-period.md (synthesis mapped for 5 ns), flow-setup-rd2-rising.md (the
change in rtl/ that removes the cause, run on a copy under build/ only).

Fix, made in rtl/: clock rd2_* on the rising edge. rd_* still take the TDC at the
falling edge; rd2_* copy them at the next rising edge (a half-period path with no logic) and
hold the same read that the correlator takes one rising edge later, as now, so that the cycle
timing does not change (the unit bench's output was byte-identical with that change, below),
and decode, correlator, lock detector and accumulator get a whole period.

After the fixes in rtl/ (the held read rd2_* on the rising edge; sel launched at the rising edge, with its output delay counted from that edge in flow/nepilo_ctrl.sdc; the framing's set judged one period after its last code, flow-fs-half-period.md), flow/flow.py on the work tree (2026-12-22) read setup +0.250 ns at slow and +2.082 ns at fast, hold +0.202 and +0.049 ns, no route violation, 79,705 um2, 5,566 cells, 17.0 CPU minutes: flow_setup met.
