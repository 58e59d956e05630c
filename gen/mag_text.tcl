# Magic loads a file with carriage returns silently and makes an empty cell
# from a truncated one, so the text of a .mag file is judged before Magic
# loads it. The result is the file's lines.
proc mag_text {path} {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set handle [open $path rb]
    set text [read $handle]
    close $handle
    if {$text eq ""} {
        error "$path is empty"
    }
    set index [string first \r $text]
    if {$index >= 0} {
        set line [expr {[regexp -all \n [string range $text 0 $index]] + 1}]
        error "$path holds carriage returns, the first on line $line"
    }
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic"} {
        error "$path does not start with the line magic"
    }
    if {[lindex $lines 1] ne "tech [tech name]"} {
        error "$path is not of the [tech name] tech ([lindex $lines 1])"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        error "$path is truncated, its last line is not << end >>"
    }
    return $lines
}
