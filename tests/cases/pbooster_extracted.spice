* pb_pdet cut down to the booster loops, as an extraction writes it: numbered devices, nets in lower case,
* the first cascode's source written first and drawn as two devices
.subckt pb_pdet VDD VSS VREF_G VREF_D NBIAS BIAS_EN BIAS_ENB EN ENB ICOPY
X12 f1 cg1 do VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=2u pre_layout=0
X13 do cg1 f1 VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=2u pre_layout=0
X40 sg cg2 f2 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=2u pre_layout=0
X41 cg1 f1 bt1 VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=2u pre_layout=0
X42 cg2 f2 bt2 VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=2u pre_layout=0
C0 cg1 VSS 2.1f
.ends
