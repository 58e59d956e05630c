set block [ord::get_db_block]
set units [$block getDefUnits]
set die [$block getDieArea]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $units / $units}]

# cell area counts taps but no fill
set counts [dict create]
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict incr counts [$master getName]
    if {[$master getName] ni $fill_cells} {
        set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
    }
}

source $root/block/wire_length.tcl
tee -quiet -variable wire_report {report_wire_length -net * -detailed_route -summary}
if {[catch {wire_length_total $wire_report} wire_length]} {
    fail $wire_length
}

set channel [open $out/$design.rpt w]
puts $channel [format "die_um %.2f x %.2f" [expr {double([$die dx]) / $units}] [expr {double([$die dy]) / $units}]]
puts $channel [format "core_um %.2f x %.2f" [expr {double([$core dx]) / $units}] [expr {double([$core dy]) / $units}]]
puts $channel [format "core_area_um2 %.1f" $core_area]
puts $channel "rows [llength [$block getRows]]"
puts $channel [format "cell_area_um2 %.1f" $cell_area]
puts $channel [format "utilisation %.3f" [expr {$cell_area / $core_area}]]
dict for {master count} [lsort -stride 2 -index 0 $counts] {
    puts $channel "instances $master $count"
}
puts $channel [format "wire_length_um %.1f" $wire_length]
puts $channel "route_violations $violations"
puts $channel "antenna_nets $antenna_nets"
close $channel
