Dummy-line detector, pMOS-input amplifier, inverter and strobe buffer driving the comparators' strobe inputs

.lib cornerMOSlv.lib mos_tt
.temp {temp}

.param supply = {vdd}
.param vdet = {vdet}
.param slope = {slope}
.param strobe_load = {load}

* SIZES
.param input_w = {detector.input_w}
.param input_l = {detector.input_l}
.param load_w = {detector.load_w}
.param tail_w = {detector.tail_w}
.param tail_l = {detector.tail_l}
.param inverter_n_w = {detector.inverter_n_w}
.param inverter_p_w = {detector.inverter_p_w}
.param strobe_n_w = {detector.strobe_n_w}
.param strobe_p_w = {detector.strobe_p_w}
.param length = {detector.l}
.param tail_current = {detector.tail_current_ua}

* DETECTOR
* OUT rises once DML passes VDET, and STROBE follows two stages later.
.subckt detector dml vdet bias strobe vdd vss
Xtail tail bias vdd vdd sg13_lv_pmos w={tail_w} l={tail_l}
Xinput_dml na dml tail vdd sg13_lv_pmos w={input_w} l={input_l}
Xinput_det out vdet tail vdd sg13_lv_pmos w={input_w} l={input_l}
Xload_a na na vss vss sg13_lv_nmos w={load_w} l={length}
Xload_b out na vss vss sg13_lv_nmos w={load_w} l={length}
Xinverter_n outb out vss vss sg13_lv_nmos w={inverter_n_w} l={length}
Xinverter_p outb out vdd vdd sg13_lv_pmos w={inverter_p_w} l={length}
Xstrobe_n strobe outb vss vss sg13_lv_nmos w={strobe_n_w} l={length}
Xstrobe_p strobe outb vdd vdd sg13_lv_pmos w={strobe_p_w} l={length}
.ends

* DEVICE UNDER TEST
* The tail is mirrored from a diode of its own size, fed from the bias source.
Xdetector dml vdet bias strobe vdd 0 detector
Xbias bias bias vdd vdd sg13_lv_pmos w={tail_w} l={tail_l}
Ibias bias 0 {tail_current * 1u}
Cstrobe strobe 0 {strobe_load * 1f}
Vvdd vdd 0 {supply}
Vvdet vdet 0 {vdet}

* DUMMY LINE
* A ramp from ground at the stated slope, starting at 0.5 ns, crossing VDET at cross.
.param start = 0.5n
.param cross = {start + vdet / (slope * 1e9)}
.csparam cross = {cross}
.csparam tail_current = {tail_current}
.param ramp_end = {start + supply / (slope * 1e9)}
Vdml dml 0 pwl(0 0 {start} 0 {ramp_end} {supply})

.control
set num_threads=1
option numdgt=7
op
* the supply feeds the bias diode and the tail, and no static current elsewhere
let tail_ua = -1e6*vvdd#branch - tail_current
echo "detector_tail_ua = $&tail_ua"
tran 1p 3n
let half = v(vdd)[0]/2
meas tran strobe_at when v(strobe)=$&half rise=1
let window_start = cross - 0.5n
let window_end = cross + 0.5n
meas tran charge integ i(vvdd) from=$&window_start to=$&window_end
let latency_ps = 1e12*(strobe_at - cross)
let energy = -1e15*v(vdd)[0]*charge
echo "detector_latency_ps = $&latency_ps"
echo "detector_energy_fj = $&energy"
.endc

.end
