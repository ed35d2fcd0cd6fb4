* Bias generator from the 100 uA reference
.subckt pb_bias VSS IREF NBIAS PFEED PCASF

* Cascoded reference diode. The IREF pin sits about 0.25 V above NBIAS and doubles as VCASN, the gate of every
* NMOS cascode, so it drives gates only.
XRC IREF NBIAS VSS rsil w=1u l=340u b=0 $ about 2.4 kohm, keeps the IREF pin 0.25 V below VDD at ss, 125 C and 1.08 V
XMREFC NBIAS IREF MID VSS sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u $ as the diode, holds MID near 0.3 V
XMREF MID NBIAS VSS VSS sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u $ 64 DAC units of 0.5u/2u

* feed reference sink, 12.5 uA
XMF FMID NBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two diode fingers, 1/8 of IREF
XMFC PFEED IREF FMID VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ FMID matched to MID, flat over supply

* feed cascode bias sink, 2.5 uA
XMP PCASF NBIAS VSS VSS sg13_lv_nmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ bias only, PCASF moves 1 mV with it

* wire loads
Cw1 NBIAS VSS 20f
Cw2 IREF VSS 20f
Cw3 MID VSS 2f
Cw4 FMID VSS 1f
.ends pb_bias
