# tb_reset: unknown control state that no output showed passed the reset test

Cause: the reset test checked only nepilo_ctrl's outputs and register reads. A flip-flop left
without reset whose unknown value no output shows yet (the sequencer's steady_r acts only when
HOLD is left), or that a clock edge in reset loads with a known value (lock_detect's lt3, and
its miss once the reference has run), gave unknown_bits = 0.

Fix: benches/reset_bench.py lists every flip-flop of nepilo_ctrl from the synthesised netlist
(Yosys: read_slang, proc, flatten) and tb/tb_reset.sv checks each of them for x or z at every
point, as well as the outputs; it enters HOLD once (CTRL.hold) and leaves it; and a third
instance has its reset asserted with no clock edge at all and is checked at once, so a flip-flop
without an asynchronous reset shows even when a clock edge would load it. Tried once each on a
scratch copy of the logic (not kept): steady_r without reset gave unknown_bits = 231 (and the
instances stayed in HOLD), lock_detect's miss without reset 28, lt3 without reset 1; the
logic as it is gives 0 (800 flip-flop bits over the two clocked instances at each point).
