Match-line comparator on a floating match line, V_ref from the bias cell, strobe from the detector's buffer

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}

.param supply = {vdd}
.param vref = {size.sense.vref}
.param step = 20m
.param line = {line_ff}f
.param strobe_wire = {strobe_wire_ff}f

* TIMING
* Decision k starts when the strobe source falls at first + (k - 1) period and
* ends when it rises low later. In the reset phase before it the match line is
* held at ground and then charged to its level by a current pulse of length ramp.
.param first = 1.2n period = 2.4n low = 1.4n edge = 30p ramp = 0.35n
.csparam first = {first}
.csparam period = {period}
.csparam low = {low}
.csparam ramp = {ramp}
.csparam step = {step}

* SUPPLIES
Vvdd vdd 0 {supply}
Vneighbour_vdd neighbour_vdd 0 {supply}

* STROBE BUFFER
Vstrobe strobe_in 0 pulse({supply} 0 {first} {edge} {edge} {low - edge} {period})
Xstrobe_1n fire strobe_in 0 0 sg13_lv_nmos w={size.detector.fourth_n_w}u l={size.detector.l}u
Xstrobe_1p fire strobe_in neighbour_vdd neighbour_vdd sg13_lv_pmos w={size.detector.fourth_p_w}u l={size.detector.l}u
Xstrobe_2n strobeb fire 0 0 sg13_lv_nmos w={size.detector.strobe_n_w}u l={size.detector.l}u
Xstrobe_2p strobeb fire neighbour_vdd neighbour_vdd sg13_lv_pmos w={size.detector.strobe_p_w}u l={size.detector.l}u
Cstrobe_wire strobeb 0 {strobe_wire}

* REFERENCE
* The bias cell settles at the operating point, so the run starts on its V_ref.
Xbias vbias vref vdet neighbour_vdd 0 tcam_bias

* MATCH LINE
* Decisions 1 to 5: match, match, mismatch, mismatch, match. The line floats
* from the end of each ramp until the next precharge, as a matching line does
* once its charge device is off.
.param high_level = {vref + step} low_level = {vref - step}
.param high_current = {line*high_level/(ramp - edge)} low_current = {line*low_level/(ramp - edge)}
.csparam high_current = {high_current}
.param pre_1 = {first - 0.95n} ramp_1 = {first - 0.5n}
.param pre_2 = {pre_1 + period} ramp_2 = {ramp_1 + period}
.param pre_3 = {pre_2 + period} ramp_3 = {ramp_2 + period}
.param pre_4 = {pre_3 + period} ramp_4 = {ramp_3 + period}
.param pre_5 = {pre_4 + period} ramp_5 = {ramp_4 + period}
Vpre pre 0 pwl(0 0 {pre_1} 0 {pre_1 + edge} {supply} {pre_1 + 0.4n} {supply} {pre_1 + 0.4n + edge} 0
+ {pre_2} 0 {pre_2 + edge} {supply} {pre_2 + 0.4n} {supply} {pre_2 + 0.4n + edge} 0
+ {pre_3} 0 {pre_3 + edge} {supply} {pre_3 + 0.4n} {supply} {pre_3 + 0.4n + edge} 0
+ {pre_4} 0 {pre_4 + edge} {supply} {pre_4 + 0.4n} {supply} {pre_4 + 0.4n + edge} 0
+ {pre_5} 0 {pre_5 + edge} {supply} {pre_5 + 0.4n} {supply} {pre_5 + 0.4n + edge} 0)
Iml 0 ml pwl(0 0 {ramp_1} 0 {ramp_1 + edge} {high_current} {ramp_1 + ramp - edge} {high_current} {ramp_1 + ramp} 0
+ {ramp_2} 0 {ramp_2 + edge} {high_current} {ramp_2 + ramp - edge} {high_current} {ramp_2 + ramp} 0
+ {ramp_3} 0 {ramp_3 + edge} {low_current} {ramp_3 + ramp - edge} {low_current} {ramp_3 + ramp} 0
+ {ramp_4} 0 {ramp_4 + edge} {low_current} {ramp_4 + ramp - edge} {low_current} {ramp_4 + ramp} 0
+ {ramp_5} 0 {ramp_5 + edge} {high_current} {ramp_5 + ramp - edge} {high_current} {ramp_5 + ramp} 0)
Cml ml 0 {line}
Xprecharge ml pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u

* DEVICE UNDER TEST
* Its inputs pass through zero-volt sources that read the charge it kicks out.
Vkick_ml ml_dut ml 0
Vkick_ref vref_dut vref 0
Xcomparator ml_dut vref_dut strobeb match vdd 0 tcam_comparator
Cmatch match 0 2f

* NEIGHBOURS
* The dummy and fifteen mismatching words share V_ref and the strobe.
Vneighbour_high neighbour_high 0 {vref + step}
Vneighbour_low neighbour_low 0 {vref - step}
Xdummy neighbour_high vref strobeb dummy_match neighbour_vdd 0 tcam_comparator
Xword_1 neighbour_low vref strobeb match_1 neighbour_vdd 0 tcam_comparator
Xword_2 neighbour_low vref strobeb match_2 neighbour_vdd 0 tcam_comparator
Xword_3 neighbour_low vref strobeb match_3 neighbour_vdd 0 tcam_comparator
Xword_4 neighbour_low vref strobeb match_4 neighbour_vdd 0 tcam_comparator
Xword_5 neighbour_low vref strobeb match_5 neighbour_vdd 0 tcam_comparator
Xword_6 neighbour_low vref strobeb match_6 neighbour_vdd 0 tcam_comparator
Xword_7 neighbour_low vref strobeb match_7 neighbour_vdd 0 tcam_comparator
Xword_8 neighbour_low vref strobeb match_8 neighbour_vdd 0 tcam_comparator
Xword_9 neighbour_low vref strobeb match_9 neighbour_vdd 0 tcam_comparator
Xword_10 neighbour_low vref strobeb match_10 neighbour_vdd 0 tcam_comparator
Xword_11 neighbour_low vref strobeb match_11 neighbour_vdd 0 tcam_comparator
Xword_12 neighbour_low vref strobeb match_12 neighbour_vdd 0 tcam_comparator
Xword_13 neighbour_low vref strobeb match_13 neighbour_vdd 0 tcam_comparator
Xword_14 neighbour_low vref strobeb match_14 neighbour_vdd 0 tcam_comparator
Xword_15 neighbour_low vref strobeb match_15 neighbour_vdd 0 tcam_comparator
Cdummy_match dummy_match 0 2f
Cmatch_1 match_1 0 2f
Cmatch_2 match_2 0 2f
Cmatch_3 match_3 0 2f
Cmatch_4 match_4 0 2f
Cmatch_5 match_5 0 2f
Cmatch_6 match_6 0 2f
Cmatch_7 match_7 0 2f
Cmatch_8 match_8 0 2f
Cmatch_9 match_9 0 2f
Cmatch_10 match_10 0 2f
Cmatch_11 match_11 0 2f
Cmatch_12 match_12 0 2f
Cmatch_13 match_13 0 2f
Cmatch_14 match_14 0 2f
Cmatch_15 match_15 0 2f

.control
set num_threads=1
option numdgt=7

* LINE LEVELS
* The precharge device's gate kicks the line below ground and the line carries
* more than its own capacitance, so a first run measures each level and a
* second one takes the charge currents that put the line step above or below
* V_ref at each strobe.
let wave = @iml[pwl]
let stop = first + 5*period
tran 5p $&stop
let k = 0
while k < 5
  let ramp_start = first + k*period - 0.5n
  let before = first + k*period - 10p
  meas tran ground find v(ml_dut) at=$&ramp_start
  meas tran level find v(ml_dut) at=$&before
  meas tran reference find v(vref) at=$&before
  let target = reference + step
  if wave[8*k + 5] < high_current*0.99
    let target = reference - step
  end
  let scale = (target - ground)/(level - ground)
  let wave[8*k + 5] = wave[8*k + 5]*scale
  let wave[8*k + 7] = wave[8*k + 7]*scale
  let k = k + 1
end
alter @iml[pwl] = wave
tran 5p $&stop
let supply = v(vdd)[0]
let half = supply/2

* WINDOWS
let start1 = first
let start2 = first + period
let start3 = first + 2*period
let start4 = first + 3*period
let start5 = first + 4*period
let end2 = start2 + period
let end3 = start3 + period
let end4 = start4 + period
let end5 = start5 + period
let sample1 = start1 + low - 10p
let sample2 = start2 + low - 10p
let sample3 = start3 + low - 10p
let sample4 = start4 + low - 10p
let sample5 = start5 + low - 10p
let before2 = start2 - 10p
let before4 = start4 - 10p
let ramp_start = start1 - 0.5n
let ramp_end = ramp_start + ramp

* DECISIONS
meas tran match_1 find v(match) at=$&sample1
meas tran match_2 find v(match) at=$&sample2
meas tran match_3 find v(match) at=$&sample3
meas tran match_4 find v(match) at=$&sample4
meas tran match_5 find v(match) at=$&sample5
meas tran delay_mismatch trig v(strobeb) val=$&half fall=3 targ v(match) val=$&half fall=1 td=$&start3
meas tran delay_match trig v(strobeb) val=$&half fall=5 targ v(match) val=$&half rise=1 td=$&start5
meas tran strobe_fall trig v(strobeb) val=$&supply*0.9 fall=1 targ v(strobeb) val=$&supply*0.1 fall=1

* LINE LEVELS AT THE STROBE
meas tran ml_match find v(ml_dut) at=$&before2
meas tran ml_mismatch find v(ml_dut) at=$&before4
meas tran ref_match find v(vref) at=$&before2
meas tran ref_mismatch find v(vref) at=$&before4
meas tran ml_match_end find v(ml_dut) at=$&sample2
meas tran ml_mismatch_end find v(ml_dut) at=$&sample4
meas tran ref_match_end find v(vref) at=$&sample2
meas tran ref_mismatch_end find v(vref) at=$&sample4

* supply charge per decision, strobe edge to strobe edge
meas tran supply_2 integ i(vvdd) from=$&start2 to=$&end2
meas tran supply_3 integ i(vvdd) from=$&start3 to=$&end3
meas tran supply_4 integ i(vvdd) from=$&start4 to=$&end4
meas tran supply_5 integ i(vvdd) from=$&start5 to=$&end5

* input charge while the comparator evaluates, and over the first ramp
meas tran kick_ref_2 integ i(vkick_ref) from=$&start2 to=$&sample2
meas tran kick_ref_4 integ i(vkick_ref) from=$&start4 to=$&sample4
meas tran kick_ml_2 integ i(vkick_ml) from=$&start2 to=$&sample2
meas tran kick_ml_4 integ i(vkick_ml) from=$&start4 to=$&sample4
meas tran input_charge integ i(vkick_ml) from=$&ramp_start to=$&ramp_end
meas tran input_start find v(ml_dut) at=$&ramp_start
meas tran input_end find v(ml_dut) at=$&ramp_end

let delay_match_ps = 1e12*delay_match
let delay_mismatch_ps = 1e12*delay_mismatch
let strobe_fall_ps = 1e12*strobe_fall
let energy_match_hold = -1e15*supply*supply_2
let energy_mismatch_toggle = -1e15*supply*supply_3
let energy_mismatch_hold = -1e15*supply*supply_4
let energy_match_toggle = -1e15*supply*supply_5
let kick_ref_match = 1e15*kick_ref_2
let kick_ref_mismatch = 1e15*kick_ref_4
let kick_ml_match = 1e15*kick_ml_2
let kick_ml_mismatch = 1e15*kick_ml_4
let input_cap = -1e15*input_charge/(input_end - input_start)
let over_match = 1000*(ml_match - ref_match)
let over_mismatch = 1000*(ml_mismatch - ref_mismatch)
let kick_match = 1000*((ml_match_end - ref_match_end) - (ml_match - ref_match))
let kick_mismatch = 1000*((ml_mismatch_end - ref_mismatch_end) - (ml_mismatch - ref_mismatch))

echo "comparator_match_1_v = $&match_1"
echo "comparator_match_2_v = $&match_2"
echo "comparator_match_3_v = $&match_3"
echo "comparator_match_4_v = $&match_4"
echo "comparator_match_5_v = $&match_5"
echo "comparator_delay_match_ps = $&delay_match_ps"
echo "comparator_delay_mismatch_ps = $&delay_mismatch_ps"
echo "comparator_strobe_fall_ps = $&strobe_fall_ps"
echo "comparator_over_match_mv = $&over_match"
echo "comparator_over_mismatch_mv = $&over_mismatch"
echo "comparator_energy_match_hold_fj = $&energy_match_hold"
echo "comparator_energy_mismatch_hold_fj = $&energy_mismatch_hold"
echo "comparator_energy_match_toggle_fj = $&energy_match_toggle"
echo "comparator_energy_mismatch_toggle_fj = $&energy_mismatch_toggle"
echo "comparator_kick_ref_match_fc = $&kick_ref_match"
echo "comparator_kick_ref_mismatch_fc = $&kick_ref_mismatch"
echo "comparator_kick_ml_match_fc = $&kick_ml_match"
echo "comparator_kick_ml_mismatch_fc = $&kick_ml_mismatch"
echo "comparator_kick_match_mv = $&kick_match"
echo "comparator_kick_mismatch_mv = $&kick_mismatch"
echo "comparator_input_cap_ff = $&input_cap"
.endc

.end
