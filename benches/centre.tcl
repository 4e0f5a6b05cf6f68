#!/usr/bin/env tclsh
# Filter cutoff over the trim code at typical

source [file join [file dirname [info script]] measure.tcl]

set runs build/signoff/taifilt.sim.ac/spec/ac
foreach code {0 10 20 31} {
    set folder [file join $runs tt_trim_code_$code.0]
    set columns [measure::read_columns [file join $folder response.dat]]
    set fc [measure::cutoff_hz [dict get $columns frequency] [dict get $columns gain_db] 1.0]
    puts "code $code: fc_hz = [format %.2f $fc]"
}
