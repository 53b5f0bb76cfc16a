# Loop: over process, supply and temperature the detector's zero is not found everywhere

Symptom: earlier runs of the loop bench at points between and beyond the corners (with the
earlier trim deck: third period, windows from rising clk1.6 crossings) found P - F negative at
every code tried at one point, not monotonic at another, a slope of about 7 ps a code at a
third, and the loop's operating point failing at a fourth. The sweep `make pvt`
(benches/pvt.py; results in docs/pvt.md, generated) now runs the new trim deck at twelve points
(five process corners at 1.14 V, 105 C and at 1.26 V, -40 C; tt also at 1.14 V, -40 C and
1.26 V, 105 C; passives with the process corner), three or four codes a point, and the whole
loop deck's start.

What it found (schematic, work tree, 2026-12-19; the figures are in docs/pvt.md):

1. Where the trim deck's tank holds its lock, P - F rises with the code, and at ss, sf and fs
   (1.14 V, 105 C), ff and sf (1.26 V, -40 C) it has one zero inside the range, with slopes
   from 0.43 to 1.1 ps a code. Lock states differ between codes of one point (the brackets in
   the table); see loop-detector-lock-state.md.
2. The zero can lie far from the tuning sweep's 3.2 GHz code, the trim's starting point: 38
   codes below it at ff, 1.26 V, -40 C (zero 150, sweep 188); at or beyond code 255 at tt,
   1.14 V and 1.26 V, 105 C (P - F -0.58 and -4.9 ps at 255). This is not the injection's
   pull: at tt, 1.14 V, 105 C, code 205, the trim deck's circuit with injection disabled ran at
   313.18 ps (3.1930 GHz), the same as between injections with it on (313.185 ps); the
   oscillator deck, from which the sweep's code comes (a parabola through three points of the
   band, the bias an ideal 100 uA, a 4 ns run from a kick), had 3.2 GHz there. So the tuning
   sweep's frequency is 7 MHz off the loop's at that point; the band chosen from it leaves the
   loop's zero at the end of the fine-tune range.
3. At -40 C (tt at 1.14 V and 1.26 V) the tank does not hold its lock at the sweep's 3.2 GHz
   code: it runs 17 to 20 MHz fast there (310.5 to 310.8 ps between injections) and slips.
4. The operating point of the trim deck fails at four starts (ss, tt and fs at 1.26 V, -40 C;
   tt at 1.26 V, 105 C, code 232): "timestep too small" at the transient's start, in bias_beta's
   core or at the reference node. The loop deck's start failed at ss, 1.26 V, -40 C as well,
   and at fs, 1.26 V, -40 C it needed .nodeset hints for bias_beta's core and the divider's CML
   stages. The sweep makes such a run once more with those hints (benches/pvt.py, OP_HINTS) and
   marks it.

Cause: (2) and (3) come from the preset path, not the detector: the tuning sweep's oscillator
deck does not reproduce the loop's tank frequency at the temperature ends (7 MHz slow at 105 C
at one point, 17 to 20 MHz fast at -40 C), which the trim's search from that code must cover
in a few runs. (4) is ngspice's operating point under the start's .ic, which holds the tank and
the injection nodes apart, with the beta multiplier's two operating states.

Fix: partly. The trim deck is the loop's own circuit, so the trim's zero is the loop's wherever
its search reaches it. Open: the band choice and the start of the trim's search should come
from the loop's circuit (the trim deck with injection off gives its free-running frequency)
rather than the oscillator deck; the loop deck needs the operating-point hints the sweep uses
(or a start-up that does not rest on them); the detector's lock-state dependence
(loop-detector-lock-state.md). The injection circuit was not changed: the runs above do not
show the injection pulling the tank's frequency at the point where the sweep's code was
furthest off.
