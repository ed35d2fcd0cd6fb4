* Bias generator from the 100 uA reference
.subckt pb_bias VSS IREF NBIAS

* The IREF pin doubles as the cascode bias VCASN, 0.2 V above the diode, and drives gates only.
XRC IREF NBIAS VSS rsil w=0.5u l=140u b=0 $ about 2 kohm, 0.2 V of cascode margin at 100 uA
XMREF NBIAS NBIAS VSS VSS sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u $ 64 DAC units of 0.5u/2u

Cw1 NBIAS VSS 20f
Cw2 IREF VSS 10f
.ends pb_bias
