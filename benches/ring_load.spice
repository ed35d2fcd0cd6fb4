* Four-stage pseudo-differential ring, the bench load that IFEED feeds
.subckt ring_load VR VSS RING_EN A1 B1 VDD

* Stage 1, crossed from stage 4
xmain_A1_p A1 B4 VR VR sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u $ VR 0.76 V with 148 uA at ss and -40 C
xmain_A1_n A1 B4 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ L 0.2u, stronger than 0.13u at low VGS
xcross_A1_p A1 B1 VR VR sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ half the main width, keeps the equal-sides state unstable
xcross_A1_n A1 B1 VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the main width
xdummy_A1_p dummy_A1 A1 VR VR sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u $ next-stage load, as the main inverter
xdummy_A1_n dummy_A1 A1 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmain_B1_p B1 A4 VR VR sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
xmain_B1_n B1 A4 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross_B1_p B1 A1 VR VR sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xcross_B1_n B1 A1 VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdummy_B1_p dummy_B1 B1 VR VR sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
xdummy_B1_n dummy_B1 B1 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Stage 2
xmain_A2_p A2 A1 VR VR sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
xmain_A2_n A2 A1 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross_A2_p A2 B2 VR VR sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xcross_A2_n A2 B2 VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdummy_A2_p dummy_A2 A2 VR VR sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
xdummy_A2_n dummy_A2 A2 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmain_B2_p B2 B1 VR VR sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
xmain_B2_n B2 B1 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross_B2_p B2 A2 VR VR sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xcross_B2_n B2 A2 VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdummy_B2_p dummy_B2 B2 VR VR sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
xdummy_B2_n dummy_B2 B2 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Stage 3
xmain_A3_p A3 A2 VR VR sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
xmain_A3_n A3 A2 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross_A3_p A3 B3 VR VR sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xcross_A3_n A3 B3 VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdummy_A3_p dummy_A3 A3 VR VR sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
xdummy_A3_n dummy_A3 A3 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmain_B3_p B3 B2 VR VR sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
xmain_B3_n B3 B2 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross_B3_p B3 A3 VR VR sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xcross_B3_n B3 A3 VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdummy_B3_p dummy_B3 B3 VR VR sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
xdummy_B3_n dummy_B3 B3 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Stage 4
xmain_A4_p A4 A3 VR VR sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
xmain_A4_n A4 A3 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross_A4_p A4 B4 VR VR sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xcross_A4_n A4 B4 VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdummy_A4_p dummy_A4 A4 VR VR sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
xdummy_A4_n dummy_A4 A4 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmain_B4_p B4 B3 VR VR sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
xmain_B4_n B4 B3 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross_B4_p B4 A4 VR VR sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xcross_B4_n B4 A4 VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdummy_B4_p dummy_B4 B4 VR VR sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
xdummy_B4_n dummy_B4 B4 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Start hold
xhold_a A1 hold VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ overrides main_A1_p
xhold_b B1 RING_EN VR VR sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ overrides main_B1_n
xhold_inv_n hold RING_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xhold_inv_p hold RING_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum

* Wire loads
CwA1 A1 VSS 2f
CwB1 B1 VSS 2f
CwA2 A2 VSS 2f
CwB2 B2 VSS 2f
CwA3 A3 VSS 2f
CwB3 B3 VSS 2f
CwA4 A4 VSS 2f
CwB4 B4 VSS 2f
Cwdummy_A1 dummy_A1 VSS 1f
Cwdummy_B1 dummy_B1 VSS 1f
Cwdummy_A2 dummy_A2 VSS 1f
Cwdummy_B2 dummy_B2 VSS 1f
Cwdummy_A3 dummy_A3 VSS 1f
Cwdummy_B3 dummy_B3 VSS 1f
Cwdummy_A4 dummy_A4 VSS 1f
Cwdummy_B4 dummy_B4 VSS 1f
Cwhold hold VSS 2f
CwVR VR VSS 10f
.ends ring_load
