* Compare-node load R_L and the local VMID generator

.subckt pb_load VDD VSS EN CMP_P VMID

* Enable inverse
XMENP ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, drives two gates
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
CwENB ENB VSS 2f

* Compare load, 1569 squares of rsil
XRL CMP_P VMID VSS rsil w=0.5u l=81u b=9 ; 11.0 kohm, so one 1.5625 uA LSB is 17 mV
CwCMP CMP_P VSS 5f

* VMID from a self-biased inverter
* Input and output are tied, so VMID sits at the trip point, near 0.44*VDD. The ratio of
* the two long devices sets it, and it moves by about 15 mV over corner and temperature.
XMPSW PSW ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; enable switch, small drop at 30 uA
XMPMID VMID VMID PSW VDD sg13_lv_pmos w=2.2u l=1u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u ; pull-up strength sets the trip point
XMNMID VMID VMID NSW VSS sg13_lv_nmos w=0.9u l=1u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; long, keeps the idle current near 10 uA
XMNSW NSW EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; enable switch, small drop at 30 uA
XMNOFF VMID ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds VMID low while disabled
CwPSW PSW VSS 1f
CwNSW NSW VSS 1f
CwVMID VMID VSS 5f

.ends pb_load
