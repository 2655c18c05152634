Search-line driver with conditional charge sharing on the 16 words of its column, beside a driver built without sharing

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}

.param period = {period_ns}n
.param first = {first_ns}n
.param edge = 30p

* SUPPLIES
* The driver under test, the unshared driver and the share pulse each have a
* supply of their own, so that each charge is measured alone.
Vdrive vdd_drive 0 {vdd}
Vplain vdd_plain 0 {vdd}
Vpulse vdd_pulse 0 {vdd}

* CLOCK
* CLK is high until its first falling edge at 1 ns and falls once a period after that.
* Each driver takes it through an ammeter of its own, so that the charge of its
* clock input can be measured.
Vclk clk 0 pulse({vdd} 0 {first - edge/2} {edge} {edge} {period/2 - edge} {period_ns}n)
Vclk_drive clk clk_drive 0
Vclk_plain clk clk_plain 0

* SEARCH WORD
* One word per cycle, applied in the race phase a quarter period before the
* falling edge that samples it: masked, 0, 1, 1, 0, masked. So the column goes
* masked to searched, changes 0 to 1, keeps its bit, changes 1 to 0 and goes
* searched to masked.
Vsearch search 0 pwl(0 0 {first + 1.75*period} 0 {first + 1.75*period + edge} {vdd}
+ {first + 3.75*period} {vdd} {first + 3.75*period + edge} 0)
Vmask mask 0 pwl(0 {vdd} {first + 0.75*period} {vdd} {first + 0.75*period + edge} 0
+ {first + 4.75*period} 0 {first + 4.75*period + edge} {vdd})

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

* DRIVERS UNDER TEST
Xdrive search mask clk_drive share sl slb vdd_drive 0 tcam_sl_driver
Xsl sl sl_far search_line
Xslb slb slb_far search_line
Xplain search mask clk_plain share plain_sl plain_slb vdd_plain 0 tcam_sl_driver_unshared
Xplain_sl plain_sl plain_sl_far search_line
Xplain_slb plain_slb plain_slb_far search_line

* SHARE PULSE
* The pulse drives the share inputs of all 16 columns along a wire across them;
* the other 15 columns are their share inputs' gate capacitance.
Xpulse clk share vdd_pulse 0 tcam_share_pulse
Cshare share 0 {share_load_ff}f


.control
set num_threads=1
tran 20p {stop_ns}n
let half = 0.5*{vdd}
let high = 0.9*{vdd}
let low = 0.1*{vdd}

* SETTLING
* From CLK falling to the far end within a tenth of the supply of its new rail
meas tran rise_unmask trig v(clk) val=$&half fall=1 td={watch_2}n targ v(slb_far) val=$&high rise=1 td={watch_2}n
meas tran rise_up trig v(clk) val=$&half fall=1 td={watch_3}n targ v(sl_far) val=$&high rise=1 td={watch_3}n
meas tran fall_up trig v(clk) val=$&half fall=1 td={watch_3}n targ v(slb_far) val=$&low fall=1 td={watch_3}n
meas tran rise_down trig v(clk) val=$&half fall=1 td={watch_5}n targ v(slb_far) val=$&high rise=1 td={watch_5}n
meas tran fall_down trig v(clk) val=$&half fall=1 td={watch_5}n targ v(sl_far) val=$&low fall=1 td={watch_5}n
meas tran fall_mask trig v(clk) val=$&half fall=1 td={watch_6}n targ v(slb_far) val=$&low fall=1 td={watch_6}n

* SHARING
meas tran share_width trig v(share) val=$&half rise=1 td={watch_3}n targ v(share) val=$&half fall=1 td={watch_3}n
* The rising line of the changing column a fixed time after the pulse, when the
* equalizer is off and the output devices are not yet on
meas tran share_end when v(share)=$&half fall=1 td={watch_3}n
let shared_at = share_end + {shared_after_ps}p
meas tran shared find v(sl_far) at=$&shared_at
meas tran share_peak max v(share) from={watch_3}n to={watch_4}n
meas tran keep_min min v(sl_far) from={watch_4}n to={watch_5}n
meas tran unmask_max max v(sl_far) from={watch_2}n to={watch_3}n

* LEVELS
* Far ends of every word, a quarter period before the next word is sampled
meas tran sl_1 find v(sl_far) at={watch_2}n
meas tran slb_1 find v(slb_far) at={watch_2}n
meas tran plain_sl_1 find v(plain_sl_far) at={watch_2}n
meas tran plain_slb_1 find v(plain_slb_far) at={watch_2}n
meas tran sl_2 find v(sl_far) at={watch_3}n
meas tran slb_2 find v(slb_far) at={watch_3}n
meas tran plain_sl_2 find v(plain_sl_far) at={watch_3}n
meas tran plain_slb_2 find v(plain_slb_far) at={watch_3}n
meas tran sl_3 find v(sl_far) at={watch_4}n
meas tran slb_3 find v(slb_far) at={watch_4}n
meas tran plain_sl_3 find v(plain_sl_far) at={watch_4}n
meas tran plain_slb_3 find v(plain_slb_far) at={watch_4}n
meas tran sl_4 find v(sl_far) at={watch_5}n
meas tran slb_4 find v(slb_far) at={watch_5}n
meas tran plain_sl_4 find v(plain_sl_far) at={watch_5}n
meas tran plain_slb_4 find v(plain_slb_far) at={watch_5}n
meas tran sl_5 find v(sl_far) at={watch_6}n
meas tran slb_5 find v(slb_far) at={watch_6}n
meas tran plain_sl_5 find v(plain_sl_far) at={watch_6}n
meas tran plain_slb_5 find v(plain_slb_far) at={watch_6}n
meas tran sl_6 find v(sl_far) at={watch_7}n
meas tran slb_6 find v(slb_far) at={watch_7}n
meas tran plain_sl_6 find v(plain_sl_far) at={watch_7}n
meas tran plain_slb_6 find v(plain_slb_far) at={watch_7}n

* SUPPLY CHARGE
* One cycle per word, words 2 to 6, each from the word's application to the
* next, so that a window holds its own word's input latch and none of the next.
meas tran q_drive_2 integ i(vdrive) from={watch_2}n to={watch_3}n
meas tran q_plain_2 integ i(vplain) from={watch_2}n to={watch_3}n
meas tran q_pulse_2 integ i(vpulse) from={watch_2}n to={watch_3}n
meas tran q_drive_3 integ i(vdrive) from={watch_3}n to={watch_4}n
meas tran q_plain_3 integ i(vplain) from={watch_3}n to={watch_4}n
meas tran q_pulse_3 integ i(vpulse) from={watch_3}n to={watch_4}n
meas tran q_drive_4 integ i(vdrive) from={watch_4}n to={watch_5}n
meas tran q_plain_4 integ i(vplain) from={watch_4}n to={watch_5}n
meas tran q_pulse_4 integ i(vpulse) from={watch_4}n to={watch_5}n
meas tran q_drive_5 integ i(vdrive) from={watch_5}n to={watch_6}n
meas tran q_plain_5 integ i(vplain) from={watch_5}n to={watch_6}n
meas tran q_pulse_5 integ i(vpulse) from={watch_5}n to={watch_6}n
meas tran q_drive_6 integ i(vdrive) from={watch_6}n to={watch_7}n
meas tran q_plain_6 integ i(vplain) from={watch_6}n to={watch_7}n
meas tran q_pulse_6 integ i(vpulse) from={watch_6}n to={watch_7}n

* CLOCK INPUTS
* The charge each clk input takes while CLK rises in the cycle of the kept bit,
* which the clock buffer draws from its supply once a cycle
meas tran q_clock_drive integ i(vclk_drive) from={clock_from}n to={clock_to}n
meas tran q_clock_plain integ i(vclk_plain) from={clock_from}n to={clock_to}n

* RESULTS
* A source current is positive into its plus node, so a supply's charge is minus its integral.
let rise_unmask_ps = 1e12*rise_unmask
let rise_up_ps = 1e12*rise_up
let fall_up_ps = 1e12*fall_up
let rise_down_ps = 1e12*rise_down
let fall_down_ps = 1e12*fall_down
let fall_mask_ps = 1e12*fall_mask
let share_width_ps = 1e12*share_width
let clock_drive = 1e15*{vdd}*q_clock_drive
let clock_plain = 1e15*{vdd}*q_clock_plain
let energy_drive_2 = -1e15*{vdd}*q_drive_2
let energy_plain_2 = -1e15*{vdd}*q_plain_2
let energy_pulse_2 = -1e15*{vdd}*q_pulse_2
let energy_drive_3 = -1e15*{vdd}*q_drive_3
let energy_plain_3 = -1e15*{vdd}*q_plain_3
let energy_pulse_3 = -1e15*{vdd}*q_pulse_3
let energy_drive_4 = -1e15*{vdd}*q_drive_4
let energy_plain_4 = -1e15*{vdd}*q_plain_4
let energy_pulse_4 = -1e15*{vdd}*q_pulse_4
let energy_drive_5 = -1e15*{vdd}*q_drive_5
let energy_plain_5 = -1e15*{vdd}*q_plain_5
let energy_pulse_5 = -1e15*{vdd}*q_pulse_5
let energy_drive_6 = -1e15*{vdd}*q_drive_6
let energy_plain_6 = -1e15*{vdd}*q_plain_6
let energy_pulse_6 = -1e15*{vdd}*q_pulse_6
echo "driver_rise_unmask_ps = $&rise_unmask_ps"
echo "driver_rise_up_ps = $&rise_up_ps"
echo "driver_fall_up_ps = $&fall_up_ps"
echo "driver_rise_down_ps = $&rise_down_ps"
echo "driver_fall_down_ps = $&fall_down_ps"
echo "driver_fall_mask_ps = $&fall_mask_ps"
echo "driver_share_width_ps = $&share_width_ps"
echo "driver_shared_v = $&shared"
echo "driver_share_peak_v = $&share_peak"
echo "driver_keep_min_v = $&keep_min"
echo "driver_unmask_max_v = $&unmask_max"
echo "driver_sl_1_v = $&sl_1"
echo "driver_slb_1_v = $&slb_1"
echo "driver_plain_sl_1_v = $&plain_sl_1"
echo "driver_plain_slb_1_v = $&plain_slb_1"
echo "driver_sl_2_v = $&sl_2"
echo "driver_slb_2_v = $&slb_2"
echo "driver_plain_sl_2_v = $&plain_sl_2"
echo "driver_plain_slb_2_v = $&plain_slb_2"
echo "driver_sl_3_v = $&sl_3"
echo "driver_slb_3_v = $&slb_3"
echo "driver_plain_sl_3_v = $&plain_sl_3"
echo "driver_plain_slb_3_v = $&plain_slb_3"
echo "driver_sl_4_v = $&sl_4"
echo "driver_slb_4_v = $&slb_4"
echo "driver_plain_sl_4_v = $&plain_sl_4"
echo "driver_plain_slb_4_v = $&plain_slb_4"
echo "driver_sl_5_v = $&sl_5"
echo "driver_slb_5_v = $&slb_5"
echo "driver_plain_sl_5_v = $&plain_sl_5"
echo "driver_plain_slb_5_v = $&plain_slb_5"
echo "driver_sl_6_v = $&sl_6"
echo "driver_slb_6_v = $&slb_6"
echo "driver_plain_sl_6_v = $&plain_sl_6"
echo "driver_plain_slb_6_v = $&plain_slb_6"
echo "driver_clock_drive_fj = $&clock_drive"
echo "driver_clock_plain_fj = $&clock_plain"
echo "driver_energy_drive_2_fj = $&energy_drive_2"
echo "driver_energy_plain_2_fj = $&energy_plain_2"
echo "driver_energy_pulse_2_fj = $&energy_pulse_2"
echo "driver_energy_drive_3_fj = $&energy_drive_3"
echo "driver_energy_plain_3_fj = $&energy_plain_3"
echo "driver_energy_pulse_3_fj = $&energy_pulse_3"
echo "driver_energy_drive_4_fj = $&energy_drive_4"
echo "driver_energy_plain_4_fj = $&energy_plain_4"
echo "driver_energy_pulse_4_fj = $&energy_pulse_4"
echo "driver_energy_drive_5_fj = $&energy_drive_5"
echo "driver_energy_plain_5_fj = $&energy_plain_5"
echo "driver_energy_pulse_5_fj = $&energy_pulse_5"
echo "driver_energy_drive_6_fj = $&energy_drive_6"
echo "driver_energy_plain_6_fj = $&energy_plain_6"
echo "driver_energy_pulse_6_fj = $&energy_pulse_6"
.endc

.end
