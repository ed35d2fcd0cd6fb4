* Binary current DAC, 31 unit sinks steered to OUT or to VDD
.subckt pb_dac VDD VSS NDAC VCASN B4 B3 B2 B1 B0 BB4 BB3 BB2 BB1 BB0 OUT

* bit 4, 16 units
XU4_0 N4 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit sink, 1/64 of the IREF diode, 1.5625 uA
XU4_1 N4 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU4_2 N4 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU4_3 N4 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU4_4 N4 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU4_5 N4 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU4_6 N4 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU4_7 N4 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU4_8 N4 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU4_9 N4 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU4_10 N4 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU4_11 N4 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU4_12 N4 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU4_13 N4 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU4_14 N4 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU4_15 N4 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC4 C4 VCASN N4 VSS sg13_lv_nmos w=8u l=2u ng=16 as=1.44p ad=1.36p ps=10.6u pd=9.44u $ cascode at the diode cascode's density, so N4 sits at MID
XS4 OUT B4 C4 VSS sg13_lv_nmos w=4.8u l=0.13u ng=8 as=1.09p ad=0.912p ps=9.64u pd=7.84u $ steers to the compare node
XD4 VDD BB4 C4 VSS sg13_lv_nmos w=4.8u l=0.13u ng=8 as=1.09p ad=0.912p ps=9.64u pd=7.84u $ dumps to VDD, so the current stays settled
Cw4 N4 VSS 18f

* bit 3, 8 units
XU3_0 N3 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU3_1 N3 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU3_2 N3 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU3_3 N3 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU3_4 N3 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU3_5 N3 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU3_6 N3 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU3_7 N3 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC3 C3 VCASN N3 VSS sg13_lv_nmos w=4u l=2u ng=8 as=0.85p ad=0.68p ps=5.9u pd=4.72u
XS3 OUT B3 C3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u
XD3 VDD BB3 C3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u
Cw3 N3 VSS 10f

* bit 2, 4 units
XU2_0 N2 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU2_1 N2 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU2_2 N2 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU2_3 N2 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC2 C2 VCASN N2 VSS sg13_lv_nmos w=2u l=2u ng=4 as=0.51p ad=0.34p ps=3.54u pd=2.36u
XS2 OUT B2 C2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
XD2 VDD BB2 C2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
Cw2 N2 VSS 6f

* bit 1, 2 units
XU1_0 N1 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU1_1 N1 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC1 C1 VCASN N1 VSS sg13_lv_nmos w=1u l=2u ng=2 as=0.34p ad=0.17p ps=2.36u pd=1.18u
XS1 OUT B1 C1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD1 VDD BB1 C1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw1 N1 VSS 4f

* bit 0, 1 unit
XU0_0 N0 NDAC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC0 C0 VCASN N0 VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS0 OUT B0 C0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD0 VDD BB0 C0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cw0 N0 VSS 3f

Cw5 OUT VSS 20f
.ends pb_dac
