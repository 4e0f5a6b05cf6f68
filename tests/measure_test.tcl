#!/usr/bin/env tclsh
# Measurement tests

source [file join [file dirname [info script]] .. benches measure.tcl]
source [file join [file dirname [info script]] .. benches simulate.tcl]

set passed 0
set failed 0
set scratch [file join [pwd] build tests measure]
file mkdir $scratch

proc check {name condition detail} {
    global passed failed
    if {$condition} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

proc expect_error {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        check $name [string match $pattern $message] "wrong error: $message"
    } else {
        check $name 0 "no error, returned $message"
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Write a table in the form that ngspice wrdata gives
proc write_table {path names rows} {
    set handle [open $path w]
    puts $handle [join $names " "]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

proc log_sweep {start stop per_decade} {
    set points {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [expr {$start * pow(10.0, $index / double($per_decade))}]
    }
    return $points
}

# Cutoff of known responses
puts "cutoff"
set freq [log_sweep 0.1 10000 40]
foreach fc {150.0 300.0} {
    set gain {}
    foreach f $freq {
        lappend gain [expr {-10.0 * log10(1.0 + pow($f / $fc, 2))}]
    }
    set found [measure::cutoff_hz $freq $gain]
    check "first-order low-pass at $fc Hz" [near $found $fc [expr {0.005 * $fc}]] "found $found"
}
set gain {}
foreach f $freq {
    lappend gain [expr {-0.5 - 10.0 * log10(1.0 + pow($f / 150.0, 8))}]
}
set found [measure::cutoff_hz $freq $gain]
check "Butterworth fourth order, -0.5 dB passband" [near $found 150.0 0.75] "found $found"
set gain {}
foreach f $freq {
    lappend gain [expr {-10.0 * log10(1.0 + pow(150.0 / $f, 2))}]
}
expect_error "high-pass has no falling edge" {measure::cutoff_hz $freq $gain} "*never falls*"
expect_error "sweep above the reference" {measure::cutoff_hz [lrange $freq 60 end] [lrange $gain 60 end]} "*does not reach*"

# Phase margin of two- and three-pole loops
puts "phase margin"
proc two_pole {f gain poles} {
    set magnitude $gain
    set phase 0.0
    foreach pole $poles {
        set magnitude [expr {$magnitude / hypot(1.0, $f / $pole)}]
        set phase [expr {$phase - atan($f / $pole) * 180.0 / acos(-1.0)}]
    }
    return [list $magnitude $phase]
}
proc expected_margin {gain poles} {
    set low 1e-3
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [two_pole $middle $gain $poles] 0] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {180.0 + [lindex [two_pole $low $gain $poles] 1]}]
}
proc wrapped {phase} {
    while {$phase > 180.0} {set phase [expr {$phase - 360.0}]}
    while {$phase <= -180.0} {set phase [expr {$phase + 360.0}]}
    return $phase
}
set freq [log_sweep 0.01 1e7 100]
foreach {label gain poles} {
    "two poles, wide margin" 1000.0 {10.0 50000.0}
    "two poles, narrow margin" 1000.0 {10.0 8000.0}
    "three poles, unstable" 1000.0 {10.0 1000.0 2000.0}
} {
    set magnitude {}
    set phase {}
    foreach f $freq {
        lassign [two_pole $f $gain $poles] m p
        lappend magnitude [expr {20.0 * log10($m)}]
        lappend phase [wrapped $p]
    }
    set expected [expected_margin $gain $poles]
    set found [lindex [measure::phase_margin $freq $magnitude $phase] 0]
    check "$label ([format %.1f $expected] deg)" [near $found $expected 0.5] "found $found"
}
expect_error "loop below unity" {measure::phase_margin {1 10 100} {-1 -2 -3} {0 -10 -20}} "*never falls*"
expect_error "loop never crosses" {measure::phase_margin {1 10 100} {40 30 20} {0 -10 -20}} "*never falls*"

# An outer loop holds the gain low below 100 Hz, a leading zero there
set magnitude {}
set phase {}
foreach f $freq {
    lassign [two_pole $f 1000.0 {10.0 8000.0}] m p
    set outer [expr {hypot(0.0, $f / 100.0) / hypot(1.0, $f / 100.0)}]
    lappend magnitude [expr {20.0 * log10($m * $outer)}]
    lappend phase [wrapped [expr {$p + 90.0 - atan($f / 100.0) * 180.0 / acos(-1.0)}]]
}
lassign [measure::phase_margin $freq $magnitude $phase] found crossing
set expected [expected_margin 1000.0 {10.0 8000.0}]
check "outer loop below unity at low frequency" [near $found $expected 1.0] "found $found, expected $expected"
check "crossing of the inner loop" [expr {$crossing > 1000.0}] "crossing $crossing"

# THD of known waveforms
puts "THD"
proc waveform {second third offset} {
    set pi [expr {acos(-1.0)}]
    set time {}
    set value {}
    set t 0.0
    set step 0
    while {$t < 0.3} {
        lappend time $t
        lappend value [expr {$offset + sin(2 * $pi * 10 * $t) + $second * sin(4 * $pi * 10 * $t) + $third * sin(6 * $pi * 10 * $t + 0.3)}]
        incr step
        set t [expr {$t + 1e-4 * (1.0 + 0.5 * (($step * 7919) % 13) / 13.0)}]
    }
    lappend time 0.3
    lappend value [expr {$offset + $third * sin(0.3)}]
    return [list $time $value]
}
lassign [waveform 0.0 0.01 0.3] time value
set found [measure::thd_pct $time $value 10.0 2]
check "1 % third harmonic on an offset" [near $found 1.0 0.01] "found $found"
lassign [waveform 0.02 0.0 0.0] time value
set found [measure::thd_pct $time $value 10.0 2]
check "2 % second harmonic" [near $found 2.0 0.02] "found $found"
lassign [waveform 0.0 0.0 0.0] time value
set found [measure::thd_pct $time $value 10.0 2]
check "pure sine" [expr {$found < 0.01}] "found $found"
expect_error "record too short" {measure::thd_pct [lrange $time 0 100] [lrange $value 0 100] 10.0 2} "*shorter than*"

# Settling of a decay
puts "settling"
set time {}
set falling {}
set rising {}
for {set index 0} {$index <= 10000} {incr index} {
    set t [expr {$index * 1e-6}]
    lappend time $t
    lappend falling [expr {0.1 * exp(-$t / 1e-3)}]
    lappend rising [expr {0.3 - 0.1 * exp(-$t / 2e-3)}]
}
set found [measure::settle_time $time $falling 0.0 0.005]
check "decay from above, tau 1 ms" [near $found [expr {1e-3 * log(20.0)}] 2e-6] "found $found"
set found [measure::settle_time $time $rising 0.3 0.005]
check "rise from below, tau 2 ms" [near $found [expr {2e-3 * log(20.0)}] 2e-6] "found $found"
expect_error "never settles" {measure::settle_time $time $falling 0.05 0.001} "*by the end*"

# Tables from ngspice
puts "tables"
write_table [file join $scratch good.dat] {frequency gain} {{1 0} {10 -1} {100 -20}}
set columns [measure::read_columns [file join $scratch good.dat]]
check "reads named columns" [expr {[dict get $columns gain] eq {0 -1 -20}}] "read $columns"
expect_error "missing table" {measure::read_columns [file join $scratch absent.dat]} "*no table*"
write_table [file join $scratch garbled.dat] {frequency gain} {{1 0} {10 nan?} {100 -20}}
expect_error "garbled number" {measure::read_columns [file join $scratch garbled.dat]} "*has 'nan?'*"
write_table [file join $scratch short.dat] {frequency gain} {{1 0} {10} {100 -20}}
expect_error "short line" {measure::read_columns [file join $scratch short.dat]} "*fields*"
write_table [file join $scratch empty.dat] {frequency gain} {}
expect_error "empty table" {measure::read_columns [file join $scratch empty.dat]} "*no data*"

# Noise summary grouped by block
puts "noise groups"
proc write_summary {path first second total} {
    set handle [open $path w]
    puts $handle "inoise_total = $total"
    puts $handle "inoise_total_n.xfilter.xa.xd1.xm1.nsg13_lv_pmos = $first"
    puts $handle "inoise_total_n.xfilter.xa.xd1.xm1.nsg13_lv_pmos_flicker = [expr {0.8 * $first}]"
    puts $handle "inoise_total_n.xfilter.xa.xd1.xm1.nsg13_lv_pmos_idid = [expr {0.6 * $first}]"
    puts $handle "inoise_total_n.xfilter.xb.xd2.xm2.nsg13_lv_nmos = $second"
    puts $handle "inoise_total_n.xfilter.xb.xd2.xm2.nsg13_lv_nmos_flicker = $second"
    puts $handle "inoise_total_n.xfilter.xa.xrc.xr1.xs1.nr1_body thermal noise = 1e-9"
    puts $handle "inoise_total_r.xinput.rsourcep = 1e-9"
    puts $handle "inoise_total_r.xinput.rsourcep_thermal = 1e-9"
    close $handle
}
set groups {a1 *.xfilter.xa.xd1.* b2 *.xfilter.xb.xd2.*}
foreach {first second} {3e-4 4e-4 4e-4 3e-4} {
    set path [file join $scratch noise_$first.txt]
    write_summary $path $first $second 5e-4
    set result [measure::noise_groups $path $groups]
    check "groups $first and $second" [expr {[near [dict get $result a1] $first 1e-9] && [near [dict get $result b2] $second 1e-9] && [dict get $result other] < 2e-9}] "found $result"
}
write_summary [file join $scratch noise_wrong.txt] 3e-4 4e-4 1e-3
expect_error "parts counted twice or a total mismatch" {measure::noise_groups [file join $scratch noise_wrong.txt] $groups} "*not the total*"
expect_error "missing summary" {measure::noise_groups [file join $scratch noise_absent.txt] $groups} "*no noise summary*"
write_summary [file join $scratch noise_garbled.txt] 3e-4 nan? 5e-4
expect_error "garbled summary" {measure::noise_groups [file join $scratch noise_garbled.txt] $groups} "*has 'nan?'*"

# Search figures of the command benches
puts "search"
set period [expr {1.0 / 32768}]
set release 300e-6
set first_edge [expr {10 * $period + $period / 2}]
foreach edges {178 179} {
    set done_time [expr {$first_edge + ($edges - 1) * $period + 50e-9}]
    set found [cycles_to_done $release $done_time $period]
    check "done on edge $edges after release" [expr {$found == $edges}] "found $found"
}
set resistance 25e6
set capacitance 1.034e-12
set expected [expr {1.0 / (2 * acos(-1.0) * 150.0 * $resistance * $capacitance) - 31}]
lassign [code_for_units $resistance $capacitance] ideal code
check "ideal code of the typical units ([format %.2f $expected])" [expr {[near $ideal $expected 1e-9] && $code == 10}] "found $ideal, $code"
lassign [code_for_units [expr {1.5 * $resistance}] $capacitance] ideal code
check "long RC clamps at code 0" [expr {$ideal < 0 && $code == 0}] "found $ideal, $code"
lassign [code_for_units [expr {0.6 * $resistance}] $capacitance] ideal code
check "short RC clamps at code 31" [expr {$ideal > 31 && $code == 31}] "found $ideal, $code"
lassign [code_for_units [expr {2.0 * $resistance}] $capacitance] ideal code
check "twice the RC is out of range low" [expr {$code == 0 && $ideal < -10}] "found $ideal, $code"

# Tracking figures from tables of the filter at each code
puts "tracking"
proc write_response {folder code fc} {
    set rows {}
    foreach f [log_sweep 0.5 2000 40] {
        lappend rows [list $f [expr {-10.0 * log10(1.0 + pow($f / $fc, 8))}]]
    }
    write_table [file join $folder tracking_$code] {frequency gain_db} $rows
}
proc run_post {folder} {
    global env
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join [file dirname [info script]] .. benches post.tcl] tracking 2>@1} output]
    return [list $status [regexp -all -inline -line {^error_pct = \S+$} $output]]
}
set folder [file join $scratch tracking_good]
file mkdir $folder
foreach code {10 1 2 4 8 16} {
    write_response $folder $code [expr {6200.0 / (31 + $code)}]
}
lassign [run_post $folder] status lines
set values {}
foreach line $lines {
    lappend values [lindex $line 2]
}
set worst 0.0
foreach value $values {
    set worst [expr {max($worst, abs($value))}]
}
check "ideal bank tracks" [expr {$status == 0 && [llength $values] == 5 && $worst < 0.2}] "status $status, $values"
set folder [file join $scratch tracking_swapped]
file mkdir $folder
foreach code {10 1 2 8} {
    write_response $folder $code [expr {6200.0 / (31 + $code)}]
}
write_response $folder 4 [expr {6200.0 / (31 + 16)}]
write_response $folder 16 [expr {6200.0 / (31 + 4)}]
lassign [run_post $folder] status lines
set values {}
foreach line $lines {
    lappend values [lindex $line 2]
}
check "swapped bits 2 and 4 show with their signs" [expr {$status == 0 && [lindex $values 2] < -20.0 && [lindex $values 4] > 20.0}] "status $status, $values"
file delete [file join $folder tracking_8]
lassign [run_post $folder] status lines
check "missing table fails" [expr {$status != 0}] "status $status"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
