# cml2cmos: deck measures failed on a parameter named like a node

Seen: every `meas ... when v(out)=$&vh` failed in benches/blocks/cml2cmos.sp, with the level
echoed as `vexprintN`, although the edge counts showed a running output.

Cause: `.csparam vddc={vdd}` named the same as the node vddc (the block's own supply), so in
the control section `vddc` was the node's vector, `vh` a vector too, and `$&vh` not a number.

Fix: the parameter is `vddp`; no control-section name may equal a node name.
