taifilt filter DC gain and frequency response
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/biquad.sp
.include $ROOT/circuits/filter.sp

* Hold the code that calibration gives at typical; the gain barely moves with it.
.param trim_code=10

vsupply vdd 0 {vdd}
xreference vdd iref reference_source
xbias vdd 0 iref ib1 ib2 ib3 ib4 vcm vsrc vsrc bias
xfilter vdd vsrc 0 ib1 ib2 ib3 ib4 vcm preset inp inn outp outn t0 t1 t2 t3 t4 filter
xcode 0 t0 t1 t2 t3 t4 code_source code={trim_code}
vpreset preset_source 0 0
rpreset preset_source preset 1k
vd sp sn dc 0 ac 1
xinput 0 sp sn inp inn input_network
xload 0 outp outn output_load

.control
set num_threads=1

* sweep a differential DC input both ways
dc vd -0.02 0.02 0.04
let dc_gain = (v(outp)[1]-v(outn)[1]-v(outp)[0]+v(outn)[0])/0.04
let dc_gain_db = 20*log10(abs(dc_gain))
echo "dc_gain_db = $&dc_gain_db"

* report the operating point
op
let vcm_v = v(vcm)
let rail_v = v(vsrc) - v(vcm)
let out_cm_v = (v(outp)+v(outn))/2 - v(vcm)
echo "vcm_v = $&vcm_v"
echo "rail_offset_v = $&rail_v"
echo "out_cm_offset_v = $&out_cm_v"

* report each DDCC's bulks against vcm
* The DDCC is extracted flat, so a net inside a half is named xhalfp_bulka.
foreach section a b
  foreach position 1 2
    foreach half p n
      foreach bulk a b
        let bulk_mv = 1000*(v(xfilter.x{$section}.xd{$position}.xhalf{$half}_bulk{$bulk}) - v(vcm))
        echo "bulk_{$section}{$position}_{$half}{$bulk}_mv = $&bulk_mv"
      end
    end
  end
end

* sweep the response for the datasheet
ac dec 20 0.1 10k
let gain_db = db(v(outp)-v(outn))
set wr_singlescale
set wr_vecnames
wrdata response.dat gain_db

* write each section's own response
let section = (v(xfilter.midp)-v(xfilter.midn))/(v(inp)-v(inn))
let h_re = real(section)
let h_im = imag(section)
wrdata section_a h_re h_im
let section = (v(outp)-v(outn))/(v(xfilter.midp)-v(xfilter.midn))
let h_re = real(section)
let h_im = imag(section)
wrdata section_b h_re h_im
.endc
.end
