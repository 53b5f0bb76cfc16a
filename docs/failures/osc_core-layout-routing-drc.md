# osc_core layout: the band inverters' routing (M3.b, M2.c1, M2.d, M3.d)

Seen (kit's KLayout deck):
- M3.b: the five b(k) lanes up the left strip at a 0.5 um pitch (0.3 um wide, 0.2 apart);
  vtune's Via2 pad among them; and row B's g1 line down through row A 0.2 um from row A's
  b0 line and 0.05 um from its nb0 line;
- M2.c1, 38 markers at every Via1 of row A, and M2.d at lone pads: row A's Metal2 tracks
  were drawn at row B's height, and a pad of one unit (0.36 x 0.3 um) is under the Metal2
  area of 0.144 um2;
- M3.d: the gate straps' Via2/Via3 pads 0.3 x 0.4 um.

Cause: the lanes' pitch was one step too tight; row B's g1 left the row at its group's middle
unit, which stands over row A's b0 and nb0 lines; the row's coordinate function was bound
late in the script (each row got the last one); minimum pads.

Fix: the b(k) lanes on Metal4 at a 0.55 um pitch (their jogs are Metal4 too, and vtune
crosses on Metal3); a group of two leaves its row at its first unit (g1 now 0.6 um from b0);
each row keeps its own coordinate function; lone pads 0.56 um long, Via pads 0.4 x 0.4 um.
