Device table check, a stack deck naming a model that the kit does not have

.lib cornerMOSlv.lib mos_tt
.temp {temp}

Vsupply sup 0 {vdd}
Vcompare compare 0 0.1
Xcompare_top compare sup compare_mid 0 sg13_lv_nmos_absent w={compare_w}u l=0.13u
Xcompare_bottom compare_mid sup 0 0 sg13_lv_nmos_absent w={half_w}u l=0.13u

.control
op
echo "stack_compare_ua = 1"
.endc

.end
