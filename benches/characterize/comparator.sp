Match-line comparator, StrongARM latch with pMOS inputs, NOR hold latch and output buffer

.lib cornerMOSlv.lib mos_tt
.temp {temp}

.param supply = {vdd}
.param vref = {vref}
.param step = 20m

* SIZES
.param input_w = {comparator.input_w}
.param input_l = {comparator.input_l}
.param tail_w = {comparator.tail_w}
.param latch_n_w = {comparator.latch_n_w}
.param latch_p_w = {comparator.latch_p_w}
.param reset_w = {comparator.reset_w}
.param hold_n_w = {comparator.hold_n_w}
.param hold_p_w = {comparator.hold_p_w}
.param buffer_n_w = {comparator.latch_buffer_n_w}
.param buffer_p_w = {comparator.latch_buffer_p_w}
.param length = {comparator.l}

* COMPARATOR
* OUTA rises when ML is below VREF (mismatch) and OUTB when it is above (match).
* Both are held low while STROBE_B is high.
.subckt comparator ml vref strobe_b match vdd vss
Xtail tail strobe_b vdd vdd sg13_lv_pmos w={tail_w} l={length}
Xinput_ml da ml tail vdd sg13_lv_pmos w={input_w} l={input_l}
Xinput_ref db vref tail vdd sg13_lv_pmos w={input_w} l={input_l}
Xlatch_pa outa outb da vdd sg13_lv_pmos w={latch_p_w} l={length}
Xlatch_pb outb outa db vdd sg13_lv_pmos w={latch_p_w} l={length}
Xlatch_na outa outb vss vss sg13_lv_nmos w={latch_n_w} l={length}
Xlatch_nb outb outa vss vss sg13_lv_nmos w={latch_n_w} l={length}
Xreset_oa outa strobe_b vss vss sg13_lv_nmos w={reset_w} l={length}
Xreset_ob outb strobe_b vss vss sg13_lv_nmos w={reset_w} l={length}
Xreset_da da strobe_b vss vss sg13_lv_nmos w={reset_w} l={length}
Xreset_db db strobe_b vss vss sg13_lv_nmos w={reset_w} l={length}

* hold latch, set by OUTB and reset by OUTA
Xhold_nq q outa vss vss sg13_lv_nmos w={hold_n_w} l={length}
Xhold_nqb q qb vss vss sg13_lv_nmos w={hold_n_w} l={length}
Xhold_pq1 hq outa vdd vdd sg13_lv_pmos w={hold_p_w} l={length}
Xhold_pq2 q qb hq vdd sg13_lv_pmos w={hold_p_w} l={length}
Xhold_nb qb outb vss vss sg13_lv_nmos w={hold_n_w} l={length}
Xhold_nbq qb q vss vss sg13_lv_nmos w={hold_n_w} l={length}
Xhold_pb1 hqb outb vdd vdd sg13_lv_pmos w={hold_p_w} l={length}
Xhold_pb2 qb q hqb vdd sg13_lv_pmos w={hold_p_w} l={length}

* output buffer
Xbuffer_n match qb vss vss sg13_lv_nmos w={buffer_n_w} l={length}
Xbuffer_p match qb vdd vdd sg13_lv_pmos w={buffer_p_w} l={length}
.ends

* DEVICE UNDER TEST
Xcomparator ml vref strobe_b match vdd 0 comparator
Cload match 0 2f

* SUPPLY, REFERENCE AND STROBE
* Decision k starts when STROBE_B falls at first + (k - 1) period and ends when
* it rises again after high.
* The first strobe waits 1.2 ns: at ff_hot one at 0.6 ns decided a match as a mismatch,
* since the latch had not yet left the state it starts in.
.param first = 1.2n period = 2n high = 1.4n edge = 30p
.csparam first = {first}
.csparam period = {period}
.csparam high = {high}
Vvdd vdd 0 {supply}
Vvref vref 0 {vref}
Vstrobe strobe_b 0 pulse({supply} 0 {first} {edge} {edge} {high - edge} {period})

* MATCH LINE
* The line rises from ground to the first level in reset and steps halfway
* through a reset phase. Decisions 1 to 5: match, match, mismatch, mismatch, match.
.param step_3 = {first + 2*period - (period - high)/2}
.param step_5 = {first + 4*period - (period - high)/2}
Vml ml 0 pwl(0 0 0.1n 0 0.3n {vref + step} {step_3} {vref + step} {step_3 + 20p} {vref - step}
+ {step_5} {vref - step} {step_5 + 20p} {vref + step})

* BIAS POINTS OF THE OFFSET TERMS
* Each pair is taken where it first sets the decision: the input pair at the
* start (tail on, drains at reset), the latch pMOS as the outputs leave reset
* (gates and drains low, sources fed by the input pair) and the latch nMOS at
* the balance point, where every output sits at its own gate voltage. The
* copies have a supply of their own, outside the measured energy.
Vbias_vdd bias_vdd 0 {supply}
Xstart_tail start_tail 0 bias_vdd bias_vdd sg13_lv_pmos w={tail_w} l={length}
Xstart_a 0 vref start_tail bias_vdd sg13_lv_pmos w={input_w} l={input_l}
Xstart_b 0 vref start_tail bias_vdd sg13_lv_pmos w={input_w} l={input_l}

Xrise_tail rise_tail 0 bias_vdd bias_vdd sg13_lv_pmos w={tail_w} l={length}
Xrise_input_a rise_da vref rise_tail bias_vdd sg13_lv_pmos w={input_w} l={input_l}
Xrise_input_b rise_db vref rise_tail bias_vdd sg13_lv_pmos w={input_w} l={input_l}
Xrise_latch_pa 0 0 rise_da bias_vdd sg13_lv_pmos w={latch_p_w} l={length}
Xrise_latch_pb 0 0 rise_db bias_vdd sg13_lv_pmos w={latch_p_w} l={length}

Xbalance_tail balance_tail 0 bias_vdd bias_vdd sg13_lv_pmos w={tail_w} l={length}
Xbalance_input_a balance_da vref balance_tail bias_vdd sg13_lv_pmos w={input_w} l={input_l}
Xbalance_input_b balance_db vref balance_tail bias_vdd sg13_lv_pmos w={input_w} l={input_l}
Xbalance_latch_pa balance_oa balance_oa balance_da bias_vdd sg13_lv_pmos w={latch_p_w} l={length}
Xbalance_latch_pb balance_ob balance_ob balance_db bias_vdd sg13_lv_pmos w={latch_p_w} l={length}
Xbalance_latch_na balance_oa balance_oa 0 0 sg13_lv_nmos w={latch_n_w} l={length}
Xbalance_latch_nb balance_ob balance_ob 0 0 sg13_lv_nmos w={latch_n_w} l={length}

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
meas tran delay_mismatch trig v(strobe_b) val=$&half fall=3 targ v(match) val=$&half fall=1 td=$&start3
meas tran delay_match trig v(strobe_b) val=$&half fall=5 targ v(match) val=$&half rise=1 td=$&start5

* supply charge per decision, strobe edge to strobe edge
meas tran supply_2 integ i(vvdd) from=$&start2 to=$&end2
meas tran supply_3 integ i(vvdd) from=$&start3 to=$&end3
meas tran supply_4 integ i(vvdd) from=$&start4 to=$&end4
meas tran supply_5 integ i(vvdd) from=$&start5 to=$&end5

* input charge while the strobe is high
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
