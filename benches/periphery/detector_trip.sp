Trip level and latency of the dummy-line detector on the dummy line's own slope, one mismatch sample

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.include cells.spice
.temp {temp}
.option seed={seed}

.csparam supply = {vdd}
.csparam detector_level = {vdet}
.csparam release = 0.5e-9
.csparam race_span = {span_ns}e-9
.csparam line_current = {i_ml_ua}e-6
.csparam extracted = {extracted_ff}e-15

* SUPPLIES
Vdetector vdd_detector 0 {vdd}
Vline vdd_line 0 {vdd}
Vhigh high 0 {vdd}

* BIAS
* vbias is the gate voltage of a charge device carrying the predicted I_ML, and vdet
* is detector_fraction times V_ref, as in the detector bench.
Xbias vbias vbias vdd_line vdd_line sg13_lv_pmos w={size.charge.w}u l={size.charge.l}u ng=1
Ibias vbias 0 {i_ml_ua}u
Vvdet vdet 0 {vdet}

* CLOCK
* CLK rises at 0.5 ns, the release, and the race is held open to the end of the run.
Vclk clk 0 pwl(0 0 0.5n 0 0.52n {vdd})
Vpre pre 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
Vchgb chgb 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)

* DUMMY WORD
Xword high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0
+ 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high
+ dml vdd_line 0 tcam_dummy_word

* CHARGE DEVICES
Xprecharge dml pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u ng=1
Xsource charge vbias vdd_line vdd_line sg13_lv_pmos w={size.charge.w}u l={size.charge.l}u ng=1
Xswitch dml chgb charge vdd_line sg13_lv_pmos w={size.charge.switch_w}u l={size.charge.switch_l}u ng=1

* DUMMY LINE LOAD
Cadded dml 0 0
Cperiphery dml 0 {periphery_ff}f

* DETECTOR
Xdetector dml vdet clk strobeb vdd_detector 0 tcam_detector
Cstrobe strobeb 0 {size.detector.strobe_load_ff}f

* SCHEMATIC CELLS
* The copy that sizes Cadded, as in the detector bench. It carries this sample's mismatch too.
Xcopy_0 high 0 copy high 0 tcam_dummy
Xcopy_1 0 high copy high 0 tcam_dummy
Xcopy_2 high 0 copy high 0 tcam_dummy
Xcopy_3 0 high copy high 0 tcam_dummy
Xcopy_4 high 0 copy high 0 tcam_dummy
Xcopy_5 0 high copy high 0 tcam_dummy
Xcopy_6 high 0 copy high 0 tcam_dummy
Xcopy_7 0 high copy high 0 tcam_dummy
Xcopy_8 high 0 copy high 0 tcam_dummy
Xcopy_9 0 high copy high 0 tcam_dummy
Xcopy_10 high 0 copy high 0 tcam_dummy
Xcopy_11 0 high copy high 0 tcam_dummy
Xcopy_12 high 0 copy high 0 tcam_dummy
Xcopy_13 0 high copy high 0 tcam_dummy
Xcopy_14 high 0 copy high 0 tcam_dummy
Xcopy_15 0 high copy high 0 tcam_dummy
Icopy 0 copy pulse(0 {i_ml_ua}u 0.1n 1p 1p 10n 20n)
Rcopy copy 0 1G

.control
set num_threads=1
option numdgt=7
let half = supply/2

* SCHEMATIC CELLS, 0 to 0.3 V
tran 1p 1.5n
meas tran copy_at when v(copy)=0.3 rise=1
let added = extracted - line_current*(copy_at - 0.1e-9)/0.3
if added > 0
  alter cadded = $&added
end

* RACE
* A strobe that is low at the release or never falls prints fell = 0 and zero
* figures, so the figures refuse the sample rather than the run stopping on a
* failed measurement.
let stop = release + race_span
tran 1p $&stop
let half = supply/2
let stop = release + race_span
meas tran release_at when v(pre)=$&half fall=1
meas tran cross_at when v(dml)=$&detector_level rise=1
meas tran before find v(strobeb) at=$&release
meas tran after find v(strobeb) at=$&stop
let fell = 0
let trip = 0
let latency_ps = 0
let strobe_ps = 0
if before > half
  if after < half
    let fell = 1
    meas tran fire_at when v(strobeb)=$&half fall=1
    meas tran trip find v(dml) at=$&fire_at
    let latency_ps = 1e12*(fire_at - cross_at)
    let strobe_ps = 1e12*(fire_at - release_at)
  end
end
echo "detector_trip_fell = $&fell"
echo "detector_trip_level_v = $&trip"
echo "detector_trip_latency_ps = $&latency_ps"
echo "detector_trip_strobe_ps = $&strobe_ps"
.endc

.end
