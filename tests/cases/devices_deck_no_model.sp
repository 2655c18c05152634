Device table deck without the kit's model line

.temp {temp}

Vsupply sup 0 {vdd}
Xn sup sup 0 0 sg13_lv_nmos w=1u l=0.13u

.end
