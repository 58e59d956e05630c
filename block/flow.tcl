set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists ::env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
set platform $::env(FLOW_HOME)/platforms/sky130hs
set rules $platform/rcx_patterns.rules
set design eqcmp8
set netlist $root/block/$design.v
set out $root/build/block
set liberty $root/lib/cecasc__tt_025C_1v80.lib
set tap_cell tap_1
set fill_cells {fill_4 fill_2 fill_1}
set density 0.5

proc require {path} {
    if {![file isfile $path]} {
        fail "missing file $path"
    }
}

proc read_required {command path} {
    require $path
    $command $path
}

# Global placement raises its density, with GPL-0302, when the cells do
# not fit at the one asked for. Stop then, as the floorplan is too small.
proc place_global {args} {
    tee -variable log [list global_placement -density $::density {*}$args]
    if {[string match *GPL-0302* $log]} {
        fail "global placement cannot keep the density $::density, the core is too small for the cells"
    }
}

# outputs of an earlier run go first, so that a failed run leaves none
file mkdir $out
foreach extension {odb def spef rpt drc.rpt} {
    file delete $out/$design.$extension
}

# technology and cells
require $rules
read_required read_lef $platform/lef/sky130_fd_sc_hs.tlef
read_required read_lef $root/lef/cecasc_site.lef
foreach lef [lsort [glob -nocomplain $root/lef/*.lef]] {
    if {[file tail $lef] ne "cecasc_site.lef"} {
        read_lef $lef
    }
}

# every cell that the netlist or the flow places needs its LEF
source $root/block/netlist.tcl
require $netlist
set channel [open $netlist]
set text [read $channel]
close $channel
foreach master [lsort -unique [concat $tap_cell $fill_cells [netlist_cells $text]]] {
    if {[[ord::get_db] findMaster $master] eq "NULL"} {
        fail "no LEF for cell $master, expected $root/lef/$master.lef"
    }
}

read_required read_liberty $liberty
read_verilog $netlist
link_design $design

# floorplan, taps and power
source $root/block/floorplan.tcl
source $platform/make_tracks.tcl
source $root/block/tapcell.tcl
source $root/block/pdn.tcl

# placement in rows of both orientations
place_global -skip_io
# The two ports of a dual-rail pair, NAME and NAME_n, stand side by side,
# so that their rails reach the die's edge on wires of like length.
set pairs {}
set ports [lmap term [[ord::get_db_block] getBTerms] {$term getName}]
foreach port $ports {
    if {[regexp {^(.+)_n$} $port -> stem] && $stem in $ports} {
        lappend pairs -group_pins [list $stem $port]
    }
}
place_pins -hor_layers met3 -ver_layers met2 {*}$pairs
place_global
detailed_placement
check_placement

# routing
set_routing_layers -signal met1-met5
set_global_routing_layer_adjustment met1-met5 0.2
global_route
detailed_route -output_drc $out/$design.drc.rpt -droute_end_iter 64 -verbose 0
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    fail "detailed route left $violations violations, see $out/$design.drc.rpt"
}

set antenna_nets [check_antennas]

# fill
filler_placement $fill_cells
check_placement

# parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $out/$design.spef

write_db $out/$design.odb
write_def $out/$design.def
source $root/block/report.tcl
