#!/usr/bin/env tclsh
# Calibration path with the routed search logic on transistors

source [file join [file dirname [info script]] simulate.tcl]

set root [pwd]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set vdd [need SIGNOFF_VDD]
set cells [file join [need PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
enter_run_folder

# Place and route the logic, then turn it into transistors
puts "gates: running the flow"
if {[catch {exec tclsh $root/flow/run.tcl [file join [pwd] flow] >& flow.log} message]} {
    puts [exec tail -n 20 flow.log]
    error "gates: the flow failed"
}
exec tclsh $root/flow/netlist.tcl flow/results/ihp-sg13g2/taifilt_cal/base/6_final.v $cells gates.sp >@ stdout

# Clock and reset of the testbench
set period [expr {1.0 / 32768}]
set release 300e-6
set stop [expr {$release + 185 * $period}]

set deck [open search.sp w]
puts $deck "taifilt search on transistors
.include $header
.include $netlist
.include $root/benches/fixture.sp
.include $cells
.include gates.sp
.param period=$period release=$release

vsupply vdd 0 {vdd}
xclock 0 clk rst_n clock_source period={period} release={release}
xlogic charge clk compare discharge done preset rst_n strobe enable t0 t1 t2 t3 t4 vdd 0 taifilt_cal_gates
xreplica vdd 0 charge discharge t0 t1 t2 t3 t4 ramp replica
xthreshold vdd 0 enable vth threshold
xcomparator vdd 0 strobe ramp vth compare comparator
cpreset preset 0 200f

.control
set num_threads=1
save v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(ramp) v(compare)
[search_run $stop $vdd]
.endc
.end"
close $deck

set text [simulate search.sp]
set code [expr {int([figure $text code])}]
set cycles [cycles_to_done $release [figure $text done_time] $period]
lassign [expected_code $header $root] ideal expected

puts "code = $code"
puts "cycles = $cycles"
puts "expected_code = $expected"
puts "code_error = [expr {$code - $expected}]"
