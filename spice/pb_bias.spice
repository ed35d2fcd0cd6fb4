* Bias generator from the 100 uA reference
.subckt pb_bias VSS IREF NBIAS PFEED PCASF

* Cascoded reference diode. The IREF pin sits about 0.25 V above NBIAS and doubles as VCASN, the gate of every
* NMOS cascode, so it drives gates only.
XRC IREF NBIAS VSS rsil w=1u l=340u b=0 $ about 2.4 kohm, keeps the IREF pin 0.25 V below VDD at ss, 125 C and 1.08 V
XMREFC NBIAS IREF MID VSS sg13_lv_nmos w=32u l=2u ng=64 as=5.61p ad=5.44p ps=38.9u pd=37.8u $ as the diode, holds MID near 0.2 V
XMREF MID NBIAS VSS VSS sg13_lv_nmos w=32u l=2u ng=64 as=5.61p ad=5.44p ps=38.9u pd=37.8u $ 64 fingers, each a DAC unit of 0.5u/2u, so the unit tracks the diode

* feed reference sink, 12.5 uA
XMF FMID NBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=8 as=0.85p ad=0.68p ps=5.9u pd=4.72u $ eight diode fingers, 1/8 of IREF
XMFC PFEED IREF FMID VSS sg13_lv_nmos w=4u l=2u ng=8 as=0.85p ad=0.68p ps=5.9u pd=4.72u $ FMID matched to MID, flat over supply

* feed cascode bias sink, 2.5 uA
XMP PCASF NBIAS VSS VSS sg13_lv_nmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ bias only, PCASF moves 1 mV with it

* wire loads
Cw1 NBIAS VSS 20f
Cw2 IREF VSS 20f
Cw3 MID VSS 2f
Cw4 FMID VSS 1f
.ends pb_bias
