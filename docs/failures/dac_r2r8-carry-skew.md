# dac_r2r8: unequal rising and falling bits shift a toggling code at the carry

**Seen.** (1) In the first bench, d0..d6 of the 127/128 toggle shared one 1 kohm source: their
ladder drivers crossed half swing about 50 ps after the MSB's (waveforms, tt, schematic).
(2) With each input on its own 1 kohm, and input inverters of nmos 1u / pmos 3u, the settled
vtune of the 127/128 toggle still sat 0.16 LSB below the mean of the two static codes
(dac_r2r8_toggle_err_lsb, tt, unit 10 kohm).

**Cause.** When the bits that rise arrive later than the bits that fall, both transitions of
the toggle put out a glitch of the same sign, and the toggling code's mean moves. (1) was the
bench: 28 fF of inputs behind one 1 kohm. (2) The pmos ladder driver is turned on by the input
inverter's nmos pulling its gate down; with 1u that gate had a slow tail, so a rising bit's
driver had too little gate drive for its first 100 ps.

**Fix.** Each input has its own 1 kohm in the bench. Input inverters nmos 2.2u, pmos 6u: the
error is -0.0001 LSB at tt, -0.027 at slow and -0.021 at fast. It is sensitive to this ratio
(nmos 2u gave -0.05 LSB, 3u +0.16 LSB at tt), so random mismatch of the input inverters will
leave a few hundredths of an LSB.
