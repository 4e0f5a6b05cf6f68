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
set found [measure::settle_time $time $falling 0.05 0.001 [lindex $time end]]
check "unsettled gives the value asked for" [near $found 0.01 1e-12] "found $found"

# Residual and start-up figures, errors offset by a few mV
puts "start-up"
set found [measure::residual $time $falling 0.0 0.002]
check "residual of a decay over the last 2 ms" [near $found [expr {0.1 * exp(-8.0)}] 1e-7] "found $found"
set found [measure::residual $time $rising 0.3 0.004]
check "residual of a rise over the last 4 ms" [near $found [expr {0.1 * exp(-3.0)}] 1e-6] "found $found"
set fast {}
set slow {}
set stuck {}
set sunk {}
foreach t $time {
    lappend fast [expr {0.1 * exp(-$t / 1e-3)}]
    lappend slow [expr {-0.1 * exp(-$t / 2e-3)}]
    lappend stuck [expr {0.008 + 0.05 * exp(-$t / 1e-3)}]
    lappend sunk [expr {-0.012 + 0.05 * exp(-$t / 1e-3)}]
}
foreach {label errors settled remaining} [list \
    "fast, then slow from below" [list $fast $slow] [expr {2e-3 * log(20.0)}] [expr {0.1 * exp(-4.0)}] \
    "slow from below, then fast" [list $slow $fast] [expr {2e-3 * log(20.0)}] [expr {0.1 * exp(-4.0)}] \
    "fast, then stuck at +8 mV" [list $fast $stuck] 0.01 0.008 \
    "stuck at +8 mV, then at -12 mV" [list $stuck $sunk] 0.01 0.012 \
    "stuck at -12 mV, then at +8 mV" [list $sunk $stuck] 0.01 0.012] {
    lassign [measure::startup $time $errors 0.005 0.002] found left
    check "start-up, $label" [expr {[near $found $settled 2e-6] && [near $left $remaining 5e-5]}] "found $found s, $left V"
}
expect_error "no error waveform" {measure::startup $time {} 0.005 0.002} "*at least one*"
expect_error "short error column" {measure::startup $time [list $falling [lrange $stuck 1 end]] 0.005 0.002} "*matching*"
expect_error "window past the record" {measure::residual $time $falling 0.0 0.02} "*shorter than*"
expect_error "garbled error value" {measure::startup [lrange $time 0 2] {{0.1 nan? 0.0}} 0.005 1e-6} "*non-numeric*"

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

# Residual zero of an integrator's admittance
puts "residual zero"
proc admittance {freq conductance zero {notch {}}} {
    set real {}
    set imaginary {}
    foreach f $freq {
        set re 1.0
        if {$notch ne ""} {
            set re [expr {1.0 - ($f / $notch) ** 2}]
        }
        lappend real [expr {$conductance * $re}]
        lappend imaginary [expr {$conductance * $f / $zero}]
    }
    return [list $real $imaginary]
}
set freq [log_sweep 1 100000 40]
foreach {label conductance zero notch} {
    "zero at 1.5 kHz" 4.4e-8 1500.0 {}
    "zero at 30 kHz" 4.4e-8 30000.0 {}
    "lag, zero at -20 kHz" 4.4e-8 -20000.0 {}
    "sense reversed, zero at 15 kHz" -4.4e-8 15000.0 {}
    "zero at 40 kHz beside a 3 kHz notch" 9e-8 40000.0 3000.0
} {
    lassign [admittance $freq $conductance $zero $notch] real imaginary
    set expected $zero
    if {$notch ne ""} {
        set expected [expr {$zero * (1.0 - (600.0 / $notch) ** 2)}]
    }
    set found [measure::residual_zero_hz $freq $real $imaginary 600.0]
    check $label [near $found $expected [expr {0.01 * abs($expected)}]] "found $found, expected $expected"
}
lassign [admittance $freq 4.4e-8 1500.0] real imaginary
expect_error "frequency outside the sweep" {measure::residual_zero_hz [lrange $freq 0 40] [lrange $real 0 40] [lrange $imaginary 0 40] 600.0} "*does not reach*"
expect_error "short column" {measure::residual_zero_hz $freq [lrange $real 1 end] $imaginary 600.0} "*matching*"
write_table [file join $scratch admittance_garbled] {frequency y_re y_im} {{100 4e-8 1e-9} {1000 4e-8 nan?}}
expect_error "garbled admittance table" {measure::read_columns [file join $scratch admittance_garbled]} "*has 'nan?'*"

# Butterworth shape and stopband of known responses
puts "shape"
proc butterworth {freq cutoff order bumps} {
    set gain {}
    foreach f $freq {
        set g [expr {-3.0 - 10.0 * log10(1.0 + pow($f / $cutoff, 2 * $order))}]
        foreach {centre height} $bumps {
            set g [expr {$g + $height * exp(-pow(log($f / $centre) / 0.1, 2))}]
        }
        lappend gain $g
    }
    return $gain
}
set freq [log_sweep 0.1 20000 40]
set gain [butterworth $freq 150.0 4 {}]
lassign [measure::butterworth_deviation $freq $gain 150.0] deviation signed at
check "ideal fourth order has no deviation" [expr {$deviation < 0.01}] "found $deviation at $at"
set found [measure::stopband_db $freq $gain 150.0]
check "ideal fourth order is 80 dB down at 10 fc" [near $found 80.0 0.05] "found $found"
set found [measure::stopband_db $freq [butterworth $freq 150.0 2 {}] 150.0]
check "second order is 40 dB down at 10 fc" [near $found 40.0 0.05] "found $found"
lassign [measure::butterworth_deviation $freq $gain 300.0] deviation signed at
check "cutoff off by 2 shows" [expr {$deviation > 20.0}] "found $deviation"
foreach {label bumps expected centre} {
    "peak of 0.6 dB at 300 Hz" {300.0 0.6} 0.6 300.0
    "dip of 0.6 dB at 300 Hz" {300.0 -0.6} -0.6 300.0
    "peak at 100 Hz beside a larger dip at 400 Hz" {100.0 0.4 400.0 -0.8} -0.8 400.0
    "dip at 100 Hz larger than a peak at 400 Hz" {100.0 -0.8 400.0 0.4} -0.8 100.0
} {
    lassign [measure::butterworth_deviation $freq [butterworth $freq 150.0 4 $bumps] 150.0] deviation signed at
    check $label [expr {[near $signed $expected 0.02] && [near $deviation [expr {abs($expected)}] 0.02] && abs(log($at / $centre)) < 0.05}] "found $signed at $at"
}
expect_error "sweep short of 4 fc" {measure::butterworth_deviation [lrange $freq 0 150] [lrange $gain 0 150] 150.0} "*does not cover*"
expect_error "sweep above 0.5 Hz" {measure::butterworth_deviation [lrange $freq 40 end] [lrange $gain 40 end] 150.0} "*does not cover*"
expect_error "stopband beyond the sweep" {measure::stopband_db [lrange $freq 0 160] [lrange $gain 0 160] 150.0} "*does not reach*"
expect_error "no cutoff" {measure::butterworth_deviation $freq $gain "nan?"} "*positive cutoff*"
expect_error "mismatched lists" {measure::stopband_db $freq [lrange $gain 1 end] 150.0} "*matching*"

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

# Comparator trip point on a staircase
puts "trip point"
proc staircase_outputs {inputs trip} {
    set outputs {}
    foreach input $inputs {
        lappend outputs [expr {$input > $trip ? 0.6 : 0.0}]
    }
    return $outputs
}
set steps {}
for {set index 0} {$index <= 20} {incr index} {
    lappend steps [expr {($index - 10) * 1e-4}]
}
foreach trip {0.25e-3 -0.35e-3 0.55e-3} {
    set found [measure::trip_point $steps [staircase_outputs $steps $trip] 0.3]
    check "trip at [format %.2f [expr {$trip * 1e3}]] mV" [near $found $trip 1e-9] "found $found"
}
set outputs [staircase_outputs $steps 0.25e-3]
lset outputs end-2 0.0
set found [measure::trip_point $steps $outputs 0.3]
check "first crossing wins over a later low" [near $found 0.25e-3 1e-9] "found $found"
expect_error "high on the first step" {measure::trip_point $steps [staircase_outputs $steps -2e-3] 0.3} "*below the staircase*"
expect_error "never high" {measure::trip_point $steps [staircase_outputs $steps 2e-3] 0.3} "*above the staircase*"
expect_error "falling staircase" {measure::trip_point [lreverse $steps] [staircase_outputs $steps 0.25e-3] 0.3} "*rising staircase*"
expect_error "garbled output" {measure::trip_point {0 1e-4 2e-4} {0 nan? 0.6} 0.3} "*got*"
expect_error "missing outputs" {measure::trip_point $steps {} 0.3} "*matching*"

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

# Follower margins in both modes at both ends of the trim
puts "follower"
proc write_loop {path crossing} {
    # 60 dB, a pole at 1 Hz and a second one at the given frequency
    set rows {}
    foreach f [log_sweep 1 1e6 40] {
        set magnitude [expr {1e3 / hypot(1.0, $f / 1.0) / hypot(1.0, $f / $crossing)}]
        set phase [expr {-(atan($f / 1.0) + atan($f / $crossing)) * 180.0 / acos(-1.0)}]
        lappend rows [list $f [expr {20.0 * log10($magnitude)}] $phase]
    }
    write_table $path {frequency mag_db phase_deg} $rows
}
proc run_loop_post {folder set names} {
    global env
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join [file dirname [info script]] .. benches post.tcl] $set 2>@1} output]
    set figures {}
    foreach name $names {
        dict set figures $name [lmap line [regexp -all -inline -line "^$name = \\S+\$" $output] {lindex $line 2}]
    }
    return [list $status $figures $output]
}
proc expected_margin {pole} {
    set unity [expr {sqrt($pole * $pole / 2.0 * (sqrt(1.0 + 4e6 / ($pole * $pole)) - 1.0))}]
    return [expr {180.0 - (atan($unity) + atan($unity / $pole)) * 180.0 / acos(-1.0)}]
}
proc margins_near {margins poles} {
    if {[llength $margins] != [llength $poles]} {
        return 0
    }
    foreach margin $margins pole $poles {
        if {![near $margin [expected_margin $pole] 0.5]} {
            return 0
        }
    }
    return 1
}
foreach {name first second} {low_first 1e3 3e4 low_second 3e4 1e3} {
    set folder [file join $scratch follower_$name]
    file mkdir $folder
    write_loop [file join $folder follower_differential_0] $first
    write_loop [file join $folder follower_common_0] $second
    write_loop [file join $folder follower_differential_31] $second
    write_loop [file join $folder follower_common_31] $first
    lassign [run_loop_post $folder follower {pm_deg pm_common_deg}] status figures
    check "follower margins, $name" [expr {$status == 0
        && [margins_near [dict get $figures pm_deg] [list $first $second]]
        && [margins_near [dict get $figures pm_common_deg] [list $second $first]]}] "status $status, $figures"
}
file delete [file join $folder follower_common_31]
lassign [run_loop_post $folder follower {pm_deg}] status
check "missing follower table fails" [expr {$status != 0}] "status $status"

# Follower and CMFB margins of the loop bench, each mode and code its own pole
puts "loop post"
foreach {name poles} {rising {1e3 2e3 3e3 4e3 5e3 6e3 7e3 8e3 9e3} falling {9e3 8e3 7e3 6e3 5e3 4e3 3e3 2e3 1e3}} {
    set folder [file join $scratch loop_$name]
    file mkdir $folder
    set index 0
    foreach code {0 10 31} {
        foreach mode {differential common cmfb} {
            write_loop [file join $folder loop_${mode}_$code] [lindex $poles $index]
            incr index
        }
    }
    lassign [run_loop_post $folder loop {pm_deg pm_common_deg cmfb_pm_deg}] status figures
    check "loop margins, $name" [expr {$status == 0
        && [margins_near [dict get $figures pm_deg] [lmap index {0 3 6} {lindex $poles $index}]]
        && [margins_near [dict get $figures pm_common_deg] [lmap index {1 4 7} {lindex $poles $index}]]
        && [margins_near [dict get $figures cmfb_pm_deg] [lmap index {2 5 8} {lindex $poles $index}]]}] "status $status, $figures"
}
file delete [file join $folder loop_common_10]
lassign [run_loop_post $folder loop {pm_deg}] status
check "missing loop table fails" [expr {$status != 0}] "status $status"

# Zero figures of the post script from admittance tables
puts "zero post"
proc run_zero_post {folder} {
    global env
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join [file dirname [info script]] .. benches post.tcl] zero 2>@1} output]
    return [list $status [regexp -all -inline -line {^zero_khz_\w+ = \S+$} $output]]
}
set folder [file join $scratch zero_good]
file mkdir $folder
foreach stage {1 2 3 4} zero {1500.0 20000.0 -30000.0 60000.0} {
    set rows {}
    foreach f [log_sweep 1 100000 40] {
        lappend rows [list $f 4e-8 [expr {4e-8 * $f / $zero}]]
    }
    write_table [file join $folder admittance_$stage] {frequency y_re y_im} $rows
}
lassign [run_zero_post $folder] status lines
set values {}
foreach line $lines {
    lappend values [lindex $line 2]
}
check "zeros of four stages in order" [expr {$status == 0 && [llength $values] == 4 && [near [lindex $values 0] 1.5 0.02] && [near [lindex $values 2] -30.0 0.3] && [near [lindex $values 3] 60.0 0.6]}] "status $status, $values"
file delete [file join $folder admittance_3]
lassign [run_zero_post $folder] status lines
check "missing stage fails" [expr {$status != 0}] "status $status"

# Start-up figures of the post script from a power-up table
puts "start-up post"
proc run_startup_post {folder} {
    global env
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join [file dirname [info script]] .. benches post.tcl] startup 2>@1} output]
    return [list $status [regexp -all -inline -line {^\w+ = \S+$} $output]]
}
set folder [file join $scratch startup_post]
file mkdir $folder
foreach {label offset expected} {
    "settled sample" 0.0 {settle_ms 2.996 residual_mv 0.005}
    "sample left 7 mV off" -0.007 {settle_ms 12.000 residual_mv 7.000}
} {
    set rows {}
    for {set index 0} {$index <= 1200} {incr index} {
        set t [expr {$index * 1e-5}]
        lappend rows [list $t [expr {0.1 * exp(-$t / 1e-3)}] [expr {$offset - 0.05 * exp(-$t / 0.5e-3)}]]
    }
    write_table [file join $folder startup.dat] {time common differential} $rows
    lassign [run_startup_post $folder] status lines
    set found [dict create]
    foreach line $lines {
        dict set found [lindex $line 0] [lindex $line 2]
    }
    check "start-up post, $label" [expr {$status == 0 && [dict size $found] == 2
        && [near [dict get $found settle_ms] [dict get $expected settle_ms] 0.011]
        && [near [dict get $found residual_mv] [dict get $expected residual_mv] 0.002]}] "status $status, $lines"
}
write_table [file join $folder startup.dat] {time common differential} {{0 0.1 0.0} {1e-3 nan? 0.0} {2e-3 0.0 0.0}}
lassign [run_startup_post $folder] status lines
check "garbled start-up table fails" [expr {$status != 0}] "status $status, $lines"
file delete [file join $folder startup.dat]
lassign [run_startup_post $folder] status lines
check "missing start-up table fails" [expr {$status != 0}] "status $status, $lines"

# Model parameters from complex responses
puts "model parameters"
set freq [log_sweep 1 10000 20]
set real {}
set imaginary {}
foreach f $freq {
    set denominator [expr {1.0 + pow($f / 1600.0, 2)}]
    lappend real [expr {0.97 / $denominator}]
    lappend imaginary [expr {-0.97 * $f / 1600.0 / $denominator}]
}
lassign [measure::complex_at $freq $real $imaginary 150.0] re im
set denominator [expr {1.0 + pow(150.0 / 1600.0, 2)}]
check "complex value between swept points" [expr {[near $re [expr {0.97 / $denominator}] 0.002]
    && [near $im [expr {-0.97 * 150.0 / 1600.0 / $denominator}] 0.001]}] "found $re $im"
expect_error "complex value past the sweep" {measure::complex_at $freq $real $imaginary 20000.0} "*does not reach*"
expect_error "complex lists of unequal length" {measure::complex_at $freq [lrange $real 1 end] $imaginary 150.0} "*matching*"
foreach pole {1600.0 800.0} {
    set re [expr {0.97 / (1.0 + pow(150.0 / $pole, 2))}]
    set im [expr {-$re * 150.0 / $pole}]
    lassign [measure::single_pole $re $im 150.0] gain found
    check "one pole at $pole Hz" [expr {[near $gain 0.97 1e-6] && [near $found $pole 0.01]}] "found $gain, $found"
}
lassign [measure::single_pole 0.9 0.09 150.0] gain found
check "a lead gives a negative pole" [expr {[near $gain 0.909 1e-6] && [near $found -1500.0 0.01]}] "found $gain, $found"
expect_error "inverting response" {measure::single_pole -0.9 0.09 150.0} "*no positive gain*"
expect_error "response without phase" {measure::single_pole 0.9 0.0 150.0} "*no phase*"
expect_error "zero response" {measure::single_pole 0.0 0.0 150.0} "*zero*"
expect_error "garbled response" {measure::single_pole 0.9 nan? 150.0} "*"
lassign [measure::shunt 2e-9 [expr {2.0 * acos(-1.0) * 150.0 * 4e-12}] 150.0] conductance capacitance
check "shunt of 2 nS and 4 pF" [expr {[near $conductance 2e-9 1e-15] && [near $capacitance 4e-12 1e-16]}] "found $conductance, $capacitance"
lassign [measure::shunt 0.0 [expr {-2.0 * acos(-1.0) * 150.0 * 1e-12}] 150.0] conductance capacitance
check "negative capacitance keeps its sign" [near $capacitance -1e-12 1e-16] "found $capacitance"
expect_error "shunt at no frequency" {measure::shunt 0.0 1e-9 0.0} "*positive frequency*"
set time {0 1 2 3 4 5}
lassign [measure::swing $time {0.9 0.3 0.1 0.5 0.2 0.4} 1] low high
check "swing, low before high" [expr {$low == 0.1 && $high == 0.5}] "found $low, $high"
lassign [measure::swing $time {0.0 0.5 0.2 0.1 0.4 0.3} 1] low high
check "swing, high before low" [expr {$low == 0.1 && $high == 0.5}] "found $low, $high"
lassign [measure::swing $time {0.9 0.3 0.1 0.5 0.2 0.4} 3] low high
check "swing leaves out the start" [expr {$low == 0.2 && $high == 0.5}] "found $low, $high"
expect_error "swing past the record" {measure::swing $time {0 1 2 3 4 5} 5} "*does not run past*"
expect_error "swing of unequal lists" {measure::swing $time {0 1 2} 1} "*matching*"


# Output range of a current source that leaves its line at known voltages
proc source_current {v low high} {
    set current [expr {2e-9 + 1e-9 * ($v - 0.3) / 0.5}]
    if {$v < $low} {
        set current [expr {$current + 1e-6 * ($low - $v)}]
    }
    if {$v > $high} {
        set current [expr {$current - 1e-6 * ($v - $high)}]
    }
    return $current
}
foreach {low high} {0.08 0.52 0.15 0.45} {
    set voltage {}
    set current {}
    for {set index 0} {$index <= 120} {incr index} {
        set v [expr {$index * 0.005}]
        lappend voltage $v
        lappend current [source_current $v $low $high]
    }
    lassign [measure::compliance $voltage $current 1e-9] found_low found_high
    check "compliance from $low to $high V" [expr {[near $found_low $low 0.006] && [near $found_high $high 0.006]}] "found $found_low, $found_high"
}
lassign [measure::compliance $voltage [lreverse $current] 1e-9] found_low found_high
check "compliance of a mirrored source" [expr {[near $found_low 0.15 0.006] && [near $found_high 0.45 0.006]}] "found $found_low, $found_high"
expect_error "compliance without a knee" {measure::compliance {0 0.1 0.2 0.3 0.4} {0 1 2 3 4} 0.5} "*to the end of the sweep*"
expect_error "compliance of a falling sweep" {measure::compliance [lreverse $voltage] $current 1e-9} "*rising*"
expect_error "compliance of unequal lists" {measure::compliance $voltage [lrange $current 1 end] 1e-9} "*matching*"
expect_error "compliance with no tolerance" {measure::compliance $voltage $current 0.0} "*positive tolerance*"


# Power laws of known noise densities
puts "noise power law"
set freq [log_sweep 0.5 1000 10]
foreach {white flicker exponent} {1e-14 1e-12 1.0 4e-14 1e-12 1.0 1e-14 3e-12 1.6} {
    set density {}
    foreach f $freq {
        lappend density [expr {sqrt($white + $flicker / pow($f, $exponent))}]
    }
    foreach {first second} {1.0 30.0 30.0 1.0} {
        lassign [measure::noise_power_law $freq $density $first $second 500.0] found_white found_flicker found_exponent
        set high_excess [expr {$flicker / pow(500.0, $exponent)}]
        check "white $white, flicker $flicker over f^$exponent, $first Hz first" [expr {
            [near $found_white [expr {$white + $high_excess}] [expr {0.02 * $white}]]
            && [near $found_flicker $flicker [expr {0.05 * $flicker}]]
            && [near $found_exponent $exponent 0.03]}] "found $found_white, $found_flicker, $found_exponent"
    }
}
expect_error "density that does not fall" {measure::noise_power_law {1 10 100 1000} {1e-8 1e-8 1e-8 1e-8} 1.0 10.0 1000.0} "*does not fall*"
expect_error "density that rises" {measure::noise_power_law {1 10 100 1000} {2e-8 3e-8 1e-8 1e-9} 1.0 10.0 1000.0} "*rises*"
expect_error "power law at one frequency" {measure::noise_power_law $freq $density 10.0 10.0 500.0} "*two different*"
expect_error "power law above its high frequency" {measure::noise_power_law $freq $density 1.0 600.0 500.0} "*below the high one*"
expect_error "power law past the sweep" {measure::noise_power_law $freq $density 0.1 30.0 500.0} "*does not reach*"
expect_error "power law of unequal lists" {measure::noise_power_law $freq [lrange $density 1 end] 1.0 30.0 500.0} "*matching*"
expect_error "garbled density" {measure::noise_power_law {1 10 100 1000} {1e-7 x 1e-8 1e-9} 1.0 10.0 1000.0} "*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
