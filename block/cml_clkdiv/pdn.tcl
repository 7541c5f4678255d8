# Power grid: Metal3 followpins, Metal4 straps, TopMetal1 above

# global connections
add_global_connection -net {VCC} -pin_pattern {^VCC$} -power
add_global_connection -net {VEE} -pin_pattern {^VEE$} -ground
add_global_connection -net {VB} -pin_pattern {^VB$}
global_connect

# VB joins the rows by abutment and the endcaps' strap, so the router leaves it alone
[[ord::get_db_block] findNet VB] setSpecial

# voltage domain
set_voltage_domain -name {CORE} -power {VCC} -ground {VEE}

# The cells stitch their Metal1 rails to Metal3 themselves, so the followpins are
# Metal3 alone. On Metal1 too, pdngen drops Via1 and Via2 arrays along every rail
# within the via spacing of the cells' stitches.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal3} -width $rail_width -followpins

# VCC and VEE straps alternate at half the same-net pitch, over the endcaps' Metal4 pins.
# They run the die's full height, because pdngen cuts a strap back to the last rail
# of its own net, which would leave the end rows' bias pins without a strap.
set strap_spacing [expr {$strap_pitch / 2 - $strap_width}]
add_pdn_stripe -grid {grid} -layer {Metal4} -width $strap_width -spacing $strap_spacing \
  -pitch $strap_pitch -offset $vcc_strap_x -starts_with POWER -extend_to_boundary

# TopMetal1 runs the same way as Metal4, so Metal5 over the rails joins the two
add_pdn_stripe -grid {grid} -layer {Metal5} -width {2.0} -spacing [expr {$row_height - 2.0}] \
  -pitch [expr {2 * $row_height}] -offset 0 -starts_with GROUND
# TopVia1 needs TopMetal1 wider than the Metal4 straps under it
set top_width 3.0
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width $top_width -spacing [expr {$strap_pitch / 2 - $top_width}] \
  -pitch $strap_pitch -offset $vcc_strap_x -starts_with POWER
add_pdn_connect -grid {grid} -layers {Metal3 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
add_pdn_connect -grid {grid} -layers {Metal5 TopMetal1}
pdngen

# Block pins. The straps run to the die's edge, and the pin placer keeps only off
# their metal, not their spacing, so each strap is fenced off on both edges.
set fence [ord::microns_to_dbu 0.5]
set excluded {}
foreach net {VCC VEE} {
  foreach swire [[[ord::get_db_block] findNet $net] getSWires] {
    foreach sbox [$swire getWires] {
      if {[$sbox isVia] || [[$sbox getTechLayer] getName] ne "Metal4"} {
        continue
      }
      set low [ord::dbu_to_microns [expr {[$sbox xMin] - $fence}]]
      set high [ord::dbu_to_microns [expr {[$sbox xMax] + $fence}]]
      lappend excluded -exclude bottom:$low-$high -exclude top:$low-$high
    }
  }
}
place_pins -hor_layers Metal3 -ver_layers Metal4 -corner_avoidance 10 -min_distance 2 {*}$excluded
