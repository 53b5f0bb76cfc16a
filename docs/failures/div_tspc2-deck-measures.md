# div_tspc2: deck measures that broke

1. A `.meas ... when` that finds no crossing is an ngspice error, and benches/ngrun.py fails
   the run on it. The fmax scan needs to see a divider fail, so crossing measures there
   stopped the deck. Fix: the scan counts rising edges from the saved vector instead
   (v(q) gt vdd/2, differences of successive points), which never fails; crossing measures
   run only after the edge counts show that the chain divides.
2. In ngspice control lines `>` and `<` are output and input redirection, not comparisons:
   `if xb > xa` wrote a file and compared nothing, and the first hold figure came out as
   1185 mV. Fix: `gt` and `lt` throughout.
3. Each `tran` makes a new current plot, so vectors made with `let` after one run were gone
   in the next, and the scan lost its state. Fix: the scan keeps its state in the const
   plot (`setplot const` after each run).
