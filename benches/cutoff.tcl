#!/usr/bin/env tclsh
# Calibrated cutoff of the whole circuit

source [file join [file dirname [info script]] measure.tcl]

proc need {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "cutoff: $name is not set"
    }
    return $env($name)
}

# Run one deck in ngspice and return its output
proc simulate {deck} {
    puts "cutoff: running [file tail $deck]"
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        puts [exec tail -n 20 $log]
        error "cutoff: ngspice failed on [file tail $deck]"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|error:).*$} $text line]} {
        error "cutoff: ngspice reported '$line' in [file tail $deck]"
    }
    return $text
}

# Pick a printed figure out of a run's output
proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "cutoff: the run printed no $name"
    }
    return $value
}

set root [pwd]
set work [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set vdd [need SIGNOFF_VDD]
set library [file join $root build cosim taifilt_cal_cosim.so]
if {![file exists $library]} {
    error "cutoff: $library is missing, run make first"
}
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $work .spiceinit]
set env(PDK) ihp-sg13g2
cd $work

# Clock and reset of the testbench
set period [expr {1.0 / 32768}]
set release 300e-6
set stop [expr {$release + 185 * $period}]

# Write the calibration and AC deck
set deck [open calibrate.sp w]
puts $deck "taifilt calibration then AC response
.include $header
.include $netlist
.include $root/benches/fixture.sp
.include $root/circuits/biquad.sp
.include $root/circuits/filter.sp
.include $root/circuits/taifilt.sp
.param phase=0 trim_code=16 period=$period release=$release

vsupply vdd 0 {vdd}
xreference vdd iref reference_source
xtop vdd 0 iref inp inn outp outn preset charge discharge strobe enable compare t0 t1 t2 t3 t4 taifilt
vd sp sn dc 0 ac 1
xinput 0 sp sn inp inn input_network
xload 0 outp outn output_load

* logic co-simulated during the search, its outputs held afterwards
.if (phase == 0)
vclock clock_source 0 pulse(0 {vdd} {period/2} 100n 100n {period/2-100n} {period})
rclock clock_source clk 10k
cclock clk 0 10f
vreset reset_source 0 pwl(0 0 {release} 0 {release+100n} {vdd})
rreset reset_source rst_n 10k
creset rst_n 0 10f
acapture \[compare rst_n clk\] \[compare_d rst_n_d clk_d\] capture
.model capture adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
asearch \[compare_d rst_n_d clk_d\]
+ \[done_d preset_d enable_d strobe_d discharge_d charge_d t4_d t3_d t2_d t1_d t0_d\] null search
.model search d_cosim simulation=\"$library\"
adrive \[done_d preset_d enable_d strobe_d discharge_d charge_d t4_d t3_d t2_d t1_d t0_d\]
+ \[done preset enable strobe discharge charge t4 t3 t2 t1 t0\] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20n t_fall=20n
cdone done 0 20f
.else
xcode 0 t0 t1 t2 t3 t4 code_source code={trim_code}
vidle idle 0 0
rpreset idle preset 1k
rcharge idle charge 1k
rdischarge idle discharge 1k
rstrobe idle strobe 1k
renable idle enable 1k
rdone idle done 1k
.endif

.control
set num_threads=1
save v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(xtop.ramp) v(compare)

* search with the logic
tran 1u $stop 0 5u
meas tran done_time when v(done)=[expr {$vdd / 2}] rise=1
let threshold = [expr {$vdd / 2}]
let last = length(v(t0)) - 1
let code = (v(t0)\[last\] gt threshold) + 2*(v(t1)\[last\] gt threshold) + 4*(v(t2)\[last\] gt threshold) + 8*(v(t3)\[last\] gt threshold) + 16*(v(t4)\[last\] gt threshold)
echo \"code = \$&code\"
echo \"done_time = \$&done_time\"

* hold the code found and sweep the filter
alterparam phase = 1
alterparam trim_code = \$&code
reset
ac dec 40 0.5 2k
let gain_db = db(v(outp)-v(outn))
set wr_singlescale
set wr_vecnames
wrdata response.dat gain_db
.endc
.end"
close $deck

# Write the deck for the corner's replica unit values
set deck [open units.sp w]
puts $deck "taifilt replica units at the corner
.include $header
.include $root/circuits/biquad.sp
vresistor r 0 dc 0.1
xresistor r 0 0 rhigh_string units=4
vcapacitor c 0 dc 0 ac 1
xcapacitor c 0 cap_cmim w=26.2u l=26.2u
.control
set num_threads=1
op
let resistance = -0.1/i(vresistor)
echo \"resistance = \$&resistance\"
ac lin 1 1k 1k
let capacitance = abs(i(vcapacitor))/(2*pi*1e3)
echo \"capacitance = \$&capacitance\"
.endc
.end"
close $deck

# Search, then measure
set text [simulate calibrate.sp]
set code [expr {int([figure $text code])}]
set done_time [figure $text done_time]
set first_edge [expr {(floor(($release - $period / 2) / $period) + 1) * $period + $period / 2}]
set cycles [expr {int(round(($done_time - $first_edge) / $period)) + 1}]
set columns [measure::read_columns response.dat]
set fc [measure::cutoff_hz [dict get $columns frequency] [dict get $columns gain_db] 1.0]

# Work out the code that the corner's units ask for
set text [simulate units.sp]
set resistance [figure $text resistance]
set capacitance [figure $text capacitance]
set ideal [expr {1.0 / (2 * acos(-1.0) * 150.0 * $resistance * $capacitance) - 31}]
set expected [expr {max(0, min(31, int(round($ideal))))}]

puts "fc_hz = [format %.3f $fc]"
puts "code = $code"
puts "cycles = $cycles"
puts "ideal_code = [format %.2f $ideal]"
puts "expected_code = $expected"
