#!/usr/bin/env tclsh
# taifilt trim search tests

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set build [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build logic]}]
set rtl [file join $root rtl taifilt_cal.sv]

# Stop on anything that keeps a figure from being read
proc crash {message} {
    puts stderr "logic tests: $message"
    exit 2
}

# Compile and run one bench, return the value it printed under name
proc run_bench {bench name} {
    global here build rtl
    set image [file join $build $bench.vvp]
    puts "compiling $bench"
    if {[catch {exec iverilog -g2012 -Wall -o $image $rtl [file join $here $bench.sv] 2>@1} message]} {
        crash "$bench does not compile: $message"
    }
    puts "running $bench"
    set value ""
    set pipe [open "|vvp -n $image 2>@1" r]
    while {[gets $pipe line] >= 0} {
        if {[regexp {^(PASS|FAIL|UNKNOWN|--|done|reset)} $line]} {
            puts "  $line"
            flush stdout
        }
        regexp "^$name = (\[0-9\]+)\$" $line -> value
    }
    if {[catch {close $pipe} message]} {
        crash "$bench stopped: $message"
    }
    if {$value eq ""} {
        crash "$bench printed no $name"
    }
    return $value
}

# Check the tools
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        crash "$tool is not on PATH"
    }
}
file mkdir $build

set failures [run_bench taifilt_cal_tb failures]
set unknowns [run_bench taifilt_cal_reset_tb unknowns]
puts "failures = $failures"
puts "unknowns = $unknowns"
