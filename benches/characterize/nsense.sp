ML-gated nMOS sense input, DC trip point of the inverter that the match line drives directly

.lib cornerMOSlv.lib mos_tt
.temp {temp}

.param supply = {vdd}

* SENSE INVERTER
* Sizes of the rejected alternative as the probes drew it, a weak pMOS load
* held on by its grounded gate.
.param sense_w = 0.30u sense_l = 0.13u
.param load_w = 0.15u load_l = 0.50u
Xsense out ml 0 0 sg13_lv_nmos w={sense_w} l={sense_l}
Xload out 0 vdd vdd sg13_lv_pmos w={load_w} l={load_l}

Vvdd vdd 0 {supply}
Vml ml 0 0

.control
set num_threads=1
option numdgt=7
dc vml 0 {vdd} 0.5m
let half = {vdd}/2
meas dc trip when v(out)=$&half fall=1
echo "nsense_trip_v = $&trip"
.endc

.end
