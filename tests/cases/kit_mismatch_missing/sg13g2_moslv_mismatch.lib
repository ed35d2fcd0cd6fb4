* Short mismatch library for a test, in the kit's format. The values are made up, and the PMOS length sigma is missing.
.param sg13g2_lv_nmos_delvto_mm = 3.0e-3
.param sg13g2_lv_nmos_factuo_mm = 5.0e-3
.param sg13g2_lv_nmos_dw_mm = 1.0e-9
.param sg13g2_lv_nmos_dl_mm = 1.0e-9
.param sg13g2_lv_pmos_delvto_mm = 3.0e-3
.param sg13g2_lv_pmos_factuo_mm = 5.0e-3
.param sg13g2_lv_pmos_dw_mm = 1.0e-9
