#!/usr/bin/env tclsh
# Bench figures from the tables that a deck wrote

source [file join [file dirname [info script]] measure.tcl]

# Name a file in the run's folder
proc run_file {name} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "post: SIGNOFF_DIR is not set"
    }
    return [file join $env(SIGNOFF_DIR) $name]
}

proc table {name} {
    return [measure::read_columns [run_file $name]]
}

# Print a loop's margin and its unity-gain frequency under the given figure names
proc report_margin {name figure unity} {
    set columns [table $name]
    lassign [measure::phase_margin [dict get $columns frequency] [dict get $columns mag_db] [dict get $columns phase_deg]] \
        margin crossing
    puts "$figure = [format %.2f $margin]"
    puts "$unity = [format %.4g $crossing]"
}

switch -- [lindex $argv 0] {
    thd {
        set columns [table thd.dat]
        set value [measure::thd_pct [dict get $columns time] [dict get $columns output] 10.0 2]
        puts "thd_pct = [format %.4f $value]"
    }
    loop {
        foreach code {0 10 31} {
            report_margin loop_differential_$code pm_deg follower_unity_hz_code$code
            report_margin loop_common_$code pm_common_deg common_unity_hz_code$code
            report_margin loop_cmfb_$code cmfb_pm_deg cmfb_unity_hz_code$code
        }
    }
    follower {
        foreach code {0 31} {
            report_margin follower_differential_$code pm_deg unity_hz_code$code
            report_margin follower_common_$code pm_common_deg common_unity_hz_code$code
        }
    }
    rail {
        report_margin rail.dat pm_deg rail_unity_hz
    }
    noise {
        set groups {a1 *.xfilter.xa.xd1.* a2 *.xfilter.xa.xd2.* b1 *.xfilter.xb.xd1.* b2 *.xfilter.xb.xd2.*
            resistors *.xfilter.*.xrc.* bias *.xbias.*}
        set contributions [measure::noise_groups [run_file noise_summary.txt] $groups]
        dict for {label value} $contributions {
            puts "in_uvrms_$label = [format %.2f [expr {1e6 * $value}]]"
        }
    }
    tracking {
        # the replica's RC grows as 31 + code, so the filter's cutoff times that must hold
        set reference {}
        foreach code {10 1 2 4 8 16} {
            set columns [table tracking_$code]
            set product [expr {(31 + $code) * [measure::cutoff_hz [dict get $columns frequency] [dict get $columns gain_db] 1.0]}]
            if {$reference eq ""} {
                set reference $product
                continue
            }
            puts "error_pct = [format %.3f [expr {100.0 * ($product / $reference - 1.0)}]]"
        }
    }
    ac {
        foreach label {a b} {
            set columns [table section_$label]
            lassign [measure::section_q [dict get $columns frequency] [dict get $columns h_re] [dict get $columns h_im]] q f0
            puts "q_$label = [format %.4f $q]"
            puts "f0_hz_$label = [format %.2f $f0]"
        }
    }
    zero {
        # read each integrator at 600 Hz, four times the cutoff
        foreach stage {1 2 3 4} label {a1 a2 b1 b2} {
            set columns [table admittance_$stage]
            set zero [measure::residual_zero_hz [dict get $columns frequency] [dict get $columns y_re] [dict get $columns y_im] 600.0]
            puts "zero_khz_$label = [format %.3f [expr {1e-3 * $zero}]]"
        }
    }
    startup {
        # judge both errors within 5 mV, and report what is left over the last 2 ms
        set columns [table startup.dat]
        set errors [list [dict get $columns common] [dict get $columns differential]]
        lassign [measure::startup [dict get $columns time] $errors 0.005 0.002] settled remaining
        puts "settle_ms = [format %.3f [expr {1e3 * $settled}]]"
        puts "residual_mv = [format %.3f [expr {1e3 * $remaining}]]"
    }
    default {
        error "post: unknown figure set '[lindex $argv 0]'"
    }
}
