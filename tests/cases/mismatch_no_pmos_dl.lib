* mismatch parameters in the kit's form, values of our own
.param sg13g2_lv_nmos_delvto_mm  = 0.004
.param sg13g2_lv_nmos_factuo_mm  = 0.006
.param sg13g2_lv_nmos_dw_mm      = 5e-9
.param sg13g2_lv_nmos_dl_mm      = 3e-9

.param sg13g2_lv_pmos_delvto_mm  = 0.002
.param sg13g2_lv_pmos_factuo_mm  = 0.003
.param sg13g2_lv_pmos_dw_mm      = 5e-9
