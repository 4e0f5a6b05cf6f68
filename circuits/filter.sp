* fourth-order filter

* Section A (Q 0.541) keeps R2/R1 at 0.42, the most that the z1 range allows at 0.55 V.
* Section B (Q 1.307) keeps R2 = R1 for a low noise gain in its second DDCC.
.param filter_scale=0.3823
* R2 carries the DDCC's y1 weight of 0.97, which the second integrator sees too.
* Section B has less fixed capacitance on its z nodes, so match_b raises its resistors until
* its natural frequency meets section A's at code 10 (f0_hz_a and f0_hz_b of the ac bench).
.param match_b=1.12
.param section_a_c2=11 section_b_c2=11.65
.param section_a_r1={12.344*filter_scale} section_a_r2={5.185*0.97*filter_scale}
.param section_b_r1={8*filter_scale*match_b} section_b_r2={8*0.97*filter_scale*match_b}

* Rq sets Q against the square root of R1 R2. The damping factors correct it for the loaded
* filter. They are set where the shape's worst corner is least: lower damping softens the
* knee at tt and slow, higher damping deepens the follower's extra attenuation at 4 fc at fast.
.param quality_a=0.541 quality_b=1.307 damping_a=0.797 damping_b=0.809
.param section_a_rq={quality_a*damping_a*sqrt(section_a_r1*section_a_r2/0.97)}
.param section_b_rq={quality_b*damping_b*sqrt(section_b_r1*section_b_r2/0.97)}

.subckt filter vdd vsrc vss ib1 ib2 ib3 ib4 vcm preset inp inn outp outn t0 t1 t2 t3 t4
xa vdd vsrc vss ib1 ib2 vcm preset inp inn midp midn t0 t1 t2 t3 t4 biquad
+ r1_units={section_a_r1} r2_units={section_a_r2} rq_units={section_a_rq} c2_units={section_a_c2}
xb vdd vsrc vss ib3 ib4 vcm preset midp midn outp outn t0 t1 t2 t3 t4 biquad
+ r1_units={section_b_r1} r2_units={section_b_r2} rq_units={section_b_rq} c2_units={section_b_c2}
.ends
