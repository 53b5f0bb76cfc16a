# inj_pulse: a narrow pulse formed before the driver chain did not reach the switch gate

**Seen.** With a delay-and-AND former (NAND2 of an edge and its inverted, delayed copy, or a
NOR2/NOR3 of the falling edge and its delayed rising copy) followed by one to three inverters
into the switch gate (about 140 fF), no width below about 60 to 70 ps reached 0.9 vdd at tt:
narrowing the former's window by a few ps took the output from a full 70 ps pulse to a
0.6 V stub or to nothing (a cliff, not a slope). Every node of the chain had 35 to 45 ps
edges, and each stage took a bit off the pulse's height.

**Cause.** A pulse comparable to a stage's edge time is attenuated by every gate it passes
through; the 140 fF load forces a large output stage and therefore several tapered stages
with fan-out near 3, each too slow for a 45 ps pulse.

**Fix.** Form the pulse at the output stage itself: a NOR2 (series PMOS, parallel NMOS)
whose two inputs are edges, a falling at the reference edge and b rising one NOR2 plus
inverter later. Edges travel through any number of stages unharmed; only the last node
carries the pulse. 43 ps at 0.90 vdd at tt, 33 to 59 ps over corners.
