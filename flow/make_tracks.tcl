source $::env(PLATFORM_DIR)/make_tracks.tcl

# the platform's pitches on Metal1 to Metal5 miss the cells' grid of 0.48 by 0.42 um,
# which made pin access take twelve minutes, so these layers are laid again on that grid
set block [ord::get_db_block]
set tech [ord::get_db_tech]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  odb::dbTrackGrid_destroy [$block findTrackGrid [$tech findLayer $layer]]
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
