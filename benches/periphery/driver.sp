Search-line driver with one latch per column, on its two search lines of 16 words

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}

.param period = {period_ns}n
.param first = {first_ns}n
.param input = {input_ps}p
.param hold = {hold_ps}p
.param turn = {turn_ps}p
.param last = {last_ps}p
.param edge = 30p
.func low(k) {first + (k - 1)*period + input}
.func high(k) {first + (k - 0.5)*period}

* SUPPLY
Vdrive vdd_drive 0 {vdd}

* CLOCK
* CLK is high until its first falling edge and falls once a period after that.
Vclk clk_source 0 pulse({vdd} 0 {first - edge/2} {edge} {edge} {period/2 - edge} {period})
Vclk_meter clk_source clk 0

* SEARCH AND MASK
* One word per cycle for cycles 1 to 10, changed 'input' after CLK falls: masked, 0, 1,
* 1, 0, masked, masked with search 1, 1, masked, masked. So the column is unmasked,
* changes 0 to 1, keeps its bit, changes 1 to 0, is masked, toggles its search bit
* under the mask, and is unmasked and masked again with search 1.
* In the high phases of cycles 10 to 14 the inputs go to another word, back and to
* that word again, which then stays into the next cycle. The words alternate
* between 1, 0 and masked, so that every line is held high and held low against an
* input word that would drive it the other way.
Vsearch search_source 0 pwl(0 0 {low(3)} 0 {low(3) + edge} {vdd} {low(5)} {vdd} {low(5) + edge} 0
+ {low(7)} 0 {low(7) + edge} {vdd} {low(10)} {vdd} {low(10) + edge} 0
+ {high(10) + hold} 0 {high(10) + hold + edge} {vdd} {high(10) + turn} {vdd} {high(10) + turn + edge} 0
+ {high(10) + last} 0 {high(10) + last + edge} {vdd}
+ {high(11) + hold} {vdd} {high(11) + hold + edge} 0 {high(11) + turn} 0 {high(11) + turn + edge} {vdd}
+ {high(11) + last} {vdd} {high(11) + last + edge} 0
+ {high(12) + hold} 0 {high(12) + hold + edge} {vdd} {high(12) + turn} {vdd} {high(12) + turn + edge} 0
+ {high(12) + last} 0 {high(12) + last + edge} {vdd}
+ {high(13) + hold} {vdd} {high(13) + hold + edge} 0 {high(13) + turn} 0 {high(13) + turn + edge} {vdd}
+ {high(13) + last} {vdd} {high(13) + last + edge} 0)
Vmask mask_source 0 pwl(0 {vdd} {low(2)} {vdd} {low(2) + edge} 0 {low(6)} 0 {low(6) + edge} {vdd}
+ {low(8)} {vdd} {low(8) + edge} 0 {low(9)} 0 {low(9) + edge} {vdd}
+ {high(10) + hold} {vdd} {high(10) + hold + edge} 0 {high(10) + turn} 0 {high(10) + turn + edge} {vdd}
+ {high(10) + last} {vdd} {high(10) + last + edge} 0
+ {high(13) + hold} 0 {high(13) + hold + edge} {vdd} {high(13) + turn} {vdd} {high(13) + turn + edge} 0
+ {high(13) + last} 0 {high(13) + last + edge} {vdd}
+ {high(14) + hold} {vdd} {high(14) + hold + edge} 0 {high(14) + turn} 0 {high(14) + turn + edge} {vdd}
+ {high(14) + last} {vdd} {high(14) + last + edge} 0)
Vsearch_meter search_source search 0
Vmask_meter mask_source mask 0

* SEARCH LINES
* Sixteen words of Metal2 between the driver and the far end, each the word's
* share of the extracted rising-line capacitance.
.subckt search_line near far
Rword_1 near word_1 {word_ohm}
Cword_1 word_1 0 {word_ff}f
Rword_2 word_1 word_2 {word_ohm}
Cword_2 word_2 0 {word_ff}f
Rword_3 word_2 word_3 {word_ohm}
Cword_3 word_3 0 {word_ff}f
Rword_4 word_3 word_4 {word_ohm}
Cword_4 word_4 0 {word_ff}f
Rword_5 word_4 word_5 {word_ohm}
Cword_5 word_5 0 {word_ff}f
Rword_6 word_5 word_6 {word_ohm}
Cword_6 word_6 0 {word_ff}f
Rword_7 word_6 word_7 {word_ohm}
Cword_7 word_7 0 {word_ff}f
Rword_8 word_7 word_8 {word_ohm}
Cword_8 word_8 0 {word_ff}f
Rword_9 word_8 word_9 {word_ohm}
Cword_9 word_9 0 {word_ff}f
Rword_10 word_9 word_10 {word_ohm}
Cword_10 word_10 0 {word_ff}f
Rword_11 word_10 word_11 {word_ohm}
Cword_11 word_11 0 {word_ff}f
Rword_12 word_11 word_12 {word_ohm}
Cword_12 word_12 0 {word_ff}f
Rword_13 word_12 word_13 {word_ohm}
Cword_13 word_13 0 {word_ff}f
Rword_14 word_13 word_14 {word_ohm}
Cword_14 word_14 0 {word_ff}f
Rword_15 word_14 word_15 {word_ohm}
Cword_15 word_15 0 {word_ff}f
Rword_16 word_15 far {word_ohm}
Cword_16 far 0 {word_ff}f
.ends

* DRIVER UNDER TEST
Xdriver search mask clk sl slb vdd_drive 0 tcam_sl_driver
Xsl sl sl_far search_line
Xslb slb slb_far search_line

.control
set num_threads=1
tran 10p {stop_ns}n
let half = 0.5*{vdd}
let rail_high = 0.9*{vdd}
let rail_low = 0.1*{vdd}

* SETTLING
* From the SEARCH or MASK edge to the far end within a tenth of the supply of its new rail
meas tran slb_rise_unmask trig v(mask) val=$&half fall=1 td={fall_2}n targ v(slb_far) val=$&rail_high rise=1 td={fall_2}n
meas tran sl_rise_up trig v(search) val=$&half rise=1 td={fall_3}n targ v(sl_far) val=$&rail_high rise=1 td={fall_3}n
meas tran slb_fall_up trig v(search) val=$&half rise=1 td={fall_3}n targ v(slb_far) val=$&rail_low fall=1 td={fall_3}n
meas tran slb_rise_down trig v(search) val=$&half fall=1 td={fall_5}n targ v(slb_far) val=$&rail_high rise=1 td={fall_5}n
meas tran sl_fall_down trig v(search) val=$&half fall=1 td={fall_5}n targ v(sl_far) val=$&rail_low fall=1 td={fall_5}n
meas tran slb_fall_mask trig v(mask) val=$&half rise=1 td={fall_6}n targ v(slb_far) val=$&rail_low fall=1 td={fall_6}n
meas tran sl_rise_unmask trig v(mask) val=$&half fall=1 td={fall_8}n targ v(sl_far) val=$&rail_high rise=1 td={fall_8}n
meas tran sl_fall_mask trig v(mask) val=$&half rise=1 td={fall_9}n targ v(sl_far) val=$&rail_low fall=1 td={fall_9}n

* STAGES
* From the same edges to the line's drive node at half supply, the input of its output stage
meas tran slb_rise_unmask_stage trig v(mask) val=$&half fall=1 td={fall_2}n targ v(xdriver.slb_drive) val=$&half fall=1 td={fall_2}n
meas tran sl_rise_up_stage trig v(search) val=$&half rise=1 td={fall_3}n targ v(xdriver.sl_drive) val=$&half fall=1 td={fall_3}n
meas tran slb_fall_up_stage trig v(search) val=$&half rise=1 td={fall_3}n targ v(xdriver.slb_drive) val=$&half rise=1 td={fall_3}n
meas tran slb_rise_down_stage trig v(search) val=$&half fall=1 td={fall_5}n targ v(xdriver.slb_drive) val=$&half fall=1 td={fall_5}n
meas tran sl_fall_down_stage trig v(search) val=$&half fall=1 td={fall_5}n targ v(xdriver.sl_drive) val=$&half rise=1 td={fall_5}n
meas tran slb_fall_mask_stage trig v(mask) val=$&half rise=1 td={fall_6}n targ v(xdriver.slb_drive) val=$&half rise=1 td={fall_6}n
meas tran sl_rise_unmask_stage trig v(mask) val=$&half fall=1 td={fall_8}n targ v(xdriver.sl_drive) val=$&half fall=1 td={fall_8}n
meas tran sl_fall_mask_stage trig v(mask) val=$&half rise=1 td={fall_9}n targ v(xdriver.sl_drive) val=$&half rise=1 td={fall_9}n

* LEVELS
* Far ends just before CLK rises in every cycle
meas tran sl_1 find v(sl_far) at={level_1}n
meas tran slb_1 find v(slb_far) at={level_1}n
meas tran sl_2 find v(sl_far) at={level_2}n
meas tran slb_2 find v(slb_far) at={level_2}n
meas tran sl_3 find v(sl_far) at={level_3}n
meas tran slb_3 find v(slb_far) at={level_3}n
meas tran sl_4 find v(sl_far) at={level_4}n
meas tran slb_4 find v(slb_far) at={level_4}n
meas tran sl_5 find v(sl_far) at={level_5}n
meas tran slb_5 find v(slb_far) at={level_5}n
meas tran sl_6 find v(sl_far) at={level_6}n
meas tran slb_6 find v(slb_far) at={level_6}n
meas tran sl_7 find v(sl_far) at={level_7}n
meas tran slb_7 find v(slb_far) at={level_7}n
meas tran sl_8 find v(sl_far) at={level_8}n
meas tran slb_8 find v(slb_far) at={level_8}n
meas tran sl_9 find v(sl_far) at={level_9}n
meas tran slb_9 find v(slb_far) at={level_9}n
meas tran sl_10 find v(sl_far) at={level_10}n
meas tran slb_10 find v(slb_far) at={level_10}n
meas tran sl_11 find v(sl_far) at={level_11}n
meas tran slb_11 find v(slb_far) at={level_11}n
meas tran sl_12 find v(sl_far) at={level_12}n
meas tran slb_12 find v(slb_far) at={level_12}n
meas tran sl_13 find v(sl_far) at={level_13}n
meas tran slb_13 find v(slb_far) at={level_13}n
meas tran sl_14 find v(sl_far) at={level_14}n
meas tran slb_14 find v(slb_far) at={level_14}n
meas tran sl_15 find v(sl_far) at={level_15}n
meas tran slb_15 find v(slb_far) at={level_15}n

* HOLD
* Far ends over the high phases in which the inputs toggle
meas tran hold_10_sl_max max v(sl_far) from={rise_10}n to={fall_11}n
meas tran hold_10_sl_min min v(sl_far) from={rise_10}n to={fall_11}n
meas tran hold_10_slb_max max v(slb_far) from={rise_10}n to={fall_11}n
meas tran hold_10_slb_min min v(slb_far) from={rise_10}n to={fall_11}n
meas tran hold_11_sl_max max v(sl_far) from={rise_11}n to={fall_12}n
meas tran hold_11_sl_min min v(sl_far) from={rise_11}n to={fall_12}n
meas tran hold_11_slb_max max v(slb_far) from={rise_11}n to={fall_12}n
meas tran hold_11_slb_min min v(slb_far) from={rise_11}n to={fall_12}n
meas tran hold_12_sl_max max v(sl_far) from={rise_12}n to={fall_13}n
meas tran hold_12_sl_min min v(sl_far) from={rise_12}n to={fall_13}n
meas tran hold_12_slb_max max v(slb_far) from={rise_12}n to={fall_13}n
meas tran hold_12_slb_min min v(slb_far) from={rise_12}n to={fall_13}n
meas tran hold_13_sl_max max v(sl_far) from={rise_13}n to={fall_14}n
meas tran hold_13_sl_min min v(sl_far) from={rise_13}n to={fall_14}n
meas tran hold_13_slb_max max v(slb_far) from={rise_13}n to={fall_14}n
meas tran hold_13_slb_min min v(slb_far) from={rise_13}n to={fall_14}n
meas tran hold_14_sl_max max v(sl_far) from={rise_14}n to={fall_15}n
meas tran hold_14_sl_min min v(sl_far) from={rise_14}n to={fall_15}n
meas tran hold_14_slb_max max v(slb_far) from={rise_14}n to={fall_15}n
meas tran hold_14_slb_min min v(slb_far) from={rise_14}n to={fall_15}n

* SUPPLY CHARGE
* Cycles 2 to 9, each from just after its CLK falling edge to just after the next,
* so that a window holds one rising and one falling clock edge
meas tran q_2 integ i(vdrive) from={window_2}n to={window_3}n
meas tran q_3 integ i(vdrive) from={window_3}n to={window_4}n
meas tran q_4 integ i(vdrive) from={window_4}n to={window_5}n
meas tran q_5 integ i(vdrive) from={window_5}n to={window_6}n
meas tran q_6 integ i(vdrive) from={window_6}n to={window_7}n
meas tran q_7 integ i(vdrive) from={window_7}n to={window_8}n
meas tran q_8 integ i(vdrive) from={window_8}n to={window_9}n
meas tran q_9 integ i(vdrive) from={window_9}n to={window_10}n

* INPUT CHARGE
* Taken by CLK rising in the cycle of the kept bit, by SEARCH rising in cycle 3 and by MASK rising in cycle 6
meas tran q_clk integ i(vclk_meter) from={clk_from}n to={clk_to}n
meas tran q_search integ i(vsearch_meter) from={search_from}n to={search_to}n
meas tran q_mask integ i(vmask_meter) from={mask_from}n to={mask_to}n

* RESULTS
* A source current is positive into its plus node, so the supply's charge is minus its integral.
let slb_rise_unmask_ps = 1e12*slb_rise_unmask
let sl_rise_up_ps = 1e12*sl_rise_up
let slb_fall_up_ps = 1e12*slb_fall_up
let slb_rise_down_ps = 1e12*slb_rise_down
let sl_fall_down_ps = 1e12*sl_fall_down
let slb_fall_mask_ps = 1e12*slb_fall_mask
let sl_rise_unmask_ps = 1e12*sl_rise_unmask
let sl_fall_mask_ps = 1e12*sl_fall_mask
let slb_rise_unmask_stage_ps = 1e12*slb_rise_unmask_stage
let sl_rise_up_stage_ps = 1e12*sl_rise_up_stage
let slb_fall_up_stage_ps = 1e12*slb_fall_up_stage
let slb_rise_down_stage_ps = 1e12*slb_rise_down_stage
let sl_fall_down_stage_ps = 1e12*sl_fall_down_stage
let slb_fall_mask_stage_ps = 1e12*slb_fall_mask_stage
let sl_rise_unmask_stage_ps = 1e12*sl_rise_unmask_stage
let sl_fall_mask_stage_ps = 1e12*sl_fall_mask_stage
let energy_2 = -1e15*{vdd}*q_2
let energy_3 = -1e15*{vdd}*q_3
let energy_4 = -1e15*{vdd}*q_4
let energy_5 = -1e15*{vdd}*q_5
let energy_6 = -1e15*{vdd}*q_6
let energy_7 = -1e15*{vdd}*q_7
let energy_8 = -1e15*{vdd}*q_8
let energy_9 = -1e15*{vdd}*q_9
let clk_ff = 1e15*q_clk/{vdd}
let search_ff = 1e15*q_search/{vdd}
let mask_ff = 1e15*q_mask/{vdd}
echo "driver_slb_rise_unmask_ps = $&slb_rise_unmask_ps"
echo "driver_sl_rise_up_ps = $&sl_rise_up_ps"
echo "driver_slb_fall_up_ps = $&slb_fall_up_ps"
echo "driver_slb_rise_down_ps = $&slb_rise_down_ps"
echo "driver_sl_fall_down_ps = $&sl_fall_down_ps"
echo "driver_slb_fall_mask_ps = $&slb_fall_mask_ps"
echo "driver_sl_rise_unmask_ps = $&sl_rise_unmask_ps"
echo "driver_sl_fall_mask_ps = $&sl_fall_mask_ps"
echo "driver_slb_rise_unmask_stage_ps = $&slb_rise_unmask_stage_ps"
echo "driver_sl_rise_up_stage_ps = $&sl_rise_up_stage_ps"
echo "driver_slb_fall_up_stage_ps = $&slb_fall_up_stage_ps"
echo "driver_slb_rise_down_stage_ps = $&slb_rise_down_stage_ps"
echo "driver_sl_fall_down_stage_ps = $&sl_fall_down_stage_ps"
echo "driver_slb_fall_mask_stage_ps = $&slb_fall_mask_stage_ps"
echo "driver_sl_rise_unmask_stage_ps = $&sl_rise_unmask_stage_ps"
echo "driver_sl_fall_mask_stage_ps = $&sl_fall_mask_stage_ps"
echo "driver_sl_1_v = $&sl_1"
echo "driver_slb_1_v = $&slb_1"
echo "driver_sl_2_v = $&sl_2"
echo "driver_slb_2_v = $&slb_2"
echo "driver_sl_3_v = $&sl_3"
echo "driver_slb_3_v = $&slb_3"
echo "driver_sl_4_v = $&sl_4"
echo "driver_slb_4_v = $&slb_4"
echo "driver_sl_5_v = $&sl_5"
echo "driver_slb_5_v = $&slb_5"
echo "driver_sl_6_v = $&sl_6"
echo "driver_slb_6_v = $&slb_6"
echo "driver_sl_7_v = $&sl_7"
echo "driver_slb_7_v = $&slb_7"
echo "driver_sl_8_v = $&sl_8"
echo "driver_slb_8_v = $&slb_8"
echo "driver_sl_9_v = $&sl_9"
echo "driver_slb_9_v = $&slb_9"
echo "driver_sl_10_v = $&sl_10"
echo "driver_slb_10_v = $&slb_10"
echo "driver_sl_11_v = $&sl_11"
echo "driver_slb_11_v = $&slb_11"
echo "driver_sl_12_v = $&sl_12"
echo "driver_slb_12_v = $&slb_12"
echo "driver_sl_13_v = $&sl_13"
echo "driver_slb_13_v = $&slb_13"
echo "driver_sl_14_v = $&sl_14"
echo "driver_slb_14_v = $&slb_14"
echo "driver_sl_15_v = $&sl_15"
echo "driver_slb_15_v = $&slb_15"
echo "driver_hold_10_sl_max_v = $&hold_10_sl_max"
echo "driver_hold_10_sl_min_v = $&hold_10_sl_min"
echo "driver_hold_10_slb_max_v = $&hold_10_slb_max"
echo "driver_hold_10_slb_min_v = $&hold_10_slb_min"
echo "driver_hold_11_sl_max_v = $&hold_11_sl_max"
echo "driver_hold_11_sl_min_v = $&hold_11_sl_min"
echo "driver_hold_11_slb_max_v = $&hold_11_slb_max"
echo "driver_hold_11_slb_min_v = $&hold_11_slb_min"
echo "driver_hold_12_sl_max_v = $&hold_12_sl_max"
echo "driver_hold_12_sl_min_v = $&hold_12_sl_min"
echo "driver_hold_12_slb_max_v = $&hold_12_slb_max"
echo "driver_hold_12_slb_min_v = $&hold_12_slb_min"
echo "driver_hold_13_sl_max_v = $&hold_13_sl_max"
echo "driver_hold_13_sl_min_v = $&hold_13_sl_min"
echo "driver_hold_13_slb_max_v = $&hold_13_slb_max"
echo "driver_hold_13_slb_min_v = $&hold_13_slb_min"
echo "driver_hold_14_sl_max_v = $&hold_14_sl_max"
echo "driver_hold_14_sl_min_v = $&hold_14_sl_min"
echo "driver_hold_14_slb_max_v = $&hold_14_slb_max"
echo "driver_hold_14_slb_min_v = $&hold_14_slb_min"
echo "driver_energy_2_fj = $&energy_2"
echo "driver_energy_3_fj = $&energy_3"
echo "driver_energy_4_fj = $&energy_4"
echo "driver_energy_5_fj = $&energy_5"
echo "driver_energy_6_fj = $&energy_6"
echo "driver_energy_7_fj = $&energy_7"
echo "driver_energy_8_fj = $&energy_8"
echo "driver_energy_9_fj = $&energy_9"
echo "driver_clk_ff = $&clk_ff"
echo "driver_search_ff = $&search_ff"
echo "driver_mask_ff = $&mask_ff"
.endc

.end
