# Routing tracks on the standard cells' grid (CoreSite is 0.48 um wide, 3.78 um high): the
# platform's make_tracks.tcl swaps the pitches on Metal1 to Metal4, so its tracks miss the
# cells' pins. Metal1 to Metal5 here 0.48 in x and 0.42 in y; TopMetal1 and TopMetal2 as the
# platform has them. Read by the stock floorplan step (MAKE_TRACKS in flow/config.mk).
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
