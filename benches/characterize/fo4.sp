Device table, fan-out-of-four delay of an sg13_lv inverter, nMOS 0.3 um and pMOS 0.6 um

.lib cornerMOSlv.lib mos_tt
.temp {temp}

.param supply = {vdd}

.subckt inverter in out sup
Xn out in 0 0 sg13_lv_nmos w=0.3u l=0.13u
Xp out in sup sup sg13_lv_pmos w=0.6u l=0.13u
.ends inverter

Vsupply sup 0 {supply}
Vin in 0 pulse(0 {supply} 100p 20p 20p 600p 1.2n)

* SHAPING STAGE
* The device under test gets its input edge from a copy that drives four.
Xshape in a sup inverter
Xshape_load1 a shape_out1 sup inverter
Xshape_load2 a shape_out2 sup inverter
Xshape_load3 a shape_out3 sup inverter

* DEVICE UNDER TEST AND ITS FOUR LOADS
Xdut a b sup inverter
Xload1 b c1 sup inverter
Xload2 b c2 sup inverter
Xload3 b c3 sup inverter
Xload4 b c4 sup inverter

* SECOND FAN-OUT
* Each load drives four more, so the loads switch at the same pace as the
* device under test and their gate-drain coupling is the same.
Xfan1_1 c1 d1_1 sup inverter
Xfan1_2 c1 d1_2 sup inverter
Xfan1_3 c1 d1_3 sup inverter
Xfan1_4 c1 d1_4 sup inverter
Xfan2_1 c2 d2_1 sup inverter
Xfan2_2 c2 d2_2 sup inverter
Xfan2_3 c2 d2_3 sup inverter
Xfan2_4 c2 d2_4 sup inverter
Xfan3_1 c3 d3_1 sup inverter
Xfan3_2 c3 d3_2 sup inverter
Xfan3_3 c3 d3_3 sup inverter
Xfan3_4 c3 d3_4 sup inverter
Xfan4_1 c4 d4_1 sup inverter
Xfan4_2 c4 d4_2 sup inverter
Xfan4_3 c4 d4_3 sup inverter
Xfan4_4 c4 d4_4 sup inverter

.control
set num_threads=1
tran 2p 1.2n
let half = {vdd} / 2
meas tran rise_time trig v(a) val=$&half fall=1 targ v(b) val=$&half rise=1
meas tran fall_time trig v(a) val=$&half rise=1 targ v(b) val=$&half fall=1
let rise_ps = 1e12 * rise_time
let fall_ps = 1e12 * fall_time
echo "fo4_rise_ps = $&rise_ps"
echo "fo4_fall_ps = $&fall_ps"
.endc

.end
