* Size check case: one device of each kind, a numbered family and a wire load
.subckt drawing_case A B VSS VDD
XM1 A B VSS VSS sg13_lv_nmos w=12u l=0.13u ng=12 as=2.58p ad=2.28p ps=19.2u pd=16.6u ; sense
XMP1 A B VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMP2 A B VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XC1 A VSS cap_cmim w=3.6u l=3.6u
Cw1 A VSS 3f
.ends drawing_case
