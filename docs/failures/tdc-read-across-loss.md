# TDC read at the falling edge: a read across a stopped reference

Cause: with the windows framed by the divider (edge_gen_div), the block goes on making one
window a period while the reference is stopped (the divider runs on; sel stays as it was), so
the first TDC read after the reference returns counts every window of the gap. The reference
watch's alive, synchronised at rising clk edges (al1, al2), still shows the value from before
the stop at the rising edge that takes that read: the sequencer sees the loss two rising edges
after the return, after the correlator has taken the read. A read that is an F with a P held
from before the stop stepped the accumulator by a garbage e.

Seen: the unit bench (tb/tb_ctrl.sv, Icarus, this work tree, 2026-12-21) with the correlator's
win_use taken without the alive of the read (a scratch copy of rtl/): "ref stop high, div 100
MHz: acc moved before HOLD", "acc moved in HOLD", and the reframe's length off; the bench's GRO
adds one window a period while the reference is stopped. The stops with the reference held low
did not show it in that run.

Fix (rtl/nepilo_ctrl.sv, rtl/lock_detect.sv): the read (rd_*) is held one more falling edge
(rd2_*) and the correlator takes it at the second rising edge after its falling edge, together
with alive through two falling-edge flip-flops (an1, an2: after falling edge k + 1, alive as it
stood at falling edge k). alive is low at the first falling edge after the return (it rises two
div_clk edges or more after the first reference edge), so that read is dropped with a held P.
The cost: the first accumulator step comes at rising edge 4 after a start, one period later
than with the read at the rising edge. With the fix the unit bench passed (610 checks, then 627
with the later cases). A stop shorter than the watch's three div_clk periods is not seen (the
architecture page, "Timing of one reference period").
