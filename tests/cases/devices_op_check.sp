Device table check, drain currents at the tabled thresholds and at full drive from a plain operating point

.lib cornerMOSlv.lib mos_tt
.temp {temp}

Vsupply sup 0 {vdd}

Vthn_g thn_g 0 {nmos_vth}
Vthn_d thn_d 0 0.05
Xthn thn_d thn_g 0 0 sg13_lv_nmos w=1u l=0.13u
Vthp_g sup thp_g {pmos_vth}
Vthp_d sup thp_d 0.05
Xthp thp_d thp_g sup sup sg13_lv_pmos w=1u l=0.13u

Vsatn_d satn_d 0 {vdd}
Xsatn satn_d sup 0 0 sg13_lv_nmos w=1u l=0.13u
Vsatp_d satp_d 0 0
Xsatp satp_d 0 sup sup sg13_lv_pmos w=1u l=0.13u

.op
.end
