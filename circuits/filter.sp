* fourth-order filter

* Section A (Q 0.541) keeps R2/R1 at 1/4, so that z1 swings less than the input.
* Section B (Q 1.307) keeps R2 = R1 for a low noise gain in its second DDCC.
.param filter_scale=0.742
.param section_a_r1={16*filter_scale} section_a_r2={4*filter_scale} section_a_rq={4.328*filter_scale}
.param section_b_r1={8*filter_scale} section_b_r2={8*filter_scale} section_b_rq={10.456*filter_scale}

.subckt filter vdd vsrc vss ib1 ib2 ib3 ib4 vcm preset inp inn outp outn t0 t1 t2 t3 t4
xa vdd vsrc vss ib1 ib2 vcm preset inp inn midp midn t0 t1 t2 t3 t4 biquad
+ r1_units={section_a_r1} r2_units={section_a_r2} rq_units={section_a_rq}
xb vdd vsrc vss ib3 ib4 vcm preset midp midn outp outn t0 t1 t2 t3 t4 biquad
+ r1_units={section_b_r1} r2_units={section_b_r2} rq_units={section_b_rq}
.ends
