set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists ::env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
set platform $::env(FLOW_HOME)/platforms/sky130hs
set design eqcmp8
set netlist $root/block/$design.v
set out $root/build/block
set tap_cell tap_1
set fill_cells {fill_4 fill_2 fill_1}

proc read_required {command path} {
    if {![file isfile $path]} {
        fail "missing file $path"
    }
    $command $path
}

# technology and cells
read_required read_lef $platform/lef/sky130_fd_sc_hs.tlef
read_required read_lef $root/lef/cecasc_site.lef
foreach lef [lsort [glob -nocomplain $root/lef/*.lef]] {
    if {[file tail $lef] ne "cecasc_site.lef"} {
        read_lef $lef
    }
}

# every cell that the netlist or the flow places needs its LEF
if {![file isfile $netlist]} {
    fail "missing file $netlist"
}
set channel [open $netlist]
set text [read $channel]
close $channel
set masters [concat $tap_cell $fill_cells]
foreach {match master} [regexp -all -inline -line {^\s*(\w+)\s+\w+\s*\(} $text] {
    if {$master ne "module"} {
        lappend masters $master
    }
}
foreach master [lsort -unique $masters] {
    if {[[ord::get_db] findMaster $master] eq "NULL"} {
        fail "no LEF for cell $master, expected $root/lef/$master.lef"
    }
}

read_verilog $netlist
link_design $design

# floorplan, taps and power
source $root/block/floorplan.tcl
source $platform/make_tracks.tcl
source $root/block/tapcell.tcl
source $root/block/pdn.tcl

# placement in rows of both orientations
global_placement -density 0.5 -skip_io
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.5
detailed_placement
check_placement

# routing
set_routing_layers -signal met1-met5
set_global_routing_layer_adjustment met1-met5 0.2
global_route
file mkdir $out
detailed_route -output_drc $out/$design.drc.rpt -droute_end_iter 64 -verbose 0
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    fail "detailed route left $violations violations, see $out/$design.drc.rpt"
}

set antenna_nets [check_antennas]

# fill and parasitics
filler_placement $fill_cells
check_placement
source $platform/setRC.tcl

write_db $out/$design.odb
write_def $out/$design.def
source $root/block/report.tcl
