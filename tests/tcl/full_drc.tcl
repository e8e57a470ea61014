# Full DRC of the loaded cell

namespace eval full_drc {}

# Run the full DRC over the loaded cell and list its errors by rule.
# The cell is flat, as in sign-off, so that a generated device is judged
# with the paint around it. Markers lie beside the shapes they flag, so
# the checked area reaches well past the cell.
proc full_drc::rules {} {
    drc euclidean on
    drc style drc(full)
    if {[drc list style] ne "drc(full)"} {
        error "the DRC style is [drc list style], not drc(full)"
    }
    select top cell
    lassign [select bbox] left bottom right top
    select clear
    box values ${left}i ${bottom}i ${right}i ${top}i
    box grow center 10um
    drc check
    drc catchup

    # Count the errors
    set total 0
    foreach entry [drc listall count total] {
        incr total [lindex $entry end]
    }

    # Name their rules, with values in um
    set units [units]
    units microns print
    set rules {}
    foreach {why boxes} [drc listall why] {
        lappend rules [list [llength $boxes] $why]
    }
    units {*}$units
    if {$total > 0 && [llength $rules] == 0} {
        lappend rules [list $total "errors with no rule named"]
    }
    return $rules
}
