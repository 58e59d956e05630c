source $root/block/core_size.tcl

# Logic cells take 0.40 of the core. Global placement counts each cell
# about 11 % larger for its pins and leaves out the taps, so this keeps
# its utilisation under the placement density of flow.tcl.
set utilisation 0.40

# cell area of the netlist
set block [ord::get_db_block]
set site NULL
foreach lib [[ord::get_db] getLibs] {
    if {[$lib findSite cecasc] ne "NULL"} {
        set site [$lib findSite cecasc]
    }
}
if {$site eq "NULL"} {
    fail "no LEF gives the site cecasc"
}
set site_width [$site getWidth]
set row_height [$site getHeight]
set cell_area 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    incr cell_area [expr {[$master getWidth] * [$master getHeight]}]
}
lassign [core_size $cell_area $utilisation $site_width $row_height] sites rows

# The margin is six sites and one row, a whole number of sites and of met1
# tracks, so that the platform's tracks fall on the cells' pin columns and
# met1 tracks. It holds the pins and half of any strap on the core's edge.
set margin_x [expr {6 * $site_width}]
set margin_y $row_height
set core_x [expr {$margin_x + $sites * $site_width}]
set core_y [expr {$margin_y + $rows * $row_height}]

set units [$block getDefUnits]
initialize_floorplan -site cecasc \
    -die_area [lmap value [list 0 0 [expr {$core_x + $margin_x}] [expr {$core_y + $margin_y}]] {expr {double($value) / $units}}] \
    -core_area [lmap value [list $margin_x $margin_y $core_x $core_y] {expr {double($value) / $units}}]
