#!/usr/bin/env tclsh
# Search logic through the kit's stock OpenROAD flow

set root [file normalize [file join [file dirname [info script]] ..]]
set work [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : [file join $root build flow]}]
foreach tool {make openroad sta} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "flow: $tool is not on PATH"
        exit 2
    }
}
if {![info exists env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME is not set"
    exit 2
}

# Run the stock flow from synthesis to the final database
file delete -force $work
file mkdir $work
cd $work
puts "flow: running the stock flow in $work"
if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk TAIFILT_ROOT=$root \
        NUM_CORES=2 >& flow.log} message]} {
    puts [exec tail -n 20 flow.log]
    puts stderr "flow: the stock flow failed"
    exit 1
}
set results results/ihp-sg13g2/taifilt_cal/base
set reports reports/ihp-sg13g2/taifilt_cal/base
set platform $env(FLOW_HOME)/platforms/ihp-sg13g2

# Time each corner with a 5 % derate on cells and nets
foreach {corner library} [list slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
                              fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib] {
    set script [open sta_$corner.tcl w]
    puts $script "read_liberty $library
read_verilog $results/6_final.v
link_design taifilt_cal
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock \[all_clocks\]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts \"setup = \[sta::format_time \[sta::worst_slack_cmd max\] 4\]\"
puts \"hold = \[sta::format_time \[sta::worst_slack_cmd min\] 4\]\"
exit"
    close $script
    puts "flow: timing the $corner library"
    set output [exec sta -no_splash sta_$corner.tcl 2>@1]
    foreach check {setup hold} {
        if {![regexp -line "^$check = (\\S+)\$" $output -> slack] || ![string is double -strict $slack]} {
            puts $output
            puts stderr "flow: no $check slack at the $corner corner"
            exit 1
        }
        set figure($check,$corner) $slack
    }
}

# Count route and antenna violations
set handle [open $reports/5_route_drc.rpt r]
set drc [regexp -all -line {^\s*violation type} [read $handle]]
close $handle
set handle [open logs/ihp-sg13g2/taifilt_cal/base/5_2_route.log r]
set text [read $handle]
close $handle
set nets [lindex [regexp -all -inline {Found (\d+) net violations} $text] end]
set pins [lindex [regexp -all -inline {Found (\d+) pin violations} $text] end]
if {$nets eq "" || $pins eq ""} {
    puts stderr "flow: the antenna report has no count"
    exit 1
}

puts "setup_slack_slow_ns = $figure(setup,slow)"
puts "hold_slack_slow_ns = $figure(hold,slow)"
puts "setup_slack_fast_ns = $figure(setup,fast)"
puts "hold_slack_fast_ns = $figure(hold,fast)"
puts "drc_violations = $drc"
puts "antenna_violations = [expr {$nets + $pins}]"
