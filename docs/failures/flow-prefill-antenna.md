# flow: fillers placed before detailed routing left the antenna repair no room

Cause: flow/prefill.tcl (PRE_DETAIL_ROUTE_TCL) placed the filler cells before detailed routing,
so every gap of the rows was filled when the stock flow's antenna repair after detailed routing
(detail_route.tcl: repair_antennas, then detailed placement of its diodes) ran. Until now the
routed logic had no antenna violation left at that point; with the band search's DAC search and
the gain's mantissa the router's check found one, the repair's diode ANTENNA_1 could not be
placed, and the step stopped (DPL-0036, "Detailed placement failed"; OpenROAD's own warning
before it: "Use remove_fillers before detailed placement"), so the flow gave no figure (the
clean-clone CI run of 2026-12-23 at commit 180058f).

Fix: no fillers before routing (flow/prefill.tcl removed); the stock fill step after detailed
routing and its antenna repair places them (FILL_CELLS, filler cells without decap cells, as
before). The kit's filler cells carry nothing but the rows' Metal1 rails, which the router keeps
clear of, so placing them after routing takes no route's room.
