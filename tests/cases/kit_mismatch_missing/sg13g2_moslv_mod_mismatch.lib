* Instance draws for a test, in the kit's format, NMOS only
+ delvto = 'agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), 1)'
+ factuo = 'agauss(1, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12), 1)'
+ w = 'agauss(w, sg13g2_lv_nmos_dw_mm, 1)'
+ l = 'agauss(l, sg13g2_lv_nmos_dl_mm, 1)'
