Device table, current of a two-device sg13_lv_nmos pull-down stack against width and drain voltage

.lib cornerMOSlv.lib mos_tt
.temp {temp}

.param supply = {vdd}

Vsupply sup 0 {supply}

* STACKS AT 0.1 V
* Both gates on, bulk at ground, one drain source per stack
Vw0 w0 0 0.1
Xw0_top w0 sup w0_mid 0 sg13_lv_nmos w=0.2u l=0.13u
Xw0_bottom w0_mid sup 0 0 sg13_lv_nmos w=0.2u l=0.13u
Vw1 w1 0 0.1
Xw1_top w1 sup w1_mid 0 sg13_lv_nmos w=0.3u l=0.13u
Xw1_bottom w1_mid sup 0 0 sg13_lv_nmos w=0.3u l=0.13u
Vw2 w2 0 0.1
Xw2_top w2 sup w2_mid 0 sg13_lv_nmos w=0.4u l=0.13u
Xw2_bottom w2_mid sup 0 0 sg13_lv_nmos w=0.4u l=0.13u
Vw3 w3 0 0.1
Xw3_top w3 sup w3_mid 0 sg13_lv_nmos w=0.5u l=0.13u
Xw3_bottom w3_mid sup 0 0 sg13_lv_nmos w=0.5u l=0.13u
Vw4 w4 0 0.1
Xw4_top w4 sup w4_mid 0 sg13_lv_nmos w=0.6u l=0.13u
Xw4_bottom w4_mid sup 0 0 sg13_lv_nmos w=0.6u l=0.13u
Vw5 w5 0 0.1
Xw5_top w5 sup w5_mid 0 sg13_lv_nmos w=0.7u l=0.13u
Xw5_bottom w5_mid sup 0 0 sg13_lv_nmos w=0.7u l=0.13u
Vw6 w6 0 0.1
Xw6_top w6 sup w6_mid 0 sg13_lv_nmos w=0.8u l=0.13u
Xw6_bottom w6_mid sup 0 0 sg13_lv_nmos w=0.8u l=0.13u
Vw7 w7 0 0.1
Xw7_top w7 sup w7_mid 0 sg13_lv_nmos w=0.9u l=0.13u
Xw7_bottom w7_mid sup 0 0 sg13_lv_nmos w=0.9u l=0.13u
Vw8 w8 0 0.1
Xw8_top w8 sup w8_mid 0 sg13_lv_nmos w=1.0u l=0.13u
Xw8_bottom w8_mid sup 0 0 sg13_lv_nmos w=1.0u l=0.13u

* COMPARE WIDTH AND ITS HALF
Vcompare compare 0 0.1
Xcompare_top compare sup compare_mid 0 sg13_lv_nmos w={compare_w}u l=0.13u
Xcompare_bottom compare_mid sup 0 0 sg13_lv_nmos w={compare_w}u l=0.13u
Vhalf half 0 0.1
Xhalf_top half sup half_mid 0 sg13_lv_nmos w={half_w}u l=0.13u
Xhalf_bottom half_mid sup 0 0 sg13_lv_nmos w={half_w}u l=0.13u

.control
set num_threads=1
op
let k = 0
while k < 9
  let current = -1e6 * i(v{w$&k})
  echo "stack_ua_$&k = $&current"
  let k = k + 1
end
let compare_ua = -1e6 * i(vcompare)
let half_ua = -1e6 * i(vhalf)
echo "stack_compare_ua = $&compare_ua"
echo "stack_half_ua = $&half_ua"

* DRAIN VOLTAGE
* The sweep's fifth point (0.25 V) is not in the table.
dc vcompare 0.05 0.3 0.05
let current = -1e6 * i(vcompare)
let k = 0
foreach index 0 1 2 3 5
  let value = current[$index]
  echo "stack_ua_at_v_$&k = $&value"
  let k = k + 1
end
.endc

.end
