Release and clock buffers loaded by 17 charge devices, the search-line drivers and the share pulse

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.include cells.spice
.temp {temp}

.param supply = {vdd}
.param period = 4n
.param edge = 30p
.param strobe_after = 0.8n

* DEVICE UNDER TEST
* Only the clock block runs from vvdd, so its supply charge is the block's own.
Xclock clk_in strobeb clk pre chgb vdd 0 tcam_clock
Vvdd vdd 0 {supply}
Vload vdd_load 0 {supply}

* CLOCK AND STROBE
* CLK rises at 1 ns and 5 ns; the strobe falls a fixed time after each rise, as the
* detector would, and rises again in the precharge phase.
Vclk clk_in 0 pulse(0 {supply} 1n {edge} {edge} {period/2 - edge} {period})
Vstrobe strobeb 0 pulse({supply} 0 {1n + strobe_after} {edge} {edge} {period/2} {period})

* CONTROL WIRES
Cwire_pre pre 0 {wire_ff}f
Cwire_chgb chgb 0 {wire_ff}f
Cwire_clk clk 0 {clk_wire_ff}f

* MATCH-LINE CHARGE DEVICES
* Seventeen lines, each a charge device on its matching-line load.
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
* A still search word. One driver is simulated, and the gates of the other fifteen
* on clk are a capacitor.
Vsearch search 0 {supply}
Vmask mask 0 0
Xpulse clk share vdd_load 0 tcam_share_pulse
Xdriver search mask clk share sl slb vdd_load 0 tcam_sl_driver
Csl sl 0 {line.sl_rise_ff}f
Cslb slb 0 {line.sl_rise_ff}f
Cdrivers clk 0 {driver_clk_ff}f

.control
set num_threads=1
option numdgt=7
tran 2p 9.2n
let half = {vdd}/2

* second cycle: CLK rises at 5 ns and falls at 7 ns
meas tran pre_fall trig v(clk_in) val=$&half rise=2 targ v(pre) val=$&half fall=2
meas tran chgb_fall trig v(clk_in) val=$&half rise=2 targ v(chgb) val=$&half fall=2
meas tran clk_rise trig v(clk_in) val=$&half rise=2 targ v(clk) val=$&half rise=2
meas tran charge_off trig v(strobeb) val=$&half fall=2 targ v(chgb) val=$&half rise=2
meas tran pre_rise trig v(clk_in) val=$&half fall=2 targ v(pre) val=$&half rise=2
meas tran supply_charge integ i(vvdd) from=4.9n to=8.9n
meas tran input_charge integ i(vclk) from=4.9n to=5.4n

let release = 1e12*max(pre_fall, chgb_fall)
let pre_ps = 1e12*pre_fall
let chgb_ps = 1e12*chgb_fall
let clk_ps = 1e12*clk_rise
let charge_off_ps = 1e12*charge_off
let pre_rise_ps = 1e12*pre_rise
let energy = -1e15*{vdd}*supply_charge
let input_cap = -1e15*input_charge/{vdd}
echo "clock_release_ps = $&release"
echo "clock_pre_ps = $&pre_ps"
echo "clock_chgb_ps = $&chgb_ps"
echo "clock_clk_ps = $&clk_ps"
echo "clock_charge_off_ps = $&charge_off_ps"
echo "clock_pre_rise_ps = $&pre_rise_ps"
echo "clock_energy_fj = $&energy"
echo "clock_input_ff = $&input_cap"
.endc

.end
