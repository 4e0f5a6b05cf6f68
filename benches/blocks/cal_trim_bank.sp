* Trim bank capacitance against code
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=0.6
.include ../../circuits/trim_bank.sp

* supply and code inputs through 1 kohm
vsupply vdd 0 {vdd}
vt0 d0 0 0
vt1 d1 0 0
vt2 d2 0 0
vt3 d3 0 0
vt4 d4 0 0
rt0 d0 t0 1k
rt1 d1 t1 1k
rt2 d2 t2 1k
rt3 d3 t3 1k
rt4 d4 t4 1k

* top held at mid-supply with a 1 V ac probe
vtop top 0 dc {vdd/2} ac 1
xbank vdd 0 top t0 t1 t2 t3 t4 trim_bank

.control
set num_threads=1
let supply = @vsupply[dc]
set vdd_now = "$&supply"
set codes = ( 0 1 16 31 )

* sweep the four codes
foreach code $codes
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let b3 = floor($code / 8) % 2
  let b4 = floor($code / 16) % 2
  alter vt0 dc = b0 * $vdd_now
  alter vt1 dc = b1 * $vdd_now
  alter vt2 dc = b2 * $vdd_now
  alter vt3 dc = b3 * $vdd_now
  alter vt4 dc = b4 * $vdd_now
  echo "running code $code"
  ac lin 1 150 150
  let cap_now = imag(-i(vtop)) / (2 * pi * 150)
  let loss_now = real(-i(vtop))
  set cap_$code = "$&cap_now"
  set loss_$code = "$&loss_now"
end

* report against the ideal unit count
let unit = $cap_0 / 13
let c_code0_pf = $cap_0 * 1e12
let c_code1_pf = $cap_1 * 1e12
let c_code16_pf = $cap_16 * 1e12
let c_code31_pf = $cap_31 * 1e12
let unit_pf = unit * 1e12
echo "c_code0_pf = $&c_code0_pf"
echo "c_code1_pf = $&c_code1_pf"
echo "c_code16_pf = $&c_code16_pf"
echo "c_code31_pf = $&c_code31_pf"
echo "unit_pf = $&unit_pf"
let ratio1 = ($cap_1 + 18 * unit) / ($cap_0 + 18 * unit)
let ratio16 = ($cap_16 + 18 * unit) / ($cap_0 + 18 * unit)
let ratio31 = ($cap_31 + 18 * unit) / ($cap_0 + 18 * unit)
let error1_pct = 100 * (ratio1 * 31 / 32 - 1)
let error16_pct = 100 * (ratio16 * 31 / 47 - 1)
let error31_pct = 100 * (ratio31 * 31 / 62 - 1)
echo "ratio_code1 = $&ratio1"
echo "ratio_code16 = $&ratio16"
echo "ratio_code31 = $&ratio31"
echo "ratio_error_code1_pct = $&error1_pct"
echo "ratio_error_code16_pct = $&error16_pct"
echo "ratio_error_code31_pct = $&error31_pct"
let r_loss_code0_gohm = 1e-9 / $loss_0
let r_loss_code31_gohm = 1e-9 / $loss_31
echo "r_loss_code0_gohm = $&r_loss_code0_gohm"
echo "r_loss_code31_gohm = $&r_loss_code31_gohm"
.endc
.end
