Dummy-line detector as the block builds it, on a dummy-line ramp over one search cycle

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}

.param supply = {vdd}
.param vdet = {vdet}
.param slope = {slope}
.param cycle = {cycle}
.param strobe_load = {detector.strobe_load_ff}

* BIAS
Vvdet vdet 0 {vdet}

* DEVICE UNDER TEST
Vvdd vdd 0 {supply}
Xdetector dml vdet clk strobe_b vdd 0 tcam_detector
Cstrobe strobe_b 0 {strobe_load * 1f}

* BALANCE POINT
* A second detector held in precharge with its line at VDET, on a supply of its own, so the
* first inverter sits shorted at its switching point with its crowbar current.
Vbalance_vdd balance_vdd 0 {supply}
Xbalance vdet vdet 0 balance_strobe_b balance_vdd 0 tcam_detector

* TRIP POINT
* A third detector on a supply of its own, released at 0.1 ns, with its line rising by
* 10 mV/ns. The input node floats once CLK is high, so the trip point is read on this
* slow ramp rather than from a DC sweep.
Vtrip_vdd trip_vdd 0 {supply}
Vtrip_clk trip_clk 0 pwl(0 0 0.1n 0 0.12n {supply})
Vtrip_dml trip_dml 0 pwl(0 0 0.5n 0 40.5n 0.4)
Xtrip trip_dml vdet trip_clk trip_strobe_b trip_vdd 0 tcam_detector
Ctrip trip_strobe_b 0 {strobe_load * 1f}

* CLOCK AND DUMMY LINE
* CLK rises at start, the release, and falls half a cycle later. DML ramps from ground at
* the stated slope from start, crosses VDET at cross and is precharged back to ground
* when CLK falls. The operating point takes CLK high, as in the race.
.param start = 0.5n
.param cross = {start + vdet/(slope*1e9)}
.param precharge = {start + cycle/2}
.param top = {slope*1e9*cycle/2}
.csparam supply = {supply}
.csparam start = {start}
.csparam cycle = {cycle}
.csparam cross = {cross}
Vclk clk 0 dc {supply} pulse(0 {supply} {start} 20p 20p {cycle/2 - 20p} {cycle})
Vdml dml 0 dc 0 pwl(0 0 {start} 0 {precharge} {top} {precharge + 20p} 0)

.control
set num_threads=1
option numdgt=7
op
let tail_ua = 1e6*abs(@n.xbalance.xfirst_n.nsg13_lv_nmos[ids])
let input_gm = @n.xbalance.xfirst_n.nsg13_lv_nmos[gm]
let input_gm_over_id = input_gm/abs(@n.xbalance.xfirst_n.nsg13_lv_nmos[ids])
let load_gm_ratio = @n.xbalance.xfirst_p.nsg13_lv_pmos[gm]/input_gm
echo "detector_tail_ua = $&tail_ua"
echo "detector_input_gm_over_id = $&input_gm_over_id"
echo "detector_load_gm_ratio = $&load_gm_ratio"

* TRIP POINT
tran 10p 41n
let half = supply/2
meas tran trip_at when v(trip_strobe_b)=$&half fall=1
meas tran trip find v(trip_dml) at=$&trip_at
echo "detector_trip_v = $&trip"

* SEARCH CYCLE
* The strobe must rise again in the precharge, so the cycle's energy holds its recharge.
let stop = start + cycle + 0.1n
tran 1p $&stop
let half = supply/2
meas tran fire_at when v(strobe_b)=$&half fall=1
meas tran reset_at when v(strobe_b)=$&half rise=1
let end = start + cycle
meas tran charge integ i(vvdd) from=$&start to=$&end
let latency_ps = 1e12*(fire_at - cross)
let energy = -1e15*supply*charge
echo "detector_latency_ps = $&latency_ps"
echo "detector_energy_fj = $&energy"
.endc

.end
