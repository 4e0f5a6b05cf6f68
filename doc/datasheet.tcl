#!/usr/bin/env tclsh
# Datasheet characteristics table

namespace eval datasheet {}

# Read a whole file, which must exist
proc datasheet::read_text {path} {
    if {![file exists $path]} {
        error "datasheet: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Give the lines of each section of a TOML text whose header is the given one
proc datasheet::sections {text header} {
    set sections {}
    set lines {}
    set inside 0
    foreach line [concat [split $text \n] {[[end]]}] {
        if {[regexp {^\[} $line]} {
            if {$inside} {
                lappend sections $lines
            }
            set lines {}
            set inside [expr {$line eq $header}]
        } elseif {$inside} {
            lappend lines $line
        }
    }
    return $sections
}

# Read the [[spec]] rows of a configuration and of the files that it includes
proc datasheet::read_rows {config} {
    set rows {}
    set files [list $config]
    foreach line [split [read_text $config] \n] {
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> path]} {
            lappend files $path
        }
    }
    foreach path [lreverse $files] {
        foreach lines [sections [read_text $path] {[[spec]]}] {
            set row {kind spec}
            foreach line $lines {
                if {[regexp {^(name|about|unit|figure)\s*=\s*"([^"]*)"} $line -> key value]} {
                    dict set row $key $value
                } elseif {[regexp {^(min|max)\s*=\s*(\S+)} $line -> key value]} {
                    if {![string is double -strict $value]} {
                        error "datasheet: $path: $key of [dict get $row name] is not a number: $value"
                    }
                    dict set row $key $value
                } elseif {[regexp {^stretch\s*=\s*true} $line]} {
                    dict set row stretch 1
                }
            }
            if {[dict exists $row name]} {
                lappend rows $row
            }
        }
    }
    return $rows
}

# Map each deck bench of a configuration to its deck
proc datasheet::read_decks {config} {
    set decks {}
    foreach lines [sections [read_text $config] {[[bench]]}] {
        set bench {}
        foreach line $lines {
            if {[regexp {^(name|deck)\s*=\s*"([^"]*)"} $line -> key value]} {
                dict set bench $key $value
            }
        }
        if {[dict exists $bench name] && [dict exists $bench deck]} {
            dict set decks [dict get $bench name] [dict get $bench deck]
        }
    }
    return $decks
}

# Give the trim code that a deck holds at every corner, or nothing where it sets none or alters it
proc datasheet::held_code {deck} {
    set text [read_text $deck]
    if {[regexp -line {^\s*alterparam\s+trim_code} $text]} {
        return ""
    }
    if {[regexp -line {^\.param\s+trim_code\s*=\s*(\d+)\s*$} $text -> code]} {
        return $code
    }
    return ""
}

# Read row, where, value, unit and netlist from a values table
proc datasheet::read_values {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with the values header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        lassign $fields row where value unit netlist
        if {[llength $fields] != 5 || ![string is double -strict $value]} {
            error "datasheet: $path: cannot read \"$line\""
        }
        dict lappend values $row [list $where $value $netlist]
    }
    return $values
}

# Give the least, typical and greatest of one row's figures
# The typical figure is the one at tt, or the span of the tt figures where the row has several.
proc datasheet::span {entries} {
    set all {}
    set typical {}
    foreach entry $entries {
        lassign $entry where value
        lappend all $value
        if {[lindex [split $where] 0] eq "tt"} {
            lappend typical $value
        }
    }
    set least [tcl::mathfunc::min {*}$all]
    set greatest [tcl::mathfunc::max {*}$all]
    if {[llength $typical] == 0} {
        set middle "-"
    } elseif {[tcl::mathfunc::min {*}$typical] == [tcl::mathfunc::max {*}$typical]} {
        set middle [number [lindex $typical 0]]
    } else {
        set middle "[number [tcl::mathfunc::min {*}$typical]] to [number [tcl::mathfunc::max {*}$typical]]"
    }
    return [list [number $least] $middle [number $greatest]]
}

# Print a figure with four significant digits
proc datasheet::number {value} {
    if {$value == 0} {
        return 0
    }
    return [format %.4g $value]
}

# Name the corners, held code, conditions and samples that a row's figures cover
# A code that the sign-off run sets over the deck's own (each trim_code) is not held.
proc datasheet::conditions {entries {code ""}} {
    set corners {}
    set conditions {}
    set samples 0
    foreach entry $entries {
        set words [split [lindex $entry 0]]
        if {[lsearch -exact $corners [lindex $words 0]] < 0} {
            lappend corners [lindex $words 0]
        }
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=} $word -> key] && [lsearch -exact $conditions $key] < 0} {
                lappend conditions $key
            }
        }
        if {[regexp {sample (\d+)} [lindex $entry 0] -> sample]} {
            set samples [expr {max($samples, $sample)}]
        }
    }
    set text [join $corners ", "]
    if {$code ne "" && [lsearch -exact $conditions trim_code] < 0} {
        append text ", code $code"
    }
    if {[llength $conditions] > 0} {
        append text ", each " [join $conditions " and "]
    }
    if {$samples > 0} {
        append text ", $samples mismatch samples"
    }
    return $text
}

# Name where a row's figures come from
proc datasheet::source {row entries} {
    set netlist [lindex $entries 0 2]
    switch -glob -- $row {
        model_* - cal_* {return "model"}
        logic_* {return "RTL"}
        gates_* {return "routed logic, transistors"}
        setup_* - hold_* - route_* {return "routed logic"}
    }
    switch -- $netlist {
        layout {return "extracted DDCC"}
        schematic {return "extracted DDCC, other blocks schematic"}
    }
    return $netlist
}

# Write the limit as a range
proc datasheet::limit {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    } elseif {[dict exists $row min]} {
        return "at least [dict get $row min]$unit"
    } elseif {[dict exists $row max]} {
        return "at most [dict get $row max]$unit"
    }
    return "-"
}

# Write the characteristics table
proc datasheet::write {revision output pairs} {
    set lines {}
    lappend lines ".. Generated by doc/datasheet.tcl from the spec/values.csv of each sign-off run. Do not edit."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    foreach heading {Parameter Conditions Min Typ Max Limit Source} {
        lappend lines [expr {$heading eq "Parameter" ? "   * - $heading" : "     - $heading"}]
    }
    set missing {}
    foreach {config values} $pairs {
        set figures [read_values $values]
        set decks [read_decks $config]
        foreach row [read_rows $config] {
            set name [dict get $row name]
            set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
            if {[dict exists $row stretch]} {
                append about " (stretch)"
            }
            if {![dict exists $figures $name]} {
                lappend missing $name
                continue
            }
            set entries [dict get $figures $name]
            lassign [span $entries] least typical greatest
            set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
            lappend lines "   * - $about"
            set code ""
            if {[dict exists $row figure]} {
                set bench [lindex [split [dict get $row figure] .] 0]
                if {[dict exists $decks $bench]} {
                    set code [held_code [dict get $decks $bench]]
                }
            }
            lappend lines "     - [conditions $entries $code]"
            lappend lines "     - $least$unit"
            lappend lines "     - $typical$unit"
            lappend lines "     - $greatest$unit"
            lappend lines "     - [limit $row]"
            lappend lines "     - [source $name $entries]"
        }
    }
    lappend lines ""
    lappend lines "Every figure comes from ``signoff run`` of revision $revision."
    if {[llength $missing] > 0} {
        lappend lines "These rows have no figure in that run: [join $missing {, }]."
    }
    set handle [open $output w]
    puts $handle [join $lines \n]
    close $handle
    puts "datasheet: wrote $output, [llength $missing] rows without a figure"
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    if {[llength $argv] < 4 || [llength $argv] % 2 != 0} {
        puts stderr "usage: tclsh doc/datasheet.tcl REVISION OUTPUT CONFIG VALUES \[CONFIG VALUES ...\]"
        exit 2
    }
    datasheet::write [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]
}
