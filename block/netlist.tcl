# the cells that a structural netlist instantiates
proc netlist_cells {text} {
    set cells {}
    foreach {match cell} [regexp -all -inline -line {^\s*(\w+)\s+\w+\s*\(} $text] {
        if {$cell ne "module"} {
            lappend cells $cell
        }
    }
    return [lsort -unique $cells]
}
