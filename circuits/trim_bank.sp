* Trim bank
.subckt trim_bank vdd vss top t0 t1 t2 t3 t4

* fixed units
xfixed00 top vss cap_cmim w=26.2u l=26.2u ; 26.2 um square is 1.034 pF with sidewall
xfixed01 top vss cap_cmim w=26.2u l=26.2u
xfixed02 top vss cap_cmim w=26.2u l=26.2u
xfixed03 top vss cap_cmim w=26.2u l=26.2u
xfixed04 top vss cap_cmim w=26.2u l=26.2u
xfixed05 top vss cap_cmim w=26.2u l=26.2u
xfixed06 top vss cap_cmim w=26.2u l=26.2u
xfixed07 top vss cap_cmim w=26.2u l=26.2u
xfixed08 top vss cap_cmim w=26.2u l=26.2u
xfixed09 top vss cap_cmim w=26.2u l=26.2u
xfixed10 top vss cap_cmim w=26.2u l=26.2u
xfixed11 top vss cap_cmim w=26.2u l=26.2u
xfixed12 top vss cap_cmim w=26.2u l=26.2u

* bit 0
xunit0_00 top bottom0 cap_cmim w=26.2u l=26.2u
xinvn0a gate_n0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic load only
xinvp0a gate_n0 t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; pmos twice as wide for a balanced edge
xinvn0b gate0 gate_n0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp0b gate0 gate_n0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfoot0 source0 gate0 vss vss sg13_lv_nmos w=0.3u l=0.13u ; 0.3u a unit, in series with the switch
xlift0 source0 gate0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; only holds the source up against leakage
xswitch0 bottom0 gate0 source0 vss sg13_lv_nmos w=0.3u l=0.13u ; 0.3u a unit, minimum length leaks least

* bit 1
xunit1_00 top bottom1 cap_cmim w=26.2u l=26.2u
xunit1_01 top bottom1 cap_cmim w=26.2u l=26.2u
xinvn1a gate_n1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic load only
xinvp1a gate_n1 t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; pmos twice as wide for a balanced edge
xinvn1b gate1 gate_n1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp1b gate1 gate_n1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfoot1 source1 gate1 vss vss sg13_lv_nmos w=0.6u l=0.13u ; 0.3u a unit, in series with the switch
xlift1 source1 gate1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; only holds the source up against leakage
xswitch1 bottom1 gate1 source1 vss sg13_lv_nmos w=0.6u l=0.13u ; 0.3u a unit, minimum length leaks least

* bit 2
xunit2_00 top bottom2 cap_cmim w=26.2u l=26.2u
xunit2_01 top bottom2 cap_cmim w=26.2u l=26.2u
xunit2_02 top bottom2 cap_cmim w=26.2u l=26.2u
xunit2_03 top bottom2 cap_cmim w=26.2u l=26.2u
xinvn2a gate_n2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic load only
xinvp2a gate_n2 t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; pmos twice as wide for a balanced edge
xinvn2b gate2 gate_n2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp2b gate2 gate_n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfoot2 source2 gate2 vss vss sg13_lv_nmos w=1.2u l=0.13u ; 0.3u a unit, in series with the switch
xlift2 source2 gate2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; only holds the source up against leakage
xswitch2 bottom2 gate2 source2 vss sg13_lv_nmos w=1.2u l=0.13u ; 0.3u a unit, minimum length leaks least

* bit 3
xunit3_00 top bottom3 cap_cmim w=26.2u l=26.2u
xunit3_01 top bottom3 cap_cmim w=26.2u l=26.2u
xunit3_02 top bottom3 cap_cmim w=26.2u l=26.2u
xunit3_03 top bottom3 cap_cmim w=26.2u l=26.2u
xunit3_04 top bottom3 cap_cmim w=26.2u l=26.2u
xunit3_05 top bottom3 cap_cmim w=26.2u l=26.2u
xunit3_06 top bottom3 cap_cmim w=26.2u l=26.2u
xunit3_07 top bottom3 cap_cmim w=26.2u l=26.2u
xinvn3a gate_n3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic load only
xinvp3a gate_n3 t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; pmos twice as wide for a balanced edge
xinvn3b gate3 gate_n3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp3b gate3 gate_n3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfoot3 source3 gate3 vss vss sg13_lv_nmos w=2.4u l=0.13u ; 0.3u a unit, in series with the switch
xlift3 source3 gate3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; only holds the source up against leakage
xswitch3 bottom3 gate3 source3 vss sg13_lv_nmos w=2.4u l=0.13u ; 0.3u a unit, minimum length leaks least

* bit 4
xunit4_00 top bottom4 cap_cmim w=26.2u l=26.2u
xunit4_01 top bottom4 cap_cmim w=26.2u l=26.2u
xunit4_02 top bottom4 cap_cmim w=26.2u l=26.2u
xunit4_03 top bottom4 cap_cmim w=26.2u l=26.2u
xunit4_04 top bottom4 cap_cmim w=26.2u l=26.2u
xunit4_05 top bottom4 cap_cmim w=26.2u l=26.2u
xunit4_06 top bottom4 cap_cmim w=26.2u l=26.2u
xunit4_07 top bottom4 cap_cmim w=26.2u l=26.2u
xunit4_08 top bottom4 cap_cmim w=26.2u l=26.2u
xunit4_09 top bottom4 cap_cmim w=26.2u l=26.2u
xunit4_10 top bottom4 cap_cmim w=26.2u l=26.2u
xunit4_11 top bottom4 cap_cmim w=26.2u l=26.2u
xunit4_12 top bottom4 cap_cmim w=26.2u l=26.2u
xunit4_13 top bottom4 cap_cmim w=26.2u l=26.2u
xunit4_14 top bottom4 cap_cmim w=26.2u l=26.2u
xunit4_15 top bottom4 cap_cmim w=26.2u l=26.2u
xinvn4a gate_n4 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic load only
xinvp4a gate_n4 t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; pmos twice as wide for a balanced edge
xinvn4b gate4 gate_n4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp4b gate4 gate_n4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfoot4 source4 gate4 vss vss sg13_lv_nmos w=4.8u l=0.13u ; 0.3u a unit, in series with the switch
xlift4 source4 gate4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; only holds the source up against leakage
xswitch4 bottom4 gate4 source4 vss sg13_lv_nmos w=4.8u l=0.13u ; 0.3u a unit, minimum length leaks least

* estimated wire loads
cw_bottom0 bottom0 vss 2f
cw_source0 source0 vss 2f
cw_gate0 gate0 vss 2f
cw_gate_n0 gate_n0 vss 1f
cw_bottom1 bottom1 vss 3f
cw_source1 source1 vss 2f
cw_gate1 gate1 vss 2f
cw_gate_n1 gate_n1 vss 1f
cw_bottom2 bottom2 vss 4f
cw_source2 source2 vss 2f
cw_gate2 gate2 vss 2f
cw_gate_n2 gate_n2 vss 1f
cw_bottom3 bottom3 vss 5f
cw_source3 source3 vss 2f
cw_gate3 gate3 vss 2f
cw_gate_n3 gate_n3 vss 1f
cw_bottom4 bottom4 vss 6f
cw_source4 source4 vss 2f
cw_gate4 gate4 vss 2f
cw_gate_n4 gate_n4 vss 1f

.ends trim_bank
