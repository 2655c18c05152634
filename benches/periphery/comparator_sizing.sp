Match-line comparator of one trial sizing, line held a fixed step from V_ref, energy, delay, kickback and offset bias points

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}

.param supply = {vdd}
.param vref = {size.sense.vref}
.param step = {step_mv}m

* DEVICE UNDER TEST
* OUTA rises when ML is below VREF (mismatch) and OUTB when it is above (match).
Xcomparator ml vref strobeb match vdd 0 tcam_comparator
Cload match 0 2f

* SUPPLY, REFERENCE AND STROBE
* Decision k starts when STROBEB falls at first + (k - 1) period and ends when
* it rises again after high. The first strobe waits 1.2 ns so that the latch
* has left the state it starts in at every corner.
.param first = 1.2n period = 2n high = 1.4n edge = 30p
.csparam first = {first}
.csparam period = {period}
.csparam high = {high}
Vvdd vdd 0 {supply}
Vvref vref 0 {vref}
Vstrobe strobeb 0 pulse({supply} 0 {first} {edge} {edge} {high - edge} {period})

* MATCH LINE
* The line rises from ground to the first level in reset and steps halfway
* through a reset phase. Decisions 1 to 5: match, match, mismatch, mismatch, match.
.param step_3 = {first + 2*period - (period - high)/2}
.param step_5 = {first + 4*period - (period - high)/2}
Vml ml 0 pwl(0 0 0.1n 0 0.3n {vref + step} {step_3} {vref + step} {step_3 + 20p} {vref - step}
+ {step_5} {vref - step} {step_5 + 20p} {vref + step})

* BIAS POINTS OF THE OFFSET TERMS
* The same points as the device table's comparator deck: the input pair at the
* start of a decision, the latch pMOS as the outputs leave reset and the latch
* nMOS at the balance point. The copies have a supply of their own.
Vbias_vdd bias_vdd 0 {supply}
Xstart_tail start_tail 0 bias_vdd bias_vdd sg13_lv_pmos w={size.comparator.tail_w}u l={size.comparator.l}u
Xstart_a 0 vref start_tail bias_vdd sg13_lv_pmos w={size.comparator.input_w}u l={size.comparator.input_l}u
Xstart_b 0 vref start_tail bias_vdd sg13_lv_pmos w={size.comparator.input_w}u l={size.comparator.input_l}u

Xrise_tail rise_tail 0 bias_vdd bias_vdd sg13_lv_pmos w={size.comparator.tail_w}u l={size.comparator.l}u
Xrise_input_a rise_da vref rise_tail bias_vdd sg13_lv_pmos w={size.comparator.input_w}u l={size.comparator.input_l}u
Xrise_input_b rise_db vref rise_tail bias_vdd sg13_lv_pmos w={size.comparator.input_w}u l={size.comparator.input_l}u
Xrise_latch_pa 0 0 rise_da bias_vdd sg13_lv_pmos w={size.comparator.latch_p_w}u l={size.comparator.l}u
Xrise_latch_pb 0 0 rise_db bias_vdd sg13_lv_pmos w={size.comparator.latch_p_w}u l={size.comparator.l}u

Xbalance_tail balance_tail 0 bias_vdd bias_vdd sg13_lv_pmos w={size.comparator.tail_w}u l={size.comparator.l}u
Xbalance_input_a balance_da vref balance_tail bias_vdd sg13_lv_pmos w={size.comparator.input_w}u l={size.comparator.input_l}u
Xbalance_input_b balance_db vref balance_tail bias_vdd sg13_lv_pmos w={size.comparator.input_w}u l={size.comparator.input_l}u
Xbalance_latch_pa balance_oa balance_oa balance_da bias_vdd sg13_lv_pmos w={size.comparator.latch_p_w}u l={size.comparator.l}u
Xbalance_latch_pb balance_ob balance_ob balance_db bias_vdd sg13_lv_pmos w={size.comparator.latch_p_w}u l={size.comparator.l}u
Xbalance_latch_na balance_oa balance_oa 0 0 sg13_lv_nmos w={size.comparator.latch_n_w}u l={size.comparator.l}u
Xbalance_latch_nb balance_ob balance_ob 0 0 sg13_lv_nmos w={size.comparator.latch_n_w}u l={size.comparator.l}u

.control
set num_threads=1
option numdgt=7

* OFFSET BIAS
op
let input_gm = @n.xstart_a.nsg13_lv_pmos[gm]
let input_gm_over_id = input_gm/abs(@n.xstart_a.nsg13_lv_pmos[ids])
let latch_n_gm_ratio = @n.xbalance_latch_na.nsg13_lv_nmos[gm]/input_gm
let latch_p_gm_ratio = @n.xrise_latch_pa.nsg13_lv_pmos[gm]/input_gm
echo "comparator_input_gm_over_id = $&input_gm_over_id"
echo "comparator_latch_n_gm_ratio = $&latch_n_gm_ratio"
echo "comparator_latch_p_gm_ratio = $&latch_p_gm_ratio"

* DECISIONS
let stop = first + 5*period
tran 2p $&stop
let supply = v(vdd)[0]
let half = supply/2
let start2 = first + period
let start3 = first + 2*period
let start4 = first + 3*period
let start5 = first + 4*period
let sample1 = first + high - 10p
let sample2 = start2 + high - 10p
let sample3 = start3 + high - 10p
let sample4 = start4 + high - 10p
let sample5 = start5 + high - 10p
let end2 = start2 + period
let end3 = start3 + period
let end4 = start4 + period
let end5 = start5 + period
let high2 = start2 + high
let high4 = start4 + high
let reset2 = high2 + (period - high)/2 - 10p
let reset4 = high4 + (period - high)/2 - 10p
meas tran match_1 find v(match) at=$&sample1
meas tran match_2 find v(match) at=$&sample2
meas tran match_3 find v(match) at=$&sample3
meas tran match_4 find v(match) at=$&sample4
meas tran match_5 find v(match) at=$&sample5
meas tran delay_mismatch trig v(strobeb) val=$&half fall=3 targ v(match) val=$&half fall=1 td=$&start3
meas tran delay_match trig v(strobeb) val=$&half fall=5 targ v(match) val=$&half rise=1 td=$&start5

* supply charge per decision, strobe edge to strobe edge
meas tran supply_2 integ i(vvdd) from=$&start2 to=$&end2
meas tran supply_3 integ i(vvdd) from=$&start3 to=$&end3
meas tran supply_4 integ i(vvdd) from=$&start4 to=$&end4
meas tran supply_5 integ i(vvdd) from=$&start5 to=$&end5

* input charge while STROBEB is low
meas tran kick_ref_2 integ i(vvref) from=$&start2 to=$&high2
meas tran kick_ref_4 integ i(vvref) from=$&start4 to=$&high4
meas tran kick_ml_2 integ i(vml) from=$&start2 to=$&high2
meas tran kick_ml_4 integ i(vml) from=$&start4 to=$&high4

* strobe charge on the reset edge, match-line charge over the first rise
meas tran strobe_2 integ i(vstrobe) from=$&high2 to=$&reset2
meas tran strobe_4 integ i(vstrobe) from=$&high4 to=$&reset4
meas tran input_rise integ i(vml) from=0.05n to=0.55n

let delay_match_ps = 1e12*delay_match
let delay_mismatch_ps = 1e12*delay_mismatch
let energy_match_hold = -1e15*supply*supply_2
let energy_mismatch_toggle = -1e15*supply*supply_3
let energy_mismatch_hold = -1e15*supply*supply_4
let energy_match_toggle = -1e15*supply*supply_5
let kick_ref_match = 1e15*kick_ref_2
let kick_ref_mismatch = 1e15*kick_ref_4
let kick_ml_match = 1e15*kick_ml_2
let kick_ml_mismatch = 1e15*kick_ml_4
let strobe_cap = -1e15*(strobe_2 + strobe_4)/(2*supply)
let input_cap = -1e15*input_rise/vecmax(v(ml))

echo "comparator_match_1_v = $&match_1"
echo "comparator_match_2_v = $&match_2"
echo "comparator_match_3_v = $&match_3"
echo "comparator_match_4_v = $&match_4"
echo "comparator_match_5_v = $&match_5"
echo "comparator_delay_match_ps = $&delay_match_ps"
echo "comparator_delay_mismatch_ps = $&delay_mismatch_ps"
echo "comparator_energy_match_hold_fj = $&energy_match_hold"
echo "comparator_energy_mismatch_hold_fj = $&energy_mismatch_hold"
echo "comparator_energy_match_toggle_fj = $&energy_match_toggle"
echo "comparator_energy_mismatch_toggle_fj = $&energy_mismatch_toggle"
echo "comparator_kick_ref_match_fc = $&kick_ref_match"
echo "comparator_kick_ref_mismatch_fc = $&kick_ref_mismatch"
echo "comparator_kick_ml_match_fc = $&kick_ml_match"
echo "comparator_kick_ml_mismatch_fc = $&kick_ml_mismatch"
echo "comparator_strobe_cap_ff = $&strobe_cap"
echo "comparator_input_cap_ff = $&input_cap"
.endc

.end
