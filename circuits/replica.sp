* Replica RC
.subckt replica vdd vss charge discharge t0 t1 t2 t3 t4 ramp

* charge switch
xchgn charge_n charge vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic load only
xchgp charge_n charge vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xcharge resistor_top charge_n vdd vdd sg13_lv_pmos w=2u l=0.13u ; under 25 kohm at ss 0 C 0.55 V, 0.1 % of R_rep

* R_rep, ten 2.5 Mohm rhigh segments
xrep0 resistor_top segment1 vss rhigh w=0.5u l=772u ; 772 um at 0.5 um is 2.5 Mohm typical
xrep1 segment1 segment2 vss rhigh w=0.5u l=772u
xrep2 segment2 segment3 vss rhigh w=0.5u l=772u
xrep3 segment3 segment4 vss rhigh w=0.5u l=772u
xrep4 segment4 segment5 vss rhigh w=0.5u l=772u
xrep5 segment5 segment6 vss rhigh w=0.5u l=772u
xrep6 segment6 segment7 vss rhigh w=0.5u l=772u
xrep7 segment7 segment8 vss rhigh w=0.5u l=772u
xrep8 segment8 segment9 vss rhigh w=0.5u l=772u
xrep9 segment9 ramp vss rhigh w=0.5u l=772u

* discharge switch with a lifted source
* Lift the source of the off switch to vdd, so its gate sits below the ramp once
* the ramp has risen. A grounded source would leak 0.4 nA at ff 70 C.
xdisn1 discharge_n discharge vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic load only
xdisp1 discharge_n discharge vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdisn2 discharge_gate discharge_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xdisp2 discharge_gate discharge_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdisfoot discharge_source discharge_gate vss vss sg13_lv_nmos w=1u l=0.13u ; series with the switch, 52 kohm pair at ss 0 C
xdislift discharge_source discharge_gate vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds the source up against leakage
xdischarge ramp discharge_gate discharge_source vss sg13_lv_nmos w=1u l=0.13u ; 2.8 us with 53 pF, 20 time constants in 2 cycles

* capacitor, 17 fixed units and one trim bank
* The comparator input holds the fifteenth unit.
xfixed00 ramp vss cap_cmim w=26.2u l=26.2u
xfixed01 ramp vss cap_cmim w=26.2u l=26.2u
xfixed02 ramp vss cap_cmim w=26.2u l=26.2u
xfixed03 ramp vss cap_cmim w=26.2u l=26.2u
xfixed04 ramp vss cap_cmim w=26.2u l=26.2u
xfixed05 ramp vss cap_cmim w=26.2u l=26.2u
xfixed06 ramp vss cap_cmim w=26.2u l=26.2u
xfixed07 ramp vss cap_cmim w=26.2u l=26.2u
xfixed08 ramp vss cap_cmim w=26.2u l=26.2u
xfixed09 ramp vss cap_cmim w=26.2u l=26.2u
xfixed10 ramp vss cap_cmim w=26.2u l=26.2u
xfixed11 ramp vss cap_cmim w=26.2u l=26.2u
xfixed12 ramp vss cap_cmim w=26.2u l=26.2u
xfixed13 ramp vss cap_cmim w=26.2u l=26.2u
xfixed14 ramp vss cap_cmim w=26.2u l=26.2u
xfixed15 ramp vss cap_cmim w=26.2u l=26.2u
xfixed16 ramp vss cap_cmim w=26.2u l=26.2u
xbank vdd vss ramp t0 t1 t2 t3 t4 trim_bank

* estimated wire loads
cw_resistor_top resistor_top vss 2f
cw_charge_n charge_n vss 1f
cw_discharge_n discharge_n vss 1f
cw_discharge_gate discharge_gate vss 1f
cw_discharge_source discharge_source vss 2f

.ends replica
