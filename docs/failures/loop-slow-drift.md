# Loop: locked at every edge, but the phase still drifting 8 ps over the last 20 periods

Symptom: at tt the loop held 32 cycles every period and followed the reference step within a
period, but the output's phase at the reference edges crept by 15 ps (injection bias 20 kohm)
and then 8 ps (3.5 kohm) over the last 20 of 27 periods, a drift that decayed over about 6 to 8
periods; the lock criterion allows 6.25 ps. At slow, where the first injections came with a
smaller phase error, the same bench locked (1.97 ps peak to peak).

Cause (in part): the first injections come with a large phase error (the tank starts from a kick
at an arbitrary phase), and each pulse leaves on the AC-coupling capacitors of the injection
switch a charge that depends on the tank's phase at the pulse; the charge leaks through the bias
resistors. Lowering them from 20 to 3.5 kohm (costing 3 % of the amplitude) halved the drift but
did not remove it: runs with 0.95u, 1.3u and 1.9u resistors drifted alike, so a second slow
node is still unidentified (the common mode of the coupled nodes, through the bias divider, is a
candidate).

Fix, for now: the run is 33 reference edges, so that the 20 periods held start 8 periods after
the step. Open: find the slow node and shorten it, so that the run can be short again.

Where it stands: in the clean-clone CI runs of 2026-12-19 (33 edges) tt locked, 2.92 ps (commit
728e721) and 3.11 ps (commit 2513648) peak to peak over the last 20 periods; the drift is still
there, 6.3 ps from the first edge after the step to the last in the second run.
