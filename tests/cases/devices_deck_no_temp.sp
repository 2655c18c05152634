Device table deck without its temperature field

.lib cornerMOSlv.lib mos_tt
.temp 27

Vsupply sup 0 {vdd}
Xn sup sup 0 0 sg13_lv_nmos w=1u l=0.13u

.end
