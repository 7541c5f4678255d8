# Floorplan: rows of CmlSite, alternating N and FS, between bias endcaps

set rows 3
set strap_periods 18

# The right endcap is mirrored, so a core of 2 * VCC_STRAP_X plus whole strap
# pitches puts both endcaps' Metal4 pins on the grid's straps.
set core_width [expr {2 * $vcc_strap_x + $strap_periods * $strap_pitch}]
set core_height [expr {$rows * $row_height}]

# The floorplan snaps the core to whole rows from the die's origin, so the margin
# above and below is one row height.
set margin_x 9.6
set margin_y $row_height

initialize_floorplan -site CmlSite \
  -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# routing tracks; signal pins sit on 0.24 + 0.48 k in every cell
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# bias endcaps at both ends of every row
place_endcaps -left_edge cml_bias_1 -right_edge cml_bias_1 -prefix ENDCAP_
