#!/usr/bin/env tclsh
# One block deck at a chosen corner

if {[llength $argv] < 6 || [llength $argv] > 7} {
    puts stderr "usage: corner.tcl DECK PROCESS RES CAP TEMP VDD ?CODES?"
    puts stderr "  for example: corner.tcl cal_replica ss bcs bcs 0 0.55 {25 26 27}"
    exit 2
}
lassign $argv name process res cap temp vdd codes

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set deck [file join $here $name.sp]
if {![file exists $deck]} {
    puts stderr "corner: no deck $deck"
    exit 2
}
if {$process ni {tt ss ff sf fs} || $res ni {typ bcs wcs} || $cap ni {typ bcs wcs}
        || ![string is double -strict $temp] || ![string is double -strict $vdd]} {
    puts stderr "corner: bad corner $process res_$res cap_$cap $temp C $vdd V"
    exit 2
}
foreach code $codes {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        puts stderr "corner: bad code '$code', codes run from 0 to 31"
        exit 2
    }
}
set tag ${name}_${process}_res${res}_cap${cap}_${temp}c_${vdd}v
if {$codes ne ""} {
    append tag _codes[join $codes _]
}

# Swap the corner lines of the deck
set handle [open $deck r]
set text [read $handle]
close $handle
set swaps [list \
    {cornerMOSlv\.lib mos_tt} "cornerMOSlv.lib mos_$process" \
    {cornerMOShv\.lib mos_tt} "cornerMOShv.lib mos_$process" \
    {cornerRES\.lib res_typ} "cornerRES.lib res_$res" \
    {cornerCAP\.lib cap_typ} "cornerCAP.lib cap_$cap" \
    {(?n)^\.temp 27$} ".temp $temp" \
    {(?n)^\.param vdd=0\.6$} ".param vdd=$vdd"]
if {$codes ne ""} {
    lappend swaps {(?n)^set codes = \(.*\)$} "set codes = ( $codes )"
}
set text [string map [list {$ROOT} $root] $text]
foreach {pattern replacement} $swaps {
    if {[regsub -all $pattern $text $replacement text] != 1} {
        puts stderr "corner: $name.sp has no single line matching '$pattern'"
        exit 2
    }
}

# Prepare the run folder
set work [file join $root build blocks $tag]
file mkdir $work
set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
file copy -force $spiceinit [file join $work .spiceinit]
set handle [open [file join $work .spiceinit] a]
puts $handle "optran 1 1 1 0 1u 0"
close $handle
set env(PDK) ihp-sg13g2

# Keep the copy beside the deck so that its relative includes hold
set copy [file join $here .corner_$tag.sp]
set handle [open $copy w]
puts -nonewline $handle $text
close $handle
file copy -force $copy [file join $work run.sp]

puts "running $name at mos_$process res_$res cap_$cap, $temp C, $vdd V"
set status [catch {exec sh -c "cd '$work' && ngspice -b '$copy' > run.log 2>&1"}]
file delete $copy
set handle [open [file join $work run.log] r]
set log [read $handle]
close $handle
if {$status || [regexp -line {^.*Error.*$} $log line]} {
    puts "  failed, see [file join $work run.log]"
    exit 1
}
foreach line [split $log \n] {
    if {[regexp {^\s*(\w+(?: \w+)?)\s*=\s*(\S+)} $line -> key value]} {
        puts "  $key = $value"
    }
}

# A deck reports a measurement that found no event as failed
if {[regexp -line {^\S.* = failed.*$} $log line]} {
    puts "  failed: $line"
    exit 1
}
