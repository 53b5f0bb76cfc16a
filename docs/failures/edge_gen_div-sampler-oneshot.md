# edge_gen_div: the framing sampler's one-shot did not fire on a 45 ps pulse

Symptom: the framing sample fs never went high (iteration deck, tt and slow): the sampler's
clock did not rise after the injection pulse.

Cause: the first sampler clock was a NAND latch set by the tapped pulse. The tap inverter
(0.4u/0.4u, then 0.6u NMOS) pulled its output only to 0.13 V at tt and 0.35 V at slow within
the pulse, the latch's set output reached 0.75 V (tt) and 0.23 V (slow), and the latch's own
NMOS pull-down on that node pulled it back before the other side had switched.

Fix: the tap inverter with a strong NMOS (1u) and a weak PMOS (0.15u), so that its output
falls within the pulse and recovers only over about 100 ps; a 1.5u PMOS sets the one-shot
node directly; the latch's pull-down (keeper NMOS) is in series with an NMOS gated by the
tap's output, so that nothing fights the set while the tapped pulse is low; the reset
(through five small inverters) also waits for the tap's output to be high. The sampler clock
then rises 116 ps after the pulse at tt (block deck).
