Trip level of the dummy-line detector, one mismatch sample, the dummy line on a slow ramp

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}
.option seed={seed}

.param supply = {vdd}
.param release = 0.5n
.param span = 30n
.param slope = 10e6
.csparam supply = {supply}
.csparam release = {release}
.csparam stop = {release + span}

* SUPPLIES
Vdetector vdd_detector 0 {supply}
Vperiphery vdd_periphery 0 {supply}

* CLOCK
* CLK rises once and the race is held open, since the ramp takes about 10 ns to
* reach vdet. The operating point is the settled precharge, with the first
* inverter shorted at its switching point.
Vclk clk_in 0 pwl(0 0 {release} 0 {release + 20p} {supply})
Xclock clk_in strobeb clk pre chgb vdd_periphery 0 tcam_clock
Cclk clk 0 {clk_load_ff}f
Cpre pre 0 {wire_ff}f
Cchgb chgb 0 {wire_ff}f

* DUMMY LINE
* 10 mV/ns from ground at the release, as in the trip measurement of the device table
Vdml dml 0 pwl(0 0 {release} 0 {release + span} {slope*span})

* DEVICE UNDER TEST
* vbias is a block net that the detector does not use, so it is held at the supply.
Vvdet vdet 0 {vdet}
Xdetector dml vdet clk strobeb vdd_detector 0 tcam_detector

* STROBE LOAD
* The seventeen comparators, every line held at ground below V_ref, and the strobe wire.
* The clock block's charge-off gate is the eighteenth input.
Vvref vref 0 {size.sense.vref}
Vml ml 0 0
Xcomparator_0 ml vref strobeb match_0 vdd_periphery 0 tcam_comparator
Xcomparator_1 ml vref strobeb match_1 vdd_periphery 0 tcam_comparator
Xcomparator_2 ml vref strobeb match_2 vdd_periphery 0 tcam_comparator
Xcomparator_3 ml vref strobeb match_3 vdd_periphery 0 tcam_comparator
Xcomparator_4 ml vref strobeb match_4 vdd_periphery 0 tcam_comparator
Xcomparator_5 ml vref strobeb match_5 vdd_periphery 0 tcam_comparator
Xcomparator_6 ml vref strobeb match_6 vdd_periphery 0 tcam_comparator
Xcomparator_7 ml vref strobeb match_7 vdd_periphery 0 tcam_comparator
Xcomparator_8 ml vref strobeb match_8 vdd_periphery 0 tcam_comparator
Xcomparator_9 ml vref strobeb match_9 vdd_periphery 0 tcam_comparator
Xcomparator_10 ml vref strobeb match_10 vdd_periphery 0 tcam_comparator
Xcomparator_11 ml vref strobeb match_11 vdd_periphery 0 tcam_comparator
Xcomparator_12 ml vref strobeb match_12 vdd_periphery 0 tcam_comparator
Xcomparator_13 ml vref strobeb match_13 vdd_periphery 0 tcam_comparator
Xcomparator_14 ml vref strobeb match_14 vdd_periphery 0 tcam_comparator
Xcomparator_15 ml vref strobeb match_15 vdd_periphery 0 tcam_comparator
Xcomparator_dummy ml vref strobeb match_dummy vdd_periphery 0 tcam_comparator
Cstrobe_wire strobeb 0 {strobe_wire_ff}f

.control
set num_threads=1
option numdgt=7
tran 10p $&stop
let half = supply/2

* TRIP LEVEL
* A strobe that is low at the release or never falls prints fell = 0 and a zero
* level, so the figures refuse the sample rather than the run stopping on a failed
* measurement.
meas tran before find v(strobeb) at=$&release
meas tran after find v(strobeb) at=$&stop
let fell = 0
let trip = 0
if before > half
  if after < half
    let fell = 1
    meas tran fire_at when v(strobeb)=$&half fall=1
    meas tran trip find v(dml) at=$&fire_at
  end
end
echo "detector_offset_fell = $&fell"
echo "detector_offset_trip_v = $&trip"
.endc

.end
