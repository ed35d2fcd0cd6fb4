* Regulated-drain op-amp, two-stage Miller with PMOS input pair
.subckt pb_opamp VDD VSS INP INN OUT NBIAS EN ENB

* bias leg, 6.25 uA from the IREF diode (32u/2u at 100 uA)
XMB1 PB NBIAS SB VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1/16 of the IREF diode
XMB2 SB EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ power-down switch, 10 mV drop
XMB3 PB PB VDD VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ two PMOS units of 4u/2u
XMB4 PB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds PB high when off

* cascode bias, one unit into a weak diode
XMB5 VCN PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ one unit, 3.1 uA
XMB6 VCN VCN VSS VSS sg13_lv_nmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak diode, keeps XM5 out of triode at 125 C
XMB7 VCN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input stage, 3.1 uA tail
XMT TAIL PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ one unit, sets the unity gain near 3 MHz
XM1 N1 INP TAIL VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ weak inversion, long for low gds
XM2 N2 INN TAIL VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XM3 N2 N2 VSS VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ long mirror load, NMOS Early voltage is low, two fingers for the ABBA row
XM4 N1 N2 VSS VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* output stage, 12.5 uA, NMOS side cascoded
XM5 N5 N1 VSS VSS sg13_lv_nmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u $ eight times XM4 density match, no systematic offset
XM5C OUT VCN N5 VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ cascode, output resistance set by XM6
XM6 OUT PB VDD VDD sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u $ four units
XM7 OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls MC off when disabled

* Miller compensation
XCC CC N1 cap_cmim w=30u l=30u $ about 1.4 pF
XRZ OUT CC VSS rsil w=0.5u l=500u b=0 $ about 7 kohm, near 1/gm of XM5 to push the zero out

.ends pb_opamp
