* biquad section

* Every resistor is rhigh, w 0.5 um, counted in units of 6.25 Mohm (l 1930 um at typical)
* and drawn as four equal segments, so that its body capacitance is spread along it.
* The replica does not see that capacitance, so the cutoff is centred on a loaded run.

* resistor of a given number of units
.subckt rhigh_string a b vss units=1
xs1 a s1 vss rhigh w=0.5u l={units*482.5u}
xs2 s1 s2 vss rhigh w=0.5u l={units*482.5u}
xs3 s2 s3 vss rhigh w=0.5u l={units*482.5u}
xs4 s3 b vss rhigh w=0.5u l={units*482.5u}
.ends

* floating part of an integrator capacitor, ten units and a longer eleventh
* The fixed capacitance on z (next DDCC, cancel capacitor, banks) is counted against these
* units, so the filter spans 2 to 1 over the code as the replica does. C2 is drawn smaller
* than C1 by the load of the first DDCC's y2 input and its follower, so Q holds over the code.
.subckt integrator_cap plus minus units=13
xc1 plus minus cap_cmim w=26.2u l=26.2u
xc2 plus minus cap_cmim w=26.2u l=26.2u
xc3 plus minus cap_cmim w=26.2u l=26.2u
xc4 plus minus cap_cmim w=26.2u l=26.2u
xc5 plus minus cap_cmim w=26.2u l=26.2u
xc6 plus minus cap_cmim w=26.2u l=26.2u
xc7 plus minus cap_cmim w=26.2u l=26.2u
xc8 plus minus cap_cmim w=26.2u l=26.2u
xc9 plus minus cap_cmim w=26.2u l=26.2u
xc10 plus minus cap_cmim w=26.2u l=26.2u
xc11 plus minus cap_cmim w=26.2u l={26.2u*(units-10)}
.ends

* passive network of one section
.subckt biquad_rc vdd vss x1p x1n z1p z1n x2p x2n outp outn cms1 cms2 t0 t1 t2 t3 t4
+ r1_units=16 r2_units=4 rq_units=4.328 c1_units=13 c2_units=11

* R1 across the x nodes of the first DDCC
xr1 x1p x1n vss rhigh_string units={r1_units}

* R2 in halves, midpoint senses the common mode of z1
xr2p x2p cms1 vss rhigh_string units={r2_units/2}
xr2n cms1 x2n vss rhigh_string units={r2_units/2}

* Rq in halves across the output, midpoint senses its common mode
xrqp outp cms2 vss rhigh_string units={rq_units/2}
xrqn cms2 outn vss rhigh_string units={rq_units/2}

* first integrator, floating part and two trim banks a side
xc1 z1p z1n integrator_cap units={c1_units}
xb1p vdd vss z1p t0 t1 t2 t3 t4 trim_bank
xb1p2 vdd vss z1p t0 t1 t2 t3 t4 trim_bank
xb1n vdd vss z1n t0 t1 t2 t3 t4 trim_bank
xb1n2 vdd vss z1n t0 t1 t2 t3 t4 trim_bank

* second integrator
xc2 outp outn integrator_cap units={c2_units}
xb2p vdd vss outp t0 t1 t2 t3 t4 trim_bank
xb2p2 vdd vss outp t0 t1 t2 t3 t4 trim_bank
xb2n vdd vss outn t0 t1 t2 t3 t4 trim_bank
xb2n2 vdd vss outn t0 t1 t2 t3 t4 trim_bank
.ends

* one section
.subckt biquad vdd vsrc vss ib1 ib2 vcm preset inp inn outp outn t0 t1 t2 t3 t4
+ r1_units=16 r2_units=4 rq_units=4.328 c1_units=13 c2_units=11

* integrate the input less the output onto C1
xd1 vdd vsrc vss ib1 vcm cms1 preset inp inn outp outn x1p x1n x1p x1n z1p z1n vdd vdd ddcc

* buffer z1 onto R2, integrate onto C2 with Rq
xd2 vdd vsrc vss ib2 vcm cms2 preset z1p z1n vcm vcm x2p x2n x2p x2n outp outn vdd vdd ddcc

xrc vdd vss x1p x1n z1p z1n x2p x2n outp outn cms1 cms2 t0 t1 t2 t3 t4 biquad_rc
+ r1_units={r1_units} r2_units={r2_units} rq_units={rq_units} c1_units={c1_units} c2_units={c2_units}
.ends
