Dummy-line detector, pMOS-input amplifier, inverter and strobe buffer driving the comparators' strobe inputs

.lib cornerMOSlv.lib mos_tt
.temp {temp}

.param supply = {vdd}
.param vdet = {vdet}
.param slope = {slope}

* SIZES
.param input_w = {detector.input_w}
.param input_l = {detector.input_l}
.param load_w = {detector.load_w}
.param load_l = {detector.load_l}
.param tail_w = {detector.tail_w}
.param tail_l = {detector.tail_l}
.param inverter_n_w = {detector.inverter_n_w}
.param inverter_p_w = {detector.inverter_p_w}
.param strobe_n_w = {detector.strobe_n_w}
.param strobe_p_w = {detector.strobe_p_w}
.param length = {detector.l}
.param tail_current = {detector.tail_current_ua}
.param strobe_load = {detector.strobe_load_ff}

* DETECTOR
* OUT sits near the tail voltage while DML is below VDET and falls once it
* passes, so STROBE_B falls two stages later. The mirror hangs on the VDET side,
* which stays still, so only the DML device and OUT move during the race.
.subckt detector dml vdet bias strobe_b vdd vss
Xtail tail bias vdd vdd sg13_lv_pmos w={tail_w} l={tail_l}
Xinput_dml out dml tail vdd sg13_lv_pmos w={input_w} l={input_l}
Xinput_det mirror vdet tail vdd sg13_lv_pmos w={input_w} l={input_l}
Xload_diode mirror mirror vss vss sg13_lv_nmos w={load_w} l={load_l}
Xload_out out mirror vss vss sg13_lv_nmos w={load_w} l={load_l}
Xinverter_n fire out vss vss sg13_lv_nmos w={inverter_n_w} l={length}
Xinverter_p fire out vdd vdd sg13_lv_pmos w={inverter_p_w} l={length}
Xstrobe_n strobe_b fire vss vss sg13_lv_nmos w={strobe_n_w} l={length}
Xstrobe_p strobe_b fire vdd vdd sg13_lv_pmos w={strobe_p_w} l={length}
.ends

* DEVICE UNDER TEST
* The tail mirrors a diode of its own size fed from the bias current. The diode
* has a supply of its own, since it belongs to the bias cell.
Xdetector dml vdet bias strobe_b vdd 0 detector
Vbias_vdd bias_vdd 0 {supply}
Xbias bias bias bias_vdd bias_vdd sg13_lv_pmos w={tail_w} l={tail_l}
Ibias bias 0 {tail_current * 1u}
Cstrobe strobe_b 0 {strobe_load * 1f}
Vvdd vdd 0 {supply}
Vvdet vdet 0 {vdet}

* BALANCE POINT OF THE OFFSET TERMS
* A copy of the amplifier with both inputs at VDET, on a supply of its own.
Xbalance_tail balance_tail bias bias_vdd bias_vdd sg13_lv_pmos w={tail_w} l={tail_l}
Xbalance_dml balance_out vdet balance_tail bias_vdd sg13_lv_pmos w={input_w} l={input_l}
Xbalance_det balance_mirror vdet balance_tail bias_vdd sg13_lv_pmos w={input_w} l={input_l}
Xbalance_diode balance_mirror balance_mirror 0 0 sg13_lv_nmos w={load_w} l={load_l}
Xbalance_load balance_out balance_mirror 0 0 sg13_lv_nmos w={load_w} l={load_l}

* DUMMY LINE
* DML ramps from ground at the stated slope from start, crosses VDET at cross
* and is precharged back to ground 1 ns later, so the strobe falls and rises
* once. The energy of a race window of length window is the supply charge from
* start until the strobe has risen, less the static current over the time
* beyond window.
.param start = 0.5n window = 1n
.param cross = {start + vdet/(slope*1e9)}
.param reset = {cross + 1n}
.param top = {slope*1e9*(reset - start)}
.csparam supply = {supply}
.csparam start = {start}
.csparam window = {window}
.csparam cross = {cross}
.csparam reset = {reset}
Vdml dml 0 pwl(0 0 {start} 0 {reset} {top} {reset + 20p} 0)

.control
set num_threads=1
option numdgt=7
op
let tail_ua = 1e6*abs(@n.xdetector.xtail.nsg13_lv_pmos[ids])
let input_gm = @n.xbalance_det.nsg13_lv_pmos[gm]
let input_gm_over_id = input_gm/abs(@n.xbalance_det.nsg13_lv_pmos[ids])
let load_gm_ratio = @n.xbalance_diode.nsg13_lv_nmos[gm]/input_gm
echo "detector_tail_ua = $&tail_ua"
echo "detector_input_gm_over_id = $&input_gm_over_id"
echo "detector_load_gm_ratio = $&load_gm_ratio"

* DC TRIP POINT
dc vdml 0 0.4 0.5m
let half = supply/2
meas dc trip when v(strobe_b)=$&half fall=1
echo "detector_trip_v = $&trip"

* RACE WINDOW
let stop = reset + 1.5n
tran 1p $&stop
let half = supply/2
meas tran fire_at when v(strobe_b)=$&half fall=1
meas tran release_at when v(strobe_b)=$&half rise=1
let settled = release_at + 0.2n
let before = start - 0.1n
meas tran static avg i(vvdd) from=0.1n to=$&before
meas tran charge integ i(vvdd) from=$&start to=$&settled
let latency_ps = 1e12*(fire_at - cross)
let energy = -1e15*supply*(charge - static*(settled - start - window))
let static_ua = -1e6*static
echo "detector_latency_ps = $&latency_ps"
echo "detector_static_ua = $&static_ua"
echo "detector_energy_fj = $&energy"
.endc

.end
