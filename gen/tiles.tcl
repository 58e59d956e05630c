namespace eval tiles {
    variable folder
}

proc tiles::begin {root holder} {
    variable folder [file join $root tiles]

    # Magic locks every file it opens, and parallel runs that read the same
    # tile then fail, so locking is off for these read-only tiles.
    locking disable
    addpath $folder
    cellname create $holder
    load $holder
}

proc tiles::place {tile x y} {
    variable folder
    mag_text [file join $folder $tile.mag]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $tile child 0 0 parent ${x}um ${y}um
    if {[lsearch -exact [cellname list allcells] $tile] < 0} {
        error "tile $tile was not loaded"
    }
}

proc tiles::merge {cell} {
    # Magic's commands work only when called by their bare names, so this
    # proc is not named flatten
    flatten $cell
    load $cell
    select top cell
    set bbox [box values]
    if {[lindex $bbox 2] <= [lindex $bbox 0] || [lindex $bbox 3] <= [lindex $bbox 1]} {
        error "flattened cell $cell is empty"
    }
    return $cell
}
