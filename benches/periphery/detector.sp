Dummy word and its detector in one race, the dummy line loaded as extracted and the strobe as in the block

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.include cells.spice
.temp {temp}

.csparam supply = {vdd}
.csparam detector_level = {vdet}
.csparam release = 0.5e-9
.csparam cycle = {cycle_ns}e-9
.csparam line_current = {i_ml_ua}e-6
.csparam extracted = {extracted_ff}e-15

* SUPPLIES
* The detector has a supply of its own, so its charge is the detector's alone.
Vdetector vdd_detector 0 {vdd}
Vline vdd_line 0 {vdd}
Vhigh high 0 {vdd}

* BIAS
* vbias is the gate voltage of a charge device carrying the predicted I_ML, and vdet
* is detector_fraction times V_ref, the levels the bias cell gives.
Xbias vbias vbias vdd_line vdd_line sg13_lv_pmos w={size.charge.w}u l={size.charge.l}u ng=1
Ibias vbias 0 {i_ml_ua}u
Vvdet vdet 0 {vdet}

* CLOCK
* CLK rises at 0.5 ns, the release; pre and chgb fall with it. chgb is held low to the
* end of the race, since the line after the strobe is no figure of this bench.
Vclk clk 0 pulse(0 {vdd} 0.5n 20p 20p {half_cycle_ns}n {cycle_ns}n)
Vpre pre 0 pulse({vdd} 0 0.5n 20p 20p {half_cycle_ns}n {cycle_ns}n)
Vchgb chgb 0 pulse({vdd} 0 0.5n 20p 20p {half_cycle_ns}n {cycle_ns}n)

* DUMMY WORD
* Search word 0101..., so every column has exactly one search line high.
Xword high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0
+ 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high
+ dml vdd_line 0 tcam_dummy_word

* CHARGE DEVICES
* Written here as in the block: hold-down nMOS, current source at VDD, switch to the line.
Xprecharge dml pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u ng=1
Xsource charge vbias vdd_line vdd_line sg13_lv_pmos w={size.charge.w}u l={size.charge.l}u ng=1
Xswitch dml chgb charge vdd_line sg13_lv_pmos w={size.charge.switch_w}u l={size.charge.switch_l}u ng=1

* DUMMY LINE LOAD
* Cadded takes the extracted line less what the schematic cells give, found on the copy
* below before the race. Cperiphery is the dummy's comparator input and its wire.
Cadded dml 0 0
Cperiphery dml 0 {periphery_ff}f

* DETECTOR
Xdetector dml vdet clk strobeb vdd_detector 0 tcam_detector
Cstrobe strobeb 0 {size.detector.strobe_load_ff}f

* SCHEMATIC CELLS
* Sixteen dummy cells on the same search word, charged by the predicted I_ML from 0.1 ns.
* Rcopy only gives the floating line a DC level of 0 V; it takes 0.3 nA at 0.3 V.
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
let cells = line_current*(copy_at - 0.1e-9)/0.3
let added = extracted - cells
let cells_ff = 1e15*cells
let added_ff = 1e15*added
echo "detector_cells_ff = $&cells_ff"
echo "detector_added_ff = $&added_ff"
if added > 0
  alter cadded = $&added
end

* RACE
let stop = release + cycle
tran 1p $&stop
meas tran release_at when v(pre)=$&half fall=1
meas tran cross_at when v(dml)=$&detector_level rise=1
meas tran fire_at when v(strobeb)=$&half fall=1
meas tran trip find v(dml) at=$&fire_at
let from = release - 0.1e-9
let to = from + cycle
meas tran charge integ i(vdetector) from=$&from to=$&to
let latency_ps = 1e12*(fire_at - cross_at)
let strobe_ps = 1e12*(fire_at - release_at)
let energy = -1e15*supply*charge
echo "detector_latency_ps = $&latency_ps"
echo "detector_strobe_ps = $&strobe_ps"
echo "detector_trip_v = $&trip"
echo "detector_energy_fj = $&energy"
.endc

.end
