# edge_gen: the detector deck's operating point failed in some runs

Symptom: with only the divider chain's start conditions (.ic on div_cml2's output, .nodeset
on the div_tspc2 d nodes), the detector deck's operating point needed source stepping at tt,
and at fast source stepping failed too ("Timestep too small; trouble with node inp"). In the
signoff run at tt with 10 mismatch samples, sample 3's second operating point (the deck then
ran a short first transient to find the clk16 phase, and a second one) failed at
xdc.xc2c.y, sample 10's first one failed and ngspice fell back to a transient operating point
that was still running after 9 minutes, and sample 9 left no log.

Cause: at the operating point cml2cmos's self-biased inverters sit at mid-rail, so clk16
does too, every edge_gen flip-flop with it, win comes out high and the GRO ring is enabled at
its mid-rail balance point: many high-gain nodes at once for Newton. The second operating
point started from the first transient's last state.

Fix: .ic 0 V on clk16 and win (the edge_gen flip-flops and the ring start in a defined state),
.nodeset hints at the tt operating-point values of cml2cmos's inner nodes and div_cml2's
outputs and tails (scaled with vdd), and a single transient with a fixed reference phase,
chosen at least 250 ps from the synchroniser's aperture at every corner. Samples 9 and 10 then
reach their operating point by source stepping (checked on their own netlists).
