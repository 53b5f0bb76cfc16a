# osc_core layout: the band bank's first DRC runs (M5.f, M5.c1, LU.b)

Seen (kit's KLayout deck, through signoff run --only drc):
- M5.f, 2 markers between the bottom plates of bits 3 and 2: Metal5 plates 0.24 um apart;
- M5.c1, 22 markers at bit 0's plate-edge stack (Via4 with no Metal5 over it);
- LU.b, 25 markers: the band switches' n+ diffusion more than 20 um from a substrate tie.

Cause: the blocks of rows were 5.84 um apart, which leaves the minimum Metal5 space
(0.24 um) between two blocks' plates; plates wider than 5 um over more than 10 um need
0.6 um. Bit 0 has one unit a side, so its plate ended before the stack at the block's outer
edge that the bias resistor lands on. The bank had no tie of its own.

Fix: 6.2 um between blocks (0.6 um between plates); every block's plate spans both unit
columns, bit 0's too (30 um2 more of Metal5 on ap0, an0); substrate-tie strips beside the
bank, in the resistor strips at |x| 19.2 to 19.6 um (18 um from the switches), which also
carry vss.
