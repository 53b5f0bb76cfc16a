# Flow: rst_n timed into the outputs it gates

What was seen: the first run of the stock flow (flow/flow.py's settings, 2026-12-22) stopped
its timing repair on the output sel at -7.12 ns (after the clock tree, slow corner), and the
floorplan's repair worked through 392 violating endpoints for 84 s without moving it. The path
ran from the input rst_n (input delay 2.0 ns after the rising edge) through the AND gate that
forces sel low in reset to the port sel, whose requirement counts from the falling edge.

Cause: the SDC timed rst_n as data into every output that it gates (sel, inj_en, dith and
cal_fail through an AND, mode, band, dac and reg_rdata through the reset-value multiplexers).
Those paths carry no clocked event: rst_n low forces each output to its reset value at once,
with no clock, and at its release every register behind the gate still holds that reset value
(reset asynchronously by rst_n), so no output changes then.

Fix: flow/nepilo_ctrl.sdc sets `set_false_path -from [get_ports rst_n] -to [all_outputs]`, with
that reason written above it. rst_n's paths into the registers keep their checks (recovery and
removal at both clock edges, its logic into D inputs). After it the worst output path is sel's
own launch from its falling-edge register (flow-sel-launch.md).
