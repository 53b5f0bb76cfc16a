# dac_r2r8: carry glitch of the ladder's own capacitance set the vtune ripple

**Seen.** First cut: unit rppd 20 kohm (w=1u, l=77.5u), filter pole 195 kHz. The 127/128
toggle (every 10 ns) left 389 uV pp of ripple at vtune (benches/blocks/dac_r2r8.sp, tt,
schematic), against the 29 uV that the filter alone leaves for a 1 LSB square wave. The ladder
output n7 showed a doublet at each carry: +96 mV / -96 mV, decaying over about 4 ns.

**Cause.** The rppd capacitance to substrate (about 11 fF per 20 kohm unit, plus wires) gives
each bit an Elmore delay to the output that grows with its distance from the output: 0.36 ns
for d7, 2.1 ns for d0 at 20 kohm. At a carry the MSB arrives first; the glitch's area (about
150 mV ns at n7) passes the 0.8 us filter as a jump of vtune of area/tau. A smaller pole does
not help the ratio: ripple and glitch both scale as 1/tau. Lowering R at the same area
(matching) shortens the delays only in proportion to R.

**Fix.** Unit 10 kohm at w=1.4u, l=54u (same area and matching, half the delays), and four
small MIMs (25.5 to 152.4 fF) at the mid-points of legs 4 to 7, solved from the ladder's first
moments so that every carry into bits 4..7 has a glitch of zero area. Carry toggles
2^k-1 <-> 2^k for k = 3..7 now leave 28.8 to 29.9 uV at tt (33 to 206 uV without the MIMs);
127/128 leaves 24, 29 and 60 uV at slow, tt and fast. The compensation tracks R (all rppd);
the MIM's +-10 % and any change of the rppd capacitance after layout move it: re-solve the
four MIMs from extracted capacitance.
