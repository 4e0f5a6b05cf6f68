* taifilt top

* The calibration logic sits outside this level, on the ports below, so that a testbench
* can co-simulate it or hold its outputs.
.subckt taifilt vdd vss iref inp inn outp outn preset charge discharge strobe threshold_enable compare
+ t0 t1 t2 t3 t4
xbias vdd vss iref ib1 ib2 ib3 ib4 vcm vsrc vsrc bias
xfilter vdd vsrc vss ib1 ib2 ib3 ib4 vcm preset inp inn outp outn t0 t1 t2 t3 t4 filter
xreplica vdd vss charge discharge t0 t1 t2 t3 t4 ramp replica
xthreshold vdd vss threshold_enable vth threshold
xcomparator vdd vss strobe ramp vth compare comparator

* estimated wire loads
cw_ramp ramp vss 20f
cw_vth vth vss 20f
.ends
