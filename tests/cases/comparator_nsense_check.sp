ML-gated nMOS sense input, trip point from its two devices run apart

.lib cornerMOSlv.lib mos_tt
.temp 27

.param supply = 1.08
.param half = {supply/2}

* The load's current with its drain held at half the supply, then the sense
* device's gate voltage that draws the same current at the same drain voltage.
Vvdd vdd 0 {supply}
Vload_out load_out 0 {half}
Xload load_out 0 vdd vdd sg13_lv_pmos w=0.15u l=0.50u
Vsense_out sense_out 0 {half}
Vml ml 0 0
Xsense sense_out ml 0 0 sg13_lv_nmos w=0.30u l=0.13u

.control
set num_threads=1
option numdgt=7
op
let load_current = abs(i(vload_out))
let load_ua = 1e6*load_current
echo "load_ua = $&load_ua"
dc vml 0 1.08 0.5m
let sense_current = abs(i(vsense_out))
let gap = sense_current - op1.load_current
meas dc trip when gap=0 rise=1
echo "check_trip_v = $&trip"
.endc

.end
