ML-gated nMOS sense input, trip point of the inverter that the match line drives directly

.lib cornerMOSlv.lib mos_tt
.temp {temp}

.param supply = {vdd}

Vvdd vdd 0 {supply}
Vml ml 0 0
Xsense_n out ml 0 0 sg13_lv_nmos w=0.30u l=0.13u
Xsense_p out 0 vdd vdd sg13_lv_pmos w=0.15u l=0.50u

.control
set num_threads=1
option numdgt=7
dc vml 0 {vdd} 1m
let half = {vdd}/2
meas dc trip when v(out)=$&half fall=1
echo "nsense_trip_v = $&trip"
.endc

.end
