# nepilo_ctrl: div_clk domain never reset in the co-simulation

Symptom: in the first co-simulation smoke run with the sequencer and the lock detector
(benches/cosim/cosim_smoke.sp, start mode), the DAC code stayed at its preset 128.5 for the whole
490 ns (cosim_dac_mid 128 instead of 138, cosim_dac_peak 129 instead of 149: 6 of the deck's
figures off) and the lock flag read 0.6 V, the dac_bridge's level for an unknown bit.

Cause: the div_clk domain's reset synchroniser took rst_n as its asynchronous reset. The wrapper
starts with rst_n already 0 (no falling edge) and releases it just after the first reference
edge, 2 ns, before div_clk's first edge (5.3 ns): no div_clk flip-flop ever saw reset, so the
lock detector's alive signal was unknown, the sequencer's loss input with it, and tune_en too,
so the correlator never stepped the accumulator.

Fix: the div_clk domain's reset is released by a clk register, rc_n (rtl/rst_sync.sv), which
rst_n clears asynchronously and which the first reference edge in reset clears in any case;
two div_clk flip-flops then release it. The same run then gave cosim_errors = 0, every figure as
before the sequencer (cosim_dac_mid 138, cosim_dac_peak 149, cosim_sel_windows 42), and the lock
flag 0 from the first reference edge on.
