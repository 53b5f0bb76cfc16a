# cml_buf: the tank's AM passed at the lower swing

Seen: when the oscillator's tail went from 3.5 mA to 1.5 mA (to hold the tank within the
thin-oxide rating), the reference spur at the buffer's output rose to -44.5 dBc at tt, -42.0 at
slow and -46.1 at fast in the clean-clone CI run at 751567e (the limit -40 met, the stretch -45
missed). On the pull deck's circuit with injection on (the tank side of the loop's circuit,
cml_buf into 100 fF), at the loop's band and free-running period at each corner (hand runs,
schematic, 2026-12-21; FFT of the buffer's differential output over the last 8 of 16 reference
periods), the two-stage buffer read -44.4 dBc (tt), -42.0 (slow), -45.8 (fast). Split by the
analytic signal about the carrier, its amplitude part was -48.0, -44.1, -50.2 dBc and its phase
part -53.3, -52.3, -53.7 dBc: the spur was the tank's amplitude modulation (the tank's own AM
part -43.1, -40.8, -44.5 dBc), passed by the buffer.

Cause: the buffer was sized for the tank's earlier 0.5 to 0.7 V peak per side, and its block
deck drove it with an ideal 0.5 V-per-side sine and an ideal 100 uA bias. Its input pair
(3u/0.13u at 0.8 mA) steered fully only from about 0.4 V per side; the tank now gives 0.23 to
0.26 V per side at the loop's bands. At 0.23 V (tt) the buffer's AM gain (d ln output over d ln
input at the fundamental) was 0.54, 5.4 dB of suppression, where at the old swing it took about
15 dB off.

Fix: a four-stage tapered limiter (tails x2, x4, x8, x30 of the bias diode, each stage about
twice the one before, 0.54 V I*R steps), the input pair kept at 3u/0.13u so that the tank's
load stays 7.6 to 8.0 fF per side: 23.8 to 44.3 dB of AM suppression from 0.2 to 0.3 V per side
at every corner. On the same spur runs: -52.8 dBc (tt), -52.3 (slow), -53.3 (fast); amplitude
parts -74.3, -68.9, -76.4 dBc; the rest is the tank's phase (-53.4, -53.0, -53.9). The block
deck now drives the buffer from the real oscillator at the loop's band and biases it from
bias_beta. Sizes and figures are in the cml_buf circuit's header.
