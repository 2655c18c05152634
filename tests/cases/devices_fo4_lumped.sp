Device table check, inverter delay into a lumped load equal to four inverter gates

.lib cornerMOSlv.lib mos_tt
.temp {temp}

.param supply = {vdd}
.param load = {load_ff}f

.subckt inverter in out sup
Xn out in 0 0 sg13_lv_nmos w=0.3u l=0.13u
Xp out in sup sup sg13_lv_pmos w=0.6u l=0.13u
.ends inverter

Vsupply sup 0 {supply}
Vin in 0 pulse(0 {supply} 100p 20p 20p 600p 1.2n)

Xshape in a sup inverter
Cshape a 0 {0.75 * load}
Xdut a b sup inverter
Cload b 0 {load}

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
