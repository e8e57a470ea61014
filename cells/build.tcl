# Library cell build

# Read the cell table into a dict of {procedure options}
proc read_table {path} {
    set cells [dict create]
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 3} {
            error "$path: expected cell, procedure and options separated by tabs: $line"
        }
        lassign $fields cell procedure options
        dict set cells $cell [list $procedure $options]
    }
    close $file
    return $cells
}

# Find the project and load the package
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require crispcells
set name [lindex $argv end]
set cells [read_table [file join $root cells table.tsv]]
if {![dict exists $cells $name]} {
    puts stderr "build.tcl: no cell $name in cells/table.tsv"
    exit 1
}
lassign [dict get $cells $name] procedure options
set build [file join $root build]
foreach folder {mag ext} {
    file mkdir [file join $build $folder $name]
}
file mkdir [file join $build gds]

# Draw the cell
puts "build: $name ($procedure $options)"
cellname create $name
load $name -silent
if {[catch {crispcells::$procedure {*}$options} message]} {
    puts stderr "build.tcl: $name: $message"
    exit 1
}

# Save the layout with its generated devices, and its GDS
cd [file join $build mag $name]
gds write [file join $build gds $name.gds]
foreach cell [concat $name [cellname list children $name]] {
    load $cell -silent
    save
}
load $name -silent

# Extract a flat copy for the geometry check
flatten ${name}_flat
load ${name}_flat -silent
cd [file join $build ext $name]
extract all
puts "build: $name done"
quit -noprompt
