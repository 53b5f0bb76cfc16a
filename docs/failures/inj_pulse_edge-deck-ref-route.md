# inj_pulse_edge deck: the level above's ref route read as the pin's load

Cause: adding the level above's 15 fF route (cw_ref of circuits/top/nepilo.spice) to the ref net
of the block deck, beside the 50 ohm source, put its charge into inj_pulse_edge_ref_cin_ff, which
the deck takes from the source's charge over the rising edge: the figure is the pin's own load.

Seen: a hand run at tt (schematic, python3 benches/ngrun.py benches/blocks/inj_pulse_edge.sp,
build/run/ipe_after.tt): 32.04 fF against 17.04 fF without the route; delay, width and peak
moved by under 0.2 ps and 0.1 mV.

Fix: the route stays out of this deck (the loop and the oscillator deck carry it); the header says
so. The deck's load on the pulse takes the level above's routes (cw_pulse 9 fF, cw_injg_eg 4.5 fF)
and edge_gen_div's tap inverter (2.5 fF, an estimate): delay 152.76 -> 152.88 ps, width 45.05 ->
45.01 ps, peak 1.2161 -> 1.2162 V at tt (hand runs build/run/ipe_before.tt, ipe_after.tt).
