#!/usr/bin/env tclsh
# Datasheet table tests

source [file join [file dirname [info script]] .. doc datasheet.tcl]

set passed 0
set failed 0
set scratch [file join [pwd] build tests datasheet]
file mkdir $scratch

proc check {name condition detail} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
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

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Pick the least, typical and greatest in both orders
puts "datasheet: span"
check "span low first" \
    {[datasheet::span {{tt 150 layout} {slow 130 layout} {fast 178 layout}}] eq {130 150 178}} \
    [datasheet::span {{tt 150 layout} {slow 130 layout} {fast 178 layout}}]
check "span high first" \
    {[datasheet::span {{fast 178 layout} {tt 150 layout} {slow 130 layout}}] eq {130 150 178}} \
    [datasheet::span {{fast 178 layout} {tt 150 layout} {slow 130 layout}}]
check "span of signed figures" \
    {[datasheet::span {{tt -0.55 layout} {fast -0.71 layout}}] eq {-0.71 -0.55 -0.55}} \
    [datasheet::span {{tt -0.55 layout} {fast -0.71 layout}}]
check "typical span over samples" \
    {[lindex [datasheet::span {{{tt sample 1} 151 layout} {{tt sample 2} 148 layout}}] 1] eq "148 to 151"} \
    [datasheet::span {{{tt sample 1} 151 layout} {{tt sample 2} 148 layout}}]
check "no typical without tt" \
    {[lindex [datasheet::span {{slow 2 layout} {fast 3 layout}}] 1] eq "-"} \
    [datasheet::span {{slow 2 layout} {fast 3 layout}}]

# Name the conditions
puts "datasheet: conditions"
set text [datasheet::conditions {{{tt vdd=0.55} 1 layout} {{slow vdd=0.9} 2 layout}}]
check "corners and supply" {$text eq "tt, slow, each vdd"} $text
set text [datasheet::conditions {{{tt sample 1} 1 layout} {{tt sample 8} 2 layout}}]
check "sample count" {$text eq "tt, 8 mismatch samples"} $text
set text [datasheet::conditions {{{tt vdd=0.55} 1 layout} {{fast vdd=0.9} 2 layout}} 10]
check "held code" {$text eq "tt, fast, code 10, each vdd"} $text
set text [datasheet::conditions {{{tt trim_code=0} 1 layout} {{tt trim_code=31} 2 layout}} 10]
check "code set by the run" {$text eq "tt, each trim_code"} $text

# Read the code that a deck holds
puts "datasheet: held code"
write_file $scratch/held.sp "* held\n.param trim_code=10\nxcode 0 t0 t1 t2 t3 t4 code_source code={trim_code}\n"
check "code held" {[datasheet::held_code $scratch/held.sp] eq "10"} [datasheet::held_code $scratch/held.sp]
write_file $scratch/high.sp "* held\n.param trim_code=31\n"
check "other code held" {[datasheet::held_code $scratch/high.sp] eq "31"} [datasheet::held_code $scratch/high.sp]
write_file $scratch/stepped.sp "* stepped\n.param trim_code=0\n.control\nforeach code 0 10 31\n  alterparam trim_code = \$code\nend\n.endc\n"
check "stepped code not held" {[datasheet::held_code $scratch/stepped.sp] eq ""} [datasheet::held_code $scratch/stepped.sp]
write_file $scratch/none.sp "* no trim\n.param other=1\n"
check "no code" {[datasheet::held_code $scratch/none.sp] eq ""} [datasheet::held_code $scratch/none.sp]
expect_error "missing deck" {datasheet::held_code $scratch/absent.sp} "*is missing"

# Read the rows and figures of a configuration
puts "datasheet: tables"
write_file $scratch/limits.toml "kind = \"models\"\n\n\[\[corner\]\]\nname = \"tt\"\n\n\[\[spec\]\]\nname = \"gain\"\nfigure = \"ac.gain_db\"\nmin = -3.0\nmax = 0.0\nunit = \"dB\"\nabout = \"DC gain\"\n"
write_file $scratch/config.toml "include = \"$scratch/limits.toml\"\n\n\[\[bench\]\]\nname = \"cutoff\"\ncommand = \"tclsh cutoff.tcl\"\n\n\[\[bench\]\]\nname = \"ac\"\ndeck = \"$scratch/held.sp\"\n\n\[\[bench\]\]\nname = \"loop\"\ndeck = \"$scratch/stepped.sp\"\n\n\[\[spec\]\]\nname = \"margin\"\nfigure = \"loop.pm_deg\"\nmin = 55\nunit = \"deg\"\n"
set rows [datasheet::read_rows $scratch/config.toml]
check "rows of both files" {[llength $rows] == 2} $rows
check "limit of a range" {[datasheet::limit [lindex $rows 0]] eq "-3.0 to 0.0 dB"} [lindex $rows 0]
check "limit of a minimum" {[datasheet::limit [lindex $rows 1]] eq "at least 55 deg"} [lindex $rows 1]
set decks [datasheet::read_decks $scratch/config.toml]
check "decks of deck benches" {$decks eq [list ac $scratch/held.sp loop $scratch/stepped.sp]} $decks
write_file $scratch/values.csv "row,where,value,unit,netlist\ngain,tt,-0.5,dB,layout\ngain,fast,-0.7,dB,layout\n"
set values [datasheet::read_values $scratch/values.csv]
check "figures of a row" {[llength [dict get $values gain]] == 2} $values
datasheet::write r1 $scratch/table.rst [list $scratch/config.toml $scratch/values.csv]
set handle [open $scratch/table.rst]
set table [read $handle]
close $handle
check "table row" {[string match "*DC gain\n     - tt, fast, code 10\n*-0.7 dB*-0.5 dB*-0.5 dB*-3.0 to 0.0 dB*extracted DDCC*" $table]} $table
check "missing row listed" {[string match "*no figure in that run: margin.*" $table]} $table

# Refuse missing and garbled input
puts "datasheet: bad input"
expect_error "missing values" {datasheet::read_values $scratch/none.csv} "*is missing"
write_file $scratch/header.csv "name,value\ngain,1\n"
expect_error "wrong header" {datasheet::read_values $scratch/header.csv} "*values header"
write_file $scratch/garbled.csv "row,where,value,unit,netlist\ngain,tt,abc,dB,layout\n"
expect_error "garbled value" {datasheet::read_values $scratch/garbled.csv} "*cannot read*"
write_file $scratch/short.csv "row,where,value,unit,netlist\ngain,tt,1\n"
expect_error "short line" {datasheet::read_values $scratch/short.csv} "*cannot read*"
write_file $scratch/bad.toml "\[\[spec\]\]\nname = \"gain\"\nmin = low\n"
expect_error "garbled limit" {datasheet::read_rows $scratch/bad.toml} "*not a number*"
expect_error "missing config" {datasheet::read_rows $scratch/none.toml} "*is missing"
expect_error "missing config of decks" {datasheet::read_decks $scratch/none.toml} "*is missing"
write_file $scratch/lost.toml "\[\[bench\]\]\nname = \"ac\"\ndeck = \"$scratch/absent.sp\"\n\n\[\[spec\]\]\nname = \"gain\"\nfigure = \"ac.gain_db\"\nmax = 0.0\n"
expect_error "missing deck of a row" {datasheet::write r1 $scratch/lost.rst [list $scratch/lost.toml $scratch/values.csv]} "*is missing"

puts "datasheet tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
