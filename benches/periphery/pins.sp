Block input pins: CLK into the clock block, SEARCH and MASK into a search-line driver

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}

.param supply = {vdd}
.param edge = 100p

* PINS
* Each pin source sets a DC level for the small-signal runs and a rail-to-rail ramp of
* 100 ps for the transient. CLK rises at 1 ns, SEARCH and MASK at 3 ns, all fall 2.1 ns later.
Vclk_pin clk_pin 0 dc 0 ac 1 pulse(0 {supply} 1n {edge} {edge} 2n 8n)
Vsearch_pin search_pin 0 dc 0 ac 1 pulse(0 {supply} 3n {edge} {edge} 2n 8n)
Vmask_pin mask_pin 0 dc 0 ac 1 pulse(0 {supply} 3n {edge} {edge} 2n 8n)

* CLOCK BLOCK
* Its outputs carry their loads as capacitors from the device table, and the strobe is high
Xclock clk_pin strobeb clk pre chgb vdd 0 tcam_clock
Vvdd vdd 0 {supply}
Vstrobe strobeb 0 {supply}
Cpre pre 0 {pre_load_ff}f
Cchgb chgb 0 {chgb_load_ff}f
Cclk clk 0 {clk_load_ff}f

* SEARCH-LINE DRIVERS
* One driver per measured pin, so that each pin source feeds one input only. The latches
* are transparent, and the other input of each driver is low.
Vdriver_clk driver_clk 0 0
Vlow low 0 0
Xsearch_driver search_pin low driver_clk search_sl search_slb vdd 0 tcam_sl_driver
Xmask_driver low mask_pin driver_clk mask_sl mask_slb vdd 0 tcam_sl_driver
Csearch_sl search_sl 0 {line.sl_rise_ff}f
Csearch_slb search_slb 0 {line.sl_rise_ff}f
Cmask_sl mask_sl 0 {line.sl_rise_ff}f
Cmask_slb mask_slb 0 {line.sl_rise_ff}f

.control
set num_threads=1
option numdgt=7

* Full swing: the charge of each ramp over the supply. Middle fifth: the charge while the
* ramp crosses 0.4 to 0.6 of the supply, over that step.
tran 2p 8n
meas tran clk_rise_q integ i(vclk_pin) from=0.9n to=2.9n
meas tran clk_fall_q integ i(vclk_pin) from=2.9n to=4.9n
meas tran search_rise_q integ i(vsearch_pin) from=2.9n to=4.9n
meas tran search_fall_q integ i(vsearch_pin) from=4.9n to=6.9n
meas tran mask_rise_q integ i(vmask_pin) from=2.9n to=4.9n
meas tran mask_fall_q integ i(vmask_pin) from=4.9n to=6.9n
meas tran clk_mid_rise_q integ i(vclk_pin) from=1.04n to=1.06n
meas tran clk_mid_fall_q integ i(vclk_pin) from=3.14n to=3.16n
meas tran search_mid_rise_q integ i(vsearch_pin) from=3.04n to=3.06n
meas tran search_mid_fall_q integ i(vsearch_pin) from=5.14n to=5.16n
meas tran mask_mid_rise_q integ i(vmask_pin) from=3.04n to=3.06n
meas tran mask_mid_fall_q integ i(vmask_pin) from=5.14n to=5.16n
let pin_clk_rise = -1e15*clk_rise_q/{vdd}
let pin_clk_fall = 1e15*clk_fall_q/{vdd}
let pin_clk_mid_rise = -1e15*clk_mid_rise_q/(0.2*{vdd})
let pin_clk_mid_fall = 1e15*clk_mid_fall_q/(0.2*{vdd})
let pin_search_rise = -1e15*search_rise_q/{vdd}
let pin_search_fall = 1e15*search_fall_q/{vdd}
let pin_search_mid_rise = -1e15*search_mid_rise_q/(0.2*{vdd})
let pin_search_mid_fall = 1e15*search_mid_fall_q/(0.2*{vdd})
let pin_mask_rise = -1e15*mask_rise_q/{vdd}
let pin_mask_fall = 1e15*mask_fall_q/{vdd}
let pin_mask_mid_rise = -1e15*mask_mid_rise_q/(0.2*{vdd})
let pin_mask_mid_fall = 1e15*mask_mid_fall_q/(0.2*{vdd})
echo "pin_clk_rise_ff = $&pin_clk_rise"
echo "pin_clk_fall_ff = $&pin_clk_fall"
echo "pin_clk_mid_rise_ff = $&pin_clk_mid_rise"
echo "pin_clk_mid_fall_ff = $&pin_clk_mid_fall"
echo "pin_search_rise_ff = $&pin_search_rise"
echo "pin_search_fall_ff = $&pin_search_fall"
echo "pin_search_mid_rise_ff = $&pin_search_mid_rise"
echo "pin_search_mid_fall_ff = $&pin_search_mid_fall"
echo "pin_mask_rise_ff = $&pin_mask_rise"
echo "pin_mask_fall_ff = $&pin_mask_fall"
echo "pin_mask_mid_rise_ff = $&pin_mask_mid_rise"
echo "pin_mask_mid_fall_ff = $&pin_mask_mid_fall"

* Small signal at 100 MHz at each rail, and at mid-supply, where the first gate's gain
* multiplies its gate-drain capacitance
let bias = 0
alter vclk_pin dc = $&bias
alter vsearch_pin dc = $&bias
alter vmask_pin dc = $&bias
ac lin 1 100meg 100meg
let cap = -1e15*imag(i(vclk_pin))/(2*pi*1e8)
echo "pin_clk_low_ff = $&cap"
let cap = -1e15*imag(i(vsearch_pin))/(2*pi*1e8)
echo "pin_search_low_ff = $&cap"
let cap = -1e15*imag(i(vmask_pin))/(2*pi*1e8)
echo "pin_mask_low_ff = $&cap"

let bias = {vdd}/2
alter vclk_pin dc = $&bias
alter vsearch_pin dc = $&bias
alter vmask_pin dc = $&bias
ac lin 1 100meg 100meg
let cap = -1e15*imag(i(vclk_pin))/(2*pi*1e8)
echo "pin_clk_mid_ac_ff = $&cap"
let cap = -1e15*imag(i(vsearch_pin))/(2*pi*1e8)
echo "pin_search_mid_ac_ff = $&cap"
let cap = -1e15*imag(i(vmask_pin))/(2*pi*1e8)
echo "pin_mask_mid_ac_ff = $&cap"

let bias = {vdd}
alter vclk_pin dc = $&bias
alter vsearch_pin dc = $&bias
alter vmask_pin dc = $&bias
ac lin 1 100meg 100meg
let cap = -1e15*imag(i(vclk_pin))/(2*pi*1e8)
echo "pin_clk_high_ff = $&cap"
let cap = -1e15*imag(i(vsearch_pin))/(2*pi*1e8)
echo "pin_search_high_ff = $&cap"
let cap = -1e15*imag(i(vmask_pin))/(2*pi*1e8)
echo "pin_mask_high_ff = $&cap"
.endc

.end
