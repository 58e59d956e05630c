# Sites and rows of a core that holds an area at a utilisation, as near
# square as whole rows allow. All lengths are in database units, so that
# the site grid is exact.
proc core_size {area utilisation site_width row_height} {
    if {![string is double -strict $area] || $area <= 0} {
        error "cell area $area is not positive"
    }
    if {![string is double -strict $utilisation] || $utilisation <= 0 || $utilisation > 1} {
        error "utilisation $utilisation is not above 0 and at most 1"
    }
    set target [expr {$area / $utilisation}]
    set rows [expr {max(1, round(sqrt($target) / $row_height))}]

    # the last site may be only partly needed, and a rounding error of the
    # division must not add a whole one
    set sites [expr {int(ceil($target / ($rows * $row_height * $site_width) - 1e-9))}]
    return [list $sites $rows]
}
