# lock_detect: a dead oscillator read as locked

Cause: the lock flag was a div_clk register, so with the divided output stopped it kept its
last value; and with no div_clk there are no windows, the TDC holds its count, every pair reads
P = F = 0, which is inside the lock window with a zero sum, so lock_ok stayed 1 as well.

Seen: the logic bench's case dead_oscillator (the model's oscillator stopped 8 ns after a
reference edge, 20 us after a steady lock at tt) with the logic before the change: the flag did
not fall within 2 us (osc_stop_fell = 0) and the mode stayed LOCKED.

Fix: an oscillator watch in the reference's domain (rtl/lock_detect.sv), the mirror of the
reference watch: div_clk advances a 2-bit Gray count, clk samples it through two flip-flops and
counts its own edges without a change; after 3, osc_ok falls. The lock flag is the div_clk
register ANDed with osc_ok, and osc_ok = 0 clears the lock blocks and holds lock_ok at 0. osc_ok
rises again once div_clk runs and the div_clk register is seen low. With the change the same
case gives osc_stop_cycles = 5.71 (from div_clk's last rising edge), the flag stays low while
the oscillator is stopped and the mode goes to TUNE; the unit bench's 8 stops of div_clk at
different phases give at most 5.82 periods.
