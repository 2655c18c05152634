* ngspice mismatch parameters, a copy with its own values
.param sg13g2_lv_nmos_delvto_mm  = 0.0045
.param sg13g2_lv_nmos_factuo_mm  = 0.006
.param sg13g2_lv_nmos_dw_mm      = 5e-9
.param sg13g2_lv_nmos_dl_mm      = 3e-9

.param sg13g2_lv_pmos_delvto_mm  = 0.0025
.param sg13g2_lv_pmos_dw_mm      = 6e-9
.param sg13g2_lv_pmos_dl_mm      = 1e-9
