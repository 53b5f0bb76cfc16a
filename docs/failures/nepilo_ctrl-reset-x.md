# nepilo_ctrl: outputs unknown in reset until a clock edge

Cause: every flip-flop has an asynchronous reset on `negedge rst_n`. When a simulation starts
with rst_n already low (a variable initialised to 0, as in the unit bench and the co-simulation
wrapper), there is no falling edge of rst_n, so no flip-flop is reset until its first clock
edge. The rising-edge flops then reset on the first rising clk edge (rst_n is still low), but
the falling-edge flops that launch sel and inj_en would stay unknown if reset is released
before their first falling edge (the wrapper releases it just after the first rising edge).

Seen: tb/tb_ctrl.sv's reset check at time 0 failed: band, dac, sel and inj_en unknown.

Fix: the outputs are gated with rst_n (band and dac take the presets through the `run`
multiplexers, sel and inj_en are ANDed with rst_n), so they are known as soon as rst_n is low;
and the falling-edge flops only copy rising-edge state (sel_p, inj_req) instead of toggling
their own state, so they are defined after their first falling edge whether or not they saw
a reset edge. The bench's reset checks (time 0, reset held over clock edges, asynchronous
assert mid-period) pass.
