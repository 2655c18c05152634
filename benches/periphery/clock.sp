CLK pin buffer, release and clock buffers loaded by 17 charge devices and the search-line drivers

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}

.param supply = {vdd}
.param period = 4n
.param edge = 30p
.param strobe_after = 0.8n

* DEVICE UNDER TEST
* Only the clock block runs from vvdd, so its supply charge is the block's own. Each output
* reaches its load through a zero-volt source that counts the charge put into that load.
Xclock clk_in strobeb clk_out pre_out chgb_out vdd 0 tcam_clock
Vvdd vdd 0 {supply}
Vload vdd_load 0 {supply}
Vpre_load pre_out pre 0
Vchgb_load chgb_out chgb 0
Vclk_load clk_out clk 0

* CLOCK AND STROBE
* CLK rises at 1 ns and 5 ns. The strobe falls a fixed time after each rise, as the
* detector would, and rises again in the precharge phase.
Vclk clk_in 0 pulse(0 {supply} 1n {edge} {edge} {period/2 - edge} {period})
Vstrobe strobeb 0 pulse({supply} 0 {1n + strobe_after} {edge} {edge} {period/2} {period})

* CONTROL WIRES
Cwire_pre pre 0 {wire_ff}f
Cwire_chgb chgb 0 {wire_ff}f
Cwire_clk clk 0 {clk_wire_ff}f

* MATCH-LINE CHARGE DEVICES
* Seventeen lines, each a charge device on its matching-line load
.subckt charge_load pre chgb vbias vdd_load
Xcharge ml pre chgb vbias vdd_load 0 tcam_ml_charge
Cml ml 0 {line.ml_match_ff}f
.ends
.subckt charge_load4 pre chgb vbias vdd_load
Xa pre chgb vbias vdd_load charge_load
Xb pre chgb vbias vdd_load charge_load
Xc pre chgb vbias vdd_load charge_load
Xd pre chgb vbias vdd_load charge_load
.ends
Vvbias vbias 0 {supply - 0.6}
Xcharge_1 pre chgb vbias vdd_load charge_load4
Xcharge_2 pre chgb vbias vdd_load charge_load4
Xcharge_3 pre chgb vbias vdd_load charge_load4
Xcharge_4 pre chgb vbias vdd_load charge_load4
Xcharge_dummy pre chgb vbias vdd_load charge_load

* SEARCH-LINE DRIVERS
* Sixteen drivers on a still search word, each on its two lines
.subckt driver_load search mask clk vdd_load
Xdriver search mask clk sl slb vdd_load 0 tcam_sl_driver
Csl sl 0 {line.sl_rise_ff}f
Cslb slb 0 {line.sl_rise_ff}f
.ends
.subckt driver_load4 search mask clk vdd_load
Xa search mask clk vdd_load driver_load
Xb search mask clk vdd_load driver_load
Xc search mask clk vdd_load driver_load
Xd search mask clk vdd_load driver_load
.ends
Vsearch search 0 {supply}
Vmask mask 0 0
Xdrivers_1 search mask clk vdd_load driver_load4
Xdrivers_2 search mask clk vdd_load driver_load4
Xdrivers_3 search mask clk vdd_load driver_load4
Xdrivers_4 search mask clk vdd_load driver_load4

.control
set num_threads=1
option numdgt=7
tran 5p 9.2n
let half = {vdd}/2

* second cycle: CLK rises at 5 ns, the strobe falls at 5.8 ns, CLK falls at 7 ns
meas tran buffer_rise trig v(clk_in) val=$&half rise=2 targ v(xclock.clk_buffered) val=$&half rise=2
meas tran pre_fall trig v(clk_in) val=$&half rise=2 targ v(pre) val=$&half fall=2
meas tran chgb_fall trig v(clk_in) val=$&half rise=2 targ v(chgb) val=$&half fall=2
meas tran clk_rise trig v(clk_in) val=$&half rise=2 targ v(clk) val=$&half rise=2
meas tran charge_off trig v(strobeb) val=$&half fall=2 targ v(chgb) val=$&half rise=2
meas tran pre_rise trig v(clk_in) val=$&half fall=2 targ v(pre) val=$&half rise=2
meas tran clk_fall trig v(clk_in) val=$&half fall=2 targ v(clk) val=$&half fall=2

* charge of one cycle, and of each load on its rising edge
meas tran supply_charge integ i(vvdd) from=4.9n to=8.9n
meas tran clk_charge integ i(vclk_load) from=4.9n to=6.9n
meas tran chgb_charge integ i(vchgb_load) from=5.5n to=6.9n
meas tran pre_charge integ i(vpre_load) from=6.9n to=8.9n
meas tran input_charge integ i(vclk) from=4.9n to=5.4n
meas tran strobe_charge integ i(vstrobe) from=7.5n to=8.9n

let pin_buffer_ps = 1e12*buffer_rise
let release = 1e12*max(pre_fall, chgb_fall)
let pre_ps = 1e12*pre_fall
let chgb_ps = 1e12*chgb_fall
let clk_ps = 1e12*clk_rise
let charge_off_ps = 1e12*charge_off
let pre_rise_ps = 1e12*pre_rise
let clk_fall_ps = 1e12*clk_fall
let energy = -1e15*{vdd}*supply_charge
let pre_load = 1e15*pre_charge/{vdd}
let chgb_load = 1e15*chgb_charge/{vdd}
let clk_load = 1e15*clk_charge/{vdd}
let input_cap = -1e15*input_charge/{vdd}
let strobe_cap = -1e15*strobe_charge/{vdd}
echo "clock_pin_buffer_ps = $&pin_buffer_ps"
echo "clock_release_ps = $&release"
echo "clock_pre_ps = $&pre_ps"
echo "clock_chgb_ps = $&chgb_ps"
echo "clock_clk_ps = $&clk_ps"
echo "clock_charge_off_ps = $&charge_off_ps"
echo "clock_pre_rise_ps = $&pre_rise_ps"
echo "clock_clk_fall_ps = $&clk_fall_ps"
echo "clock_energy_fj = $&energy"
echo "clock_pre_load_ff = $&pre_load"
echo "clock_chgb_load_ff = $&chgb_load"
echo "clock_clk_load_ff = $&clk_load"
echo "clock_strobe_input_ff = $&strobe_cap"
echo "clock_input_ff = $&input_cap"
.endc

.end
