Seventeen comparators on their match lines and on V_ref from the bias cell, strobed through four searches

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}

.param supply = {vdd}
.param vref = {size.sense.vref}
.param line = {line_ff}f
.param charged = {charged_ff}f
.param strobe_wire = {strobe_wire_ff}f
.param match_level = {match_ratio}*vref mismatch_level = {mismatch_ratio}*vref

* TIMING
* Search k starts when CLK rises at first + (k - 1) period. pre falls release later, a
* current pulse of length ramp then takes each line to its level, and the strobe source
* falls strobe_at after CLK rising. The strobe and pre return after CLK falls.
.param first = 1n period = {size.sense.cycle_ns}n edge = 30p
.param release = 150p ramp = 0.45n strobe_at = 1n decide = {decide_ps}p
.param high = {period/2}
.csparam first = {first}
.csparam period = {period}
.csparam strobe_at = {strobe_at}
.csparam decide = {decide}
.csparam target = {vref}

* SUPPLIES
Vvdd vdd 0 {supply}
Vstrobe_vdd strobe_vdd 0 {supply}

* CLOCK, RELEASE AND STROBE
Vclk clk 0 pulse(0 {supply} {first} {edge} {edge} {high - edge} {period})
Vpre pre 0 pulse({supply} 0 {first + release} {edge} {edge} {high - release + 200p - edge} {period})
Vstrobe strobe_in 0 pulse({supply} 0 {first + strobe_at} {edge} {edge} {high - strobe_at + 100p - edge} {period})
Xstrobe_1n fire strobe_in 0 0 sg13_lv_nmos w={size.detector.fourth_n_w}u l={size.detector.l}u
Xstrobe_1p fire strobe_in strobe_vdd strobe_vdd sg13_lv_pmos w={size.detector.fourth_p_w}u l={size.detector.l}u
Xstrobe_2n strobeb fire 0 0 sg13_lv_nmos w={size.detector.strobe_n_w}u l={size.detector.l}u
Xstrobe_2p strobeb fire strobe_vdd strobe_vdd sg13_lv_pmos w={size.detector.strobe_p_w}u l={size.detector.l}u
Cstrobe_wire strobeb 0 {strobe_wire}

* REFERENCE
* The bias cell starts at its operating point.
Xbias vbias vref vdet vdd 0 tcam_bias

* LINE CHARGE
* Three current waves take the lines to their levels: the dummy matches every search,
* word 1 misses search 3 only, and words 2 to 16 match search 2 only. The control
* section scales the waves to the V_ref of the operating point.
.param match_current = {charged*match_level/(ramp - edge)} mismatch_current = {charged*mismatch_level/(ramp - edge)}
.param start_1 = {first + release + 50p}
.param start_2 = {first + 1*period + release + 50p}
.param start_3 = {first + 2*period + release + 50p}
.param start_4 = {first + 3*period + release + 50p}
Iwave_always 0 wave_always pwl(0 0 {start_1} 0 {start_1 + edge} {match_current} {start_1 + ramp - edge} {match_current} {start_1 + ramp} 0
+ {start_2} 0 {start_2 + edge} {match_current} {start_2 + ramp - edge} {match_current} {start_2 + ramp} 0
+ {start_3} 0 {start_3 + edge} {match_current} {start_3 + ramp - edge} {match_current} {start_3 + ramp} 0
+ {start_4} 0 {start_4 + edge} {match_current} {start_4 + ramp - edge} {match_current} {start_4 + ramp} 0
+ )
Vwave_always wave_always 0 0
Iwave_one 0 wave_one pwl(0 0 {start_1} 0 {start_1 + edge} {match_current} {start_1 + ramp - edge} {match_current} {start_1 + ramp} 0
+ {start_2} 0 {start_2 + edge} {match_current} {start_2 + ramp - edge} {match_current} {start_2 + ramp} 0
+ {start_3} 0 {start_3 + edge} {mismatch_current} {start_3 + ramp - edge} {mismatch_current} {start_3 + ramp} 0
+ {start_4} 0 {start_4 + edge} {match_current} {start_4 + ramp - edge} {match_current} {start_4 + ramp} 0
+ )
Vwave_one wave_one 0 0
Iwave_rest 0 wave_rest pwl(0 0 {start_1} 0 {start_1 + edge} {mismatch_current} {start_1 + ramp - edge} {mismatch_current} {start_1 + ramp} 0
+ {start_2} 0 {start_2 + edge} {match_current} {start_2 + ramp - edge} {match_current} {start_2 + ramp} 0
+ {start_3} 0 {start_3 + edge} {mismatch_current} {start_3 + ramp - edge} {mismatch_current} {start_3 + ramp} 0
+ {start_4} 0 {start_4 + edge} {mismatch_current} {start_4 + ramp - edge} {mismatch_current} {start_4 + ramp} 0
+ )
Vwave_rest wave_rest 0 0

* MATCH LINES
* The extracted line with its precharge device. The comparator brings its own input.
Fcharge_0 0 ml_0 Vwave_always 1
Fcharge_1 0 ml_1 Vwave_one 1
Fcharge_2 0 ml_2 Vwave_rest 1
Fcharge_3 0 ml_3 Vwave_rest 1
Fcharge_4 0 ml_4 Vwave_rest 1
Fcharge_5 0 ml_5 Vwave_rest 1
Fcharge_6 0 ml_6 Vwave_rest 1
Fcharge_7 0 ml_7 Vwave_rest 1
Fcharge_8 0 ml_8 Vwave_rest 1
Fcharge_9 0 ml_9 Vwave_rest 1
Fcharge_10 0 ml_10 Vwave_rest 1
Fcharge_11 0 ml_11 Vwave_rest 1
Fcharge_12 0 ml_12 Vwave_rest 1
Fcharge_13 0 ml_13 Vwave_rest 1
Fcharge_14 0 ml_14 Vwave_rest 1
Fcharge_15 0 ml_15 Vwave_rest 1
Fcharge_16 0 ml_16 Vwave_rest 1
Cml_0 ml_0 0 {line}
Cml_1 ml_1 0 {line}
Cml_2 ml_2 0 {line}
Cml_3 ml_3 0 {line}
Cml_4 ml_4 0 {line}
Cml_5 ml_5 0 {line}
Cml_6 ml_6 0 {line}
Cml_7 ml_7 0 {line}
Cml_8 ml_8 0 {line}
Cml_9 ml_9 0 {line}
Cml_10 ml_10 0 {line}
Cml_11 ml_11 0 {line}
Cml_12 ml_12 0 {line}
Cml_13 ml_13 0 {line}
Cml_14 ml_14 0 {line}
Cml_15 ml_15 0 {line}
Cml_16 ml_16 0 {line}
Xprecharge_0 ml_0 pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u
Xprecharge_1 ml_1 pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u
Xprecharge_2 ml_2 pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u
Xprecharge_3 ml_3 pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u
Xprecharge_4 ml_4 pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u
Xprecharge_5 ml_5 pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u
Xprecharge_6 ml_6 pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u
Xprecharge_7 ml_7 pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u
Xprecharge_8 ml_8 pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u
Xprecharge_9 ml_9 pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u
Xprecharge_10 ml_10 pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u
Xprecharge_11 ml_11 pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u
Xprecharge_12 ml_12 pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u
Xprecharge_13 ml_13 pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u
Xprecharge_14 ml_14 pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u
Xprecharge_15 ml_15 pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u
Xprecharge_16 ml_16 pre 0 0 sg13_lv_nmos w={size.precharge.w}u l={size.precharge.l}u

* COMPARATORS
Xcomparator_0 ml_0 vref strobeb match_0 vdd 0 tcam_comparator
Xcomparator_1 ml_1 vref strobeb match_1 vdd 0 tcam_comparator
Xcomparator_2 ml_2 vref strobeb match_2 vdd 0 tcam_comparator
Xcomparator_3 ml_3 vref strobeb match_3 vdd 0 tcam_comparator
Xcomparator_4 ml_4 vref strobeb match_4 vdd 0 tcam_comparator
Xcomparator_5 ml_5 vref strobeb match_5 vdd 0 tcam_comparator
Xcomparator_6 ml_6 vref strobeb match_6 vdd 0 tcam_comparator
Xcomparator_7 ml_7 vref strobeb match_7 vdd 0 tcam_comparator
Xcomparator_8 ml_8 vref strobeb match_8 vdd 0 tcam_comparator
Xcomparator_9 ml_9 vref strobeb match_9 vdd 0 tcam_comparator
Xcomparator_10 ml_10 vref strobeb match_10 vdd 0 tcam_comparator
Xcomparator_11 ml_11 vref strobeb match_11 vdd 0 tcam_comparator
Xcomparator_12 ml_12 vref strobeb match_12 vdd 0 tcam_comparator
Xcomparator_13 ml_13 vref strobeb match_13 vdd 0 tcam_comparator
Xcomparator_14 ml_14 vref strobeb match_14 vdd 0 tcam_comparator
Xcomparator_15 ml_15 vref strobeb match_15 vdd 0 tcam_comparator
Xcomparator_16 ml_16 vref strobeb match_16 vdd 0 tcam_comparator
Cmatch_0 match_0 0 2f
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
Cmatch_16 match_16 0 2f

.control
set num_threads=1
option numdgt=7

* LEVELS
* The waves were written for the target V_ref, so they are scaled to the one the
* bias cell settles at.
op
let scale = v(vref)/target
let wave = @iwave_always[pwl]
let index = 1
while index < length(wave)
  let wave[index] = wave[index]*scale
  let index = index + 2
end
alter @iwave_always[pwl] = wave
let wave = @iwave_one[pwl]
let index = 1
while index < length(wave)
  let wave[index] = wave[index]*scale
  let index = index + 2
end
alter @iwave_one[pwl] = wave
let wave = @iwave_rest[pwl]
let index = 1
while index < length(wave)
  let wave[index] = wave[index]*scale
  let index = index + 2
end
alter @iwave_rest[pwl] = wave
let stop = first + 4*period
tran 20p $&stop
let supply = v(vdd)[0]
let half = supply/2

* REFERENCE AROUND EACH STROBE
* V_ref and every line are read 10 ps before the strobe source falls and again after
* the comparator's delay from the device table, MATCH at the end of the high phase.

* search 1
let before = first + strobe_at - 10p
let decided = first + strobe_at + decide
let read = first + period/2 - 10p
meas tran ref_before find v(vref) at=$&before
meas tran ref_decided find v(vref) at=$&decided
let kick = 1000*(ref_decided - ref_before)
echo "kick_ref_before_v_1 = $&ref_before"
echo "kick_ref_mv_1 = $&kick"
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran line_before find v(ml_$line) at=$&before
  meas tran line_decided find v(ml_$line) at=$&decided
  meas tran output find v(match_$line) at=$&read
  let level = 1000*(line_before - ref_before)
  let kick = 1000*(line_decided - line_before)
  echo "kick_level_mv_1_$line = $&level"
  echo "kick_ml_mv_1_$line = $&kick"
  echo "kick_match_v_1_$line = $&output"
end

* search 2
let before = first + 1*period + strobe_at - 10p
let decided = first + 1*period + strobe_at + decide
let read = first + 1*period + period/2 - 10p
meas tran ref_before find v(vref) at=$&before
meas tran ref_decided find v(vref) at=$&decided
let kick = 1000*(ref_decided - ref_before)
echo "kick_ref_before_v_2 = $&ref_before"
echo "kick_ref_mv_2 = $&kick"
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran line_before find v(ml_$line) at=$&before
  meas tran line_decided find v(ml_$line) at=$&decided
  meas tran output find v(match_$line) at=$&read
  let level = 1000*(line_before - ref_before)
  let kick = 1000*(line_decided - line_before)
  echo "kick_level_mv_2_$line = $&level"
  echo "kick_ml_mv_2_$line = $&kick"
  echo "kick_match_v_2_$line = $&output"
end

* search 3
let before = first + 2*period + strobe_at - 10p
let decided = first + 2*period + strobe_at + decide
let read = first + 2*period + period/2 - 10p
meas tran ref_before find v(vref) at=$&before
meas tran ref_decided find v(vref) at=$&decided
let kick = 1000*(ref_decided - ref_before)
echo "kick_ref_before_v_3 = $&ref_before"
echo "kick_ref_mv_3 = $&kick"
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran line_before find v(ml_$line) at=$&before
  meas tran line_decided find v(ml_$line) at=$&decided
  meas tran output find v(match_$line) at=$&read
  let level = 1000*(line_before - ref_before)
  let kick = 1000*(line_decided - line_before)
  echo "kick_level_mv_3_$line = $&level"
  echo "kick_ml_mv_3_$line = $&kick"
  echo "kick_match_v_3_$line = $&output"
end

* search 4
let before = first + 3*period + strobe_at - 10p
let decided = first + 3*period + strobe_at + decide
let read = first + 3*period + period/2 - 10p
meas tran ref_before find v(vref) at=$&before
meas tran ref_decided find v(vref) at=$&decided
let kick = 1000*(ref_decided - ref_before)
echo "kick_ref_before_v_4 = $&ref_before"
echo "kick_ref_mv_4 = $&kick"
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran line_before find v(ml_$line) at=$&before
  meas tran line_decided find v(ml_$line) at=$&decided
  meas tran output find v(match_$line) at=$&read
  let level = 1000*(line_before - ref_before)
  let kick = 1000*(line_decided - line_before)
  echo "kick_level_mv_4_$line = $&level"
  echo "kick_ml_mv_4_$line = $&kick"
  echo "kick_match_v_4_$line = $&output"
end

* MATCH EDGES WHILE CLK IS LOW
* Every sample step where MATCH crosses half the supply is an edge, and one taken while
* CLK is below half the supply (before the first rising edge included) is early.
let count = length(time)
let low = v(clk)[1,count-1] lt half
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let above = v(match_$line) gt half
  let edges = abs(above[1,count-1] - above[0,count-2])
  let early = mean(edges*low)*(count - 1)
  let total = mean(edges)*(count - 1)
  echo "kick_early_edges_$line = $&early"
  echo "kick_edges_$line = $&total"
end
.endc

.end
