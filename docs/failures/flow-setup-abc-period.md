# Flow attempt 2 for flow_setup: synthesis mapped for the half period

What was changed: ABC_CLOCK_PERIOD_IN_PS = 5000 (the 5 ns that a falling-to-rising path has) on
the make line of a run through floorplan (build/ only, not kept), in place of the 10,000 that
the stock flow takes from the SDC's period.

Figure before and after: ABC ran with -D 5000 (its log), and the netlist came out the same:
design area 73,027.6 um2 both, worst setup slack after the floorplan's repair -6.67 ns both
(ideal clocks, no wires; the same endpoint acc_r[9]).

Cause of the failure (flow-half-period-read.md): the stock flow's ABC script maps for delay
already at 10 ns, so a tighter target gives it nothing more to do; the path needs about 8 ns at
slow in any mapping of this arithmetic. Not kept.
