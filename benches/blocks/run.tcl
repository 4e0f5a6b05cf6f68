#!/usr/bin/env tclsh
# Block decks at typical

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set env(PDK) ihp-sg13g2
set failed {}

foreach deck [lsort [glob -directory $here *.sp]] {
    set name [file rootname [file tail $deck]]
    set work [file join $root build blocks $name]
    file mkdir $work
    file copy -force $spiceinit [file join $work .spiceinit]
    set handle [open [file join $work .spiceinit] a]
    puts $handle "optran 1 1 1 0 1u 0"
    close $handle

    # substitute the project root where a deck names it
    set handle [open $deck r]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set copy [file join $here .run_$name.sp]
    set handle [open $copy w]
    puts -nonewline $handle $text
    close $handle

    puts "running $name"
    set status [catch {exec sh -c "cd '$work' && ngspice -b '$copy' > run.log 2>&1"} message]
    file delete $copy
    set handle [open [file join $work run.log] r]
    set log [read $handle]
    close $handle
    if {$status || [regexp -line {^.*Error.*$} $log]} {
        puts "  failed, see [file join $work run.log]"
        lappend failed $name
        continue
    }
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            puts "  $key = $value"
        }
    }
}
puts "[llength $failed] decks failed"
exit [expr {[llength $failed] > 0}]
