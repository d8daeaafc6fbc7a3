# Routing tracks on the cell grid

# Use the site width (0.48 um) across and a ninth of the row (0.42 um) up, since
# the platform's pitches miss the cells' pin grid and slow the router.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

# Keep the top metals on the technology's own pitch
make_tracks TopMetal1
make_tracks TopMetal2
