# beryl_logic's routing tracks (MAKE_TRACKS of flow/config.mk): on the standard cells' grid, 0.48 um in
# x (the site's width) and 0.42 um in y (a ninth of the row's 3.78 um) on Metal1 to Metal5, counted
# from the core's lower left corner, where the rows and so the cells' pins start; TopMetal1 and
# TopMetal2 as the platform's own tracks.
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set core [$block getCoreArea]
# in database units, so that no rounding leaves an offset a whole pitch long
set x_pitch [expr {round(0.48 * $dbu)}]
set y_pitch [expr {round(0.42 * $dbu)}]
set x_off [expr {([$core xMin] % $x_pitch) / double($dbu)}]
set y_off [expr {([$core yMin] % $y_pitch) / double($dbu)}]
puts "beryl tracks: Metal1 to Metal5 at 0.48 x 0.42 um from offsets $x_off, $y_off um"
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $x_off -x_pitch 0.48 -y_offset $y_off -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
