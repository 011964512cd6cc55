#------------------------------------------------------------------------------
# tracks.tcl   Routing tracks on the cells' pin grid
#------------------------------------------------------------------------------
# The platform's tracks miss the cells' pin grid on Metal1 to Metal5. On the site width across and a
# ninth of the row height along, with the layer adjustment of fastroute.tcl, routing takes a third
# of the time.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

# Top metals
make_tracks TopMetal1
make_tracks TopMetal2
