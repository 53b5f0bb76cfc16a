# edge_gen_div: a selected match within nine cycles of a window opens none (re-arm lockout), and the decks' start state was not defined

Symptom: in a work tree's detector bench on this block (ten mismatch samples at tt,
2026-12-20; the project's failure note loop-edge_gen_div), sample 8 printed no figure: after
the start-up period's window the post window's match m rose and r1 took it (r1n fell), but win
stayed low and r1 was not held. Sample 10's operating point failed (gmin and source stepping),
and the other samples' operating points needed source stepping.

Cause, not the shift register's sizing: r1 holds itself through wi = r1 and not r5. After a
window whose r1 rose at sampling edge k, r1 is high for edges k..k+4 and r5 (r1 four cycles
later) for edges k+4..k+8. A selected match sampled at edges k+5..k+8 sets r1 for one cycle
while r5 is high: win = NOR(r1n, r5) stays low and wi does not hold r1 (the symptom above).
At edge k+9 r1's rise and r5's fall share an edge, and the window's opening is made by the
later of the two. That is a lockout of nine cycles after each window, which the logic's timing
must keep clear of (the block's header, section "Re-arm lockout").
Why it struck one sample: the decks gave the divider chain's four floating div_tspc2 d nodes
only a .nodeset (0 V), which the operating point does not keep (operating points of
2026-12-20 in another work tree: all four at 1.006 V at tt, and the most significant stage's d
node between 0.09 and 1.13 V over 20 mismatch seeds; not rerun here). So the chain's start
count followed from leakage, and under the kit's mismatch from the sample. A chain
that starts with another count puts a fixed frame code's windows elsewhere against the
reference; in sample 8 the bench's fixed codes put the post window's match inside the
lockout after the start-up window.

Fix:
- The decks start from a defined state: .ic on the four d nodes (vdd: every stage output low,
  each stage holding with its clock low, a consistent state), on r1..r5 (no window), on the
  state register (the pair before the chain's start state) and on the sampler's one-shot
  (benches/blocks/edge_gen_div.sp, benches/detector.sp).
- The detector bench frames each sample as the logic frames (a first transient reads the
  framing sample at one code and takes the rule's code), so that a chain starting elsewhere
  still gets the post window around the pulse and the free window M cycles later.
- The block's header states the lockout and its consequences: M at least 10 (at M = 9 the
  free window's r1 rise shares an edge with the post window's r5 fall), and the free match
  after sel's change.

With the .ic start (hand runs of the block deck's stimulus, work tree, 2026-12-21) the four d
nodes start at vdd and the chain counts from there: the block deck and the detector bench give
the same frame code at tt, slow and fast (the block's header). gmin stepping still failed in
their operating points (ngspice's source stepping then converged, in every hand run and in the
ten mismatch samples of a first version of the detector bench, build/signoff/egd_det). The node
that kept it from converging was in gro_tdc, whose header asks the level above for .ic on its
ring (index 0) and its counter's floating nodes: the block deck's start without gro_tdc
converged by dynamic gmin stepping (a short transient, tt, build/cal/op_nogro2), without
inj_pulse_edge it still failed (build/cal/op_noip2). The detector bench now gives gro_tdc
those .ic, and its operating points converge by gmin stepping at tt, slow and fast and in its
mismatch samples; so do the block deck's (build/run/egde.*).
