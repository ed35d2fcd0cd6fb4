* pb_pdet cut down to the booster loops, as the schematic writes it
.subckt pb_bias VSS IREF NBIAS PFEED PCASF
XMREF MID NBIAS VSS VSS sg13_lv_nmos w=32u l=2u ng=64
.ends pb_bias
.subckt pb_pdet VDD VSS VREF_G VREF_D NBIAS BIAS_EN BIAS_ENB EN ENB ICOPY
XMDC1 DO CG1 F1 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; folding cascode
XMDC2 SG CG2 F2 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB21 CG1 F1 BT1 VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB41 CG1 BD1 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB22 CG2 F2 BT2 VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBL1 CG1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCB1 CG1 VSS cap_cmim w=3.6u l=3.6u
CwCG1 CG1 VSS 3f
.ends pb_pdet
