# Flow attempt 1 for flow_setup: the stock flow's arithmetic swap

What was changed: SWAP_ARITH_OPERATORS = 1 with OPENROAD_HIERARCHICAL = 1 (as the platform's own
example design sets them), given on the make line of a run through placement (build/ only, not
kept in flow/config.mk): synthesis keeps each adder and comparator as a module and the flow may
replace it by a parallel-prefix version (Brent-Kung, Sklansky, Kogge-Stone, Han-Carlson) under
timing.

Figure before and after: worst setup slack after detailed placement (slow corner, ideal
clocks, estimated wires) -3.35 ns before, -5.38 ns after; the worst path moved from rd2_p to
lock_ok to rd2_p to acc_r. Design area after synthesis 73,028 um2 before, 65,142 after.

Cause of the failure: the path's length is the RTL's (flow-half-period-read.md): a chain of
short operands (8 to 25 bits) with multiplexers and magnitude steps between them, about 8 ns at
slow against 5. Why the swap made it worse was not examined further; a likely part is that the
hierarchical netlist keeps each operator's boundary, so that the logic between operators is
not restructured across it. Not kept.
