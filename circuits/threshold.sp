* Threshold divider
* Set fraction on the instance to move vth. The 40 lower units stay fixed and the 27
* upper units are stretched together, so the ratio stays a ratio of matched units.
.subckt threshold vdd vss enable vth fraction=0.597
.param upper_length={772u * (40 / 27) * (1 - fraction) / fraction}

* header switch
xenn enable_n enable vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic load only
xenp enable_n enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xheader string_top enable_n vdd vdd sg13_lv_pmos w=1u l=0.13u ; 70 kohm at ss 0 C, 0.04 % of the string

* upper string, 27 units
xupper00 string_top upper1 vss rhigh w=0.5u l={upper_length}
xupper01 upper1 upper2 vss rhigh w=0.5u l={upper_length}
xupper02 upper2 upper3 vss rhigh w=0.5u l={upper_length}
xupper03 upper3 upper4 vss rhigh w=0.5u l={upper_length}
xupper04 upper4 upper5 vss rhigh w=0.5u l={upper_length}
xupper05 upper5 upper6 vss rhigh w=0.5u l={upper_length}
xupper06 upper6 upper7 vss rhigh w=0.5u l={upper_length}
xupper07 upper7 upper8 vss rhigh w=0.5u l={upper_length}
xupper08 upper8 upper9 vss rhigh w=0.5u l={upper_length}
xupper09 upper9 upper10 vss rhigh w=0.5u l={upper_length}
xupper10 upper10 upper11 vss rhigh w=0.5u l={upper_length}
xupper11 upper11 upper12 vss rhigh w=0.5u l={upper_length}
xupper12 upper12 upper13 vss rhigh w=0.5u l={upper_length}
xupper13 upper13 upper14 vss rhigh w=0.5u l={upper_length}
xupper14 upper14 upper15 vss rhigh w=0.5u l={upper_length}
xupper15 upper15 upper16 vss rhigh w=0.5u l={upper_length}
xupper16 upper16 upper17 vss rhigh w=0.5u l={upper_length}
xupper17 upper17 upper18 vss rhigh w=0.5u l={upper_length}
xupper18 upper18 upper19 vss rhigh w=0.5u l={upper_length}
xupper19 upper19 upper20 vss rhigh w=0.5u l={upper_length}
xupper20 upper20 upper21 vss rhigh w=0.5u l={upper_length}
xupper21 upper21 upper22 vss rhigh w=0.5u l={upper_length}
xupper22 upper22 upper23 vss rhigh w=0.5u l={upper_length}
xupper23 upper23 upper24 vss rhigh w=0.5u l={upper_length}
xupper24 upper24 upper25 vss rhigh w=0.5u l={upper_length}
xupper25 upper25 upper26 vss rhigh w=0.5u l={upper_length}
xupper26 upper26 vth vss rhigh w=0.5u l={upper_length}

* lower string, 40 units of 2.5 Mohm
xlower00 vth lower1 vss rhigh w=0.5u l=772u
xlower01 lower1 lower2 vss rhigh w=0.5u l=772u
xlower02 lower2 lower3 vss rhigh w=0.5u l=772u
xlower03 lower3 lower4 vss rhigh w=0.5u l=772u
xlower04 lower4 lower5 vss rhigh w=0.5u l=772u
xlower05 lower5 lower6 vss rhigh w=0.5u l=772u
xlower06 lower6 lower7 vss rhigh w=0.5u l=772u
xlower07 lower7 lower8 vss rhigh w=0.5u l=772u
xlower08 lower8 lower9 vss rhigh w=0.5u l=772u
xlower09 lower9 lower10 vss rhigh w=0.5u l=772u
xlower10 lower10 lower11 vss rhigh w=0.5u l=772u
xlower11 lower11 lower12 vss rhigh w=0.5u l=772u
xlower12 lower12 lower13 vss rhigh w=0.5u l=772u
xlower13 lower13 lower14 vss rhigh w=0.5u l=772u
xlower14 lower14 lower15 vss rhigh w=0.5u l=772u
xlower15 lower15 lower16 vss rhigh w=0.5u l=772u
xlower16 lower16 lower17 vss rhigh w=0.5u l=772u
xlower17 lower17 lower18 vss rhigh w=0.5u l=772u
xlower18 lower18 lower19 vss rhigh w=0.5u l=772u
xlower19 lower19 lower20 vss rhigh w=0.5u l=772u
xlower20 lower20 lower21 vss rhigh w=0.5u l=772u
xlower21 lower21 lower22 vss rhigh w=0.5u l=772u
xlower22 lower22 lower23 vss rhigh w=0.5u l=772u
xlower23 lower23 lower24 vss rhigh w=0.5u l=772u
xlower24 lower24 lower25 vss rhigh w=0.5u l=772u
xlower25 lower25 lower26 vss rhigh w=0.5u l=772u
xlower26 lower26 lower27 vss rhigh w=0.5u l=772u
xlower27 lower27 lower28 vss rhigh w=0.5u l=772u
xlower28 lower28 lower29 vss rhigh w=0.5u l=772u
xlower29 lower29 lower30 vss rhigh w=0.5u l=772u
xlower30 lower30 lower31 vss rhigh w=0.5u l=772u
xlower31 lower31 lower32 vss rhigh w=0.5u l=772u
xlower32 lower32 lower33 vss rhigh w=0.5u l=772u
xlower33 lower33 lower34 vss rhigh w=0.5u l=772u
xlower34 lower34 lower35 vss rhigh w=0.5u l=772u
xlower35 lower35 lower36 vss rhigh w=0.5u l=772u
xlower36 lower36 lower37 vss rhigh w=0.5u l=772u
xlower37 lower37 lower38 vss rhigh w=0.5u l=772u
xlower38 lower38 lower39 vss rhigh w=0.5u l=772u
xlower39 lower39 vss vss rhigh w=0.5u l=772u

* hold capacitor, two trim units
xhold0 vth vss cap_cmim w=26.2u l=26.2u ; slows the kickback that passes the comparator input resistor
xhold1 vth vss cap_cmim w=26.2u l=26.2u

* estimated wire loads
cw_string_top string_top vss 2f
cw_enable_n enable_n vss 1f

.ends threshold
