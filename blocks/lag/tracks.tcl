# ============================================================================
# tracks.tcl        routing tracks on the pecan_hv row grid
# ============================================================================

set block      [ord::get_db_block]
set units      [$block getDbUnitsPerMicron]
set row_pitch  [expr {round(0.42 * $units)}]
set site_width [expr {round(0.48 * $units)}]

# ----------------------------------------------------------------------------
# Offsets from the core origin
# ----------------------------------------------------------------------------

# Horizontal layers run on the rows' 0.42 um tracks and vertical layers
# through the site centres, both counted from the core origin, so every pin
# of a cell lies on a track in either row orientation.
set core     [$block getCoreArea]
set y_offset [expr {[$core yMin] % $row_pitch}]
set x_offset [expr {([$core xMin] + $site_width / 2) % $site_width}]

proc microns {value} {
    return [format %.3f [expr {double($value) / [[ord::get_db_block] getDbUnitsPerMicron]}]]
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset [microns $x_offset] -x_pitch [microns $site_width] \
                       -y_offset [microns $y_offset] -y_pitch [microns $row_pitch]
}

make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
