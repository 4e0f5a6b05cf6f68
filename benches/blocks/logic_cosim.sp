* taifilt trim search, Verilator co-simulation

.param vdd=0.6
.param period={1/32768}

* supply and stimuli, each through 10 kohm
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {period/2} 100n 100n {period/2-100n} {period})
rclock clock_source clk 10k
cclock clk 0 10f
vreset reset_source 0 pwl(0 0 100u 0 100.1u {vdd})
rreset reset_source rst_n 10k
creset rst_n 0 10f

* compare pattern: low at the decisions of bits 4, 2 and 0, high at bits 3 and 1
* The decisions fall on clock edges 40, 75, 110, 145 and 180 of this clock,
* so a square wave of 70 periods that rises at edge 57.5 gives code 10.
vcompare compare_source 0 pulse(0 {vdd} {58*period} 100n 100n {35*period} {70*period})
rcompare compare_source compare 10k
ccompare compare 0 10f

* search logic
acapture [compare rst_n clk] [compare_d rst_n_d clk_d] capture
.model capture adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* d_cosim takes each vector MSB first
asearch [compare_d rst_n_d clk_d]
+ [done_d preset_d enable_d strobe_d discharge_d charge_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ null search
.model search d_cosim simulation="$ROOT/build/cosim/taifilt_cal_cosim.so"

adrive [done_d preset_d enable_d strobe_d discharge_d charge_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [done preset threshold_enable strobe discharge charge trim4 trim3 trim2 trim1 trim0] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20n t_fall=20n

* next-stage loads
cdone done 0 20f
cpreset preset 0 200f
cenable threshold_enable 0 20f
cstrobe strobe 0 20f
cdischarge discharge 0 20f
ccharge charge 0 20f
ctrim4 trim4 0 100f
ctrim3 trim3 0 100f
ctrim2 trim2 0 100f
ctrim1 trim1 0 100f
ctrim0 trim0 0 100f

.control
set num_threads=1
save v(vdd) v(clk) v(rst_n) v(compare) v(done) v(preset) v(threshold_enable) v(strobe) v(discharge)
+ v(charge) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 200n 6.5m 0 1u
let half = vecmax(v(vdd)) / 2

* check the reset state before release
meas tran reset_trim4 find v(trim4) at=90u
meas tran reset_trim0 find v(trim0) at=90u
meas tran reset_preset find v(preset) at=90u

* find done and count the clock edges since release
meas tran release_time when v(rst_n)=$&half rise=1
meas tran done_time when v(done)=$&half rise=1
let cycles = ceil((done_time - release_time) / 30.517578125e-6)

* read the code after done, and look for any edge after it
let final_code = 0
let weight = 1
foreach bit trim0 trim1 trim2 trim3 trim4
  meas tran level find v($bit) at=6.4m
  let final_code = final_code + weight * (level gt half)
  let weight = weight * 2
end
meas tran strobe_after_done max v(strobe) from=5.6m to=6.5m
meas tran charge_after_done max v(charge) from=5.6m to=6.5m
meas tran enable_after_done max v(threshold_enable) from=5.6m to=6.5m

print reset_trim4 reset_trim0 reset_preset
echo "code = $&final_code"
echo "cycles = $&cycles"
.endc

.end
