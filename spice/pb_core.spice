* Regulated-drain sense core with its detector mirror
.include pb_opamp.spice

.subckt pb_core VDD VSS VREF_G VREF_D NBIAS EN ENB ICOPY

* sense device and cascode
XMS X VREF_G VSS VSS sg13_lv_nmos w=12u l=0.13u ng=12 as=2.58p ad=2.28p ps=19.2u pd=16.6u $ W*L 1.56 um2 for a 0.35 LSB code sigma
XMC D GC X VSS sg13_lv_nmos w=96u l=1u ng=12 as=20.5p ad=18.2p ps=117u pd=101u $ stays saturated at ff, 125 C and 1.08 V with 0.29 V across it

* drain regulation, X held at VREF_D
XOA VDD VSS VREF_D X GC NBIAS EN ENB pb_opamp

* detector mirror, diode side, 16 units
XMPD1 S1 D VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ mirror unit, 11 uA at tt, wide for headroom at ff and 125 C
XMPD2 S1 D VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPD3 S1 D VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPD4 S1 D VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPD5 S1 D VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPD6 S1 D VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPD7 S1 D VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPD8 S1 D VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPD9 S1 D VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPD10 S1 D VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPD11 S1 D VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPD12 S1 D VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPD13 S1 D VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPD14 S1 D VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPD15 S1 D VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPD16 S1 D VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC1 D VCASP S1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ cascode unit, same density as the mirror
XMPC2 D VCASP S1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC3 D VCASP S1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC4 D VCASP S1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC5 D VCASP S1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC6 D VCASP S1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC7 D VCASP S1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC8 D VCASP S1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC9 D VCASP S1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC10 D VCASP S1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC11 D VCASP S1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC12 D VCASP S1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC13 D VCASP S1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC14 D VCASP S1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC15 D VCASP S1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC16 D VCASP S1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* copy, one unit (k = 1/16)
XMPD0 S0 D VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC0 ICOPY VCASP S0 VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* VCASP from a 1/16 replica of MS into a diode of 1/5 density, so it follows I_S
XMR1 R1 VREF_G VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ one sixteenth of MS
XMR2 VCASP EN R1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ power-down switch
XMR3 VCASP VCASP VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ mirror VSD near one overdrive

* power-down pull-ups
XMU1 D EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU2 VCASP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends pb_core
