* Ring feed, cascoded PMOS mirror of 52.3 uA plus 2.90 uA per feed unit
.subckt pb_feed VDD VSS PFEED PCASF EN F4 F3 F2 F1 F0 FB4 FB3 FB2 FB1 FB0 IFEED

* Reference, four units with the diode taken at the cascode drain
xref1_main m_ref1 PFEED VDD VDD sg13_lv_pmos w=5.42u l=1u ng=1 as=1.843p ad=1.843p ps=11.52u pd=11.52u $ 8.4% over the unit, so 12.5 uA in four gives 2.90 uA units
xref1_casc PFEED PCASF m_ref1 VDD sg13_lv_pmos w=1.626u l=0.3u ng=1 as=0.5528p ad=0.5528p ps=3.932u pd=3.932u $ scaled with ref1_main
xref2_main m_ref2 PFEED VDD VDD sg13_lv_pmos w=5.42u l=1u ng=1 as=1.843p ad=1.843p ps=11.52u pd=11.52u $ as ref1_main
xref2_casc PFEED PCASF m_ref2 VDD sg13_lv_pmos w=1.626u l=0.3u ng=1 as=0.5528p ad=0.5528p ps=3.932u pd=3.932u $ as ref1_casc
xref3_main m_ref3 PFEED VDD VDD sg13_lv_pmos w=5.42u l=1u ng=1 as=1.843p ad=1.843p ps=11.52u pd=11.52u $ as ref1_main
xref3_casc PFEED PCASF m_ref3 VDD sg13_lv_pmos w=1.626u l=0.3u ng=1 as=0.5528p ad=0.5528p ps=3.932u pd=3.932u $ as ref1_casc
xref4_main m_ref4 PFEED VDD VDD sg13_lv_pmos w=5.42u l=1u ng=1 as=1.843p ad=1.843p ps=11.52u pd=11.52u $ as ref1_main
xref4_casc PFEED PCASF m_ref4 VDD sg13_lv_pmos w=1.626u l=0.3u ng=1 as=0.5528p ad=0.5528p ps=3.932u pd=3.932u $ as ref1_casc

* Cascode bias
xbias PCASF PCASF VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror VDS 0.10 to 0.18 V

* Enable
xenable_n enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xenable_p enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum

* Each leg switches at its cascode drains, so the mirror and cascode gates keep their
* charge when the leg turns on. Switching the cascode gates instead put about 0.1 pC
* into PCASF, and IFEED needed 200 to 300 ns to settle. FB4 to FB0 are not used by this gating.

* Base leg, 18 units
xbase1_main m_base1 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ L 1u, weak inversion at 2.9 uA
xbase1_casc c_base1 PCASF m_base1 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ short, small gate charge at enable
xbase1_switch IFEED enb c_base1 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ drop 10 to 30 mV at 2.9 uA, L 0.2u for leakage
xbase2_main m_base2 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbase2_casc c_base2 PCASF m_base2 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbase2_switch IFEED enb c_base2 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbase3_main m_base3 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbase3_casc c_base3 PCASF m_base3 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbase3_switch IFEED enb c_base3 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbase4_main m_base4 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbase4_casc c_base4 PCASF m_base4 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbase4_switch IFEED enb c_base4 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbase5_main m_base5 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbase5_casc c_base5 PCASF m_base5 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbase5_switch IFEED enb c_base5 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbase6_main m_base6 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbase6_casc c_base6 PCASF m_base6 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbase6_switch IFEED enb c_base6 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbase7_main m_base7 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbase7_casc c_base7 PCASF m_base7 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbase7_switch IFEED enb c_base7 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbase8_main m_base8 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbase8_casc c_base8 PCASF m_base8 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbase8_switch IFEED enb c_base8 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbase9_main m_base9 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbase9_casc c_base9 PCASF m_base9 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbase9_switch IFEED enb c_base9 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbase10_main m_base10 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbase10_casc c_base10 PCASF m_base10 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbase10_switch IFEED enb c_base10 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbase11_main m_base11 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbase11_casc c_base11 PCASF m_base11 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbase11_switch IFEED enb c_base11 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbase12_main m_base12 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbase12_casc c_base12 PCASF m_base12 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbase12_switch IFEED enb c_base12 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbase13_main m_base13 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbase13_casc c_base13 PCASF m_base13 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbase13_switch IFEED enb c_base13 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbase14_main m_base14 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbase14_casc c_base14 PCASF m_base14 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbase14_switch IFEED enb c_base14 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbase15_main m_base15 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbase15_casc c_base15 PCASF m_base15 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbase15_switch IFEED enb c_base15 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbase16_main m_base16 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbase16_casc c_base16 PCASF m_base16 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbase16_switch IFEED enb c_base16 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbase17_main m_base17 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbase17_casc c_base17 PCASF m_base17 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbase17_switch IFEED enb c_base17 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbase18_main m_base18 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbase18_casc c_base18 PCASF m_base18 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbase18_switch IFEED enb c_base18 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* Leg 0, 1 unit
xgate0_pa on0 F0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xgate0_pb on0 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xgate0_na on0 F0 gate0_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice minimum
xgate0_nb gate0_mid EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice minimum
xleg0_1_main m_leg0_1 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg0_1_casc c_leg0_1 PCASF m_leg0_1 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg0_1_switch IFEED on0 c_leg0_1 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* Leg 1, 2 units
xgate1_pa on1 F1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgate1_pb on1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgate1_na on1 F1 gate1_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate1_nb gate1_mid EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xleg1_1_main m_leg1_1 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg1_1_casc c_leg1_1 PCASF m_leg1_1 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg1_1_switch IFEED on1 c_leg1_1 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg1_2_main m_leg1_2 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg1_2_casc c_leg1_2 PCASF m_leg1_2 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg1_2_switch IFEED on1 c_leg1_2 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* Leg 2, 4 units
xgate2_pa on2 F2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgate2_pb on2 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgate2_na on2 F2 gate2_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate2_nb gate2_mid EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xleg2_1_main m_leg2_1 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg2_1_casc c_leg2_1 PCASF m_leg2_1 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg2_1_switch IFEED on2 c_leg2_1 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg2_2_main m_leg2_2 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg2_2_casc c_leg2_2 PCASF m_leg2_2 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg2_2_switch IFEED on2 c_leg2_2 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg2_3_main m_leg2_3 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg2_3_casc c_leg2_3 PCASF m_leg2_3 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg2_3_switch IFEED on2 c_leg2_3 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg2_4_main m_leg2_4 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg2_4_casc c_leg2_4 PCASF m_leg2_4 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg2_4_switch IFEED on2 c_leg2_4 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* Leg 3, 8 units
xgate3_pa on3 F3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgate3_pb on3 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgate3_na on3 F3 gate3_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate3_nb gate3_mid EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xleg3_1_main m_leg3_1 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg3_1_casc c_leg3_1 PCASF m_leg3_1 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg3_1_switch IFEED on3 c_leg3_1 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg3_2_main m_leg3_2 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg3_2_casc c_leg3_2 PCASF m_leg3_2 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg3_2_switch IFEED on3 c_leg3_2 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg3_3_main m_leg3_3 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg3_3_casc c_leg3_3 PCASF m_leg3_3 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg3_3_switch IFEED on3 c_leg3_3 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg3_4_main m_leg3_4 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg3_4_casc c_leg3_4 PCASF m_leg3_4 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg3_4_switch IFEED on3 c_leg3_4 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg3_5_main m_leg3_5 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg3_5_casc c_leg3_5 PCASF m_leg3_5 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg3_5_switch IFEED on3 c_leg3_5 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg3_6_main m_leg3_6 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg3_6_casc c_leg3_6 PCASF m_leg3_6 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg3_6_switch IFEED on3 c_leg3_6 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg3_7_main m_leg3_7 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg3_7_casc c_leg3_7 PCASF m_leg3_7 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg3_7_switch IFEED on3 c_leg3_7 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg3_8_main m_leg3_8 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg3_8_casc c_leg3_8 PCASF m_leg3_8 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg3_8_switch IFEED on3 c_leg3_8 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* Leg 4, 16 units
xgate4_pa on4 F4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgate4_pb on4 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgate4_na on4 F4 gate4_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate4_nb gate4_mid EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xleg4_1_main m_leg4_1 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg4_1_casc c_leg4_1 PCASF m_leg4_1 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg4_1_switch IFEED on4 c_leg4_1 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg4_2_main m_leg4_2 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg4_2_casc c_leg4_2 PCASF m_leg4_2 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg4_2_switch IFEED on4 c_leg4_2 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg4_3_main m_leg4_3 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg4_3_casc c_leg4_3 PCASF m_leg4_3 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg4_3_switch IFEED on4 c_leg4_3 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg4_4_main m_leg4_4 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg4_4_casc c_leg4_4 PCASF m_leg4_4 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg4_4_switch IFEED on4 c_leg4_4 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg4_5_main m_leg4_5 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg4_5_casc c_leg4_5 PCASF m_leg4_5 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg4_5_switch IFEED on4 c_leg4_5 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg4_6_main m_leg4_6 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg4_6_casc c_leg4_6 PCASF m_leg4_6 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg4_6_switch IFEED on4 c_leg4_6 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg4_7_main m_leg4_7 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg4_7_casc c_leg4_7 PCASF m_leg4_7 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg4_7_switch IFEED on4 c_leg4_7 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg4_8_main m_leg4_8 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg4_8_casc c_leg4_8 PCASF m_leg4_8 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg4_8_switch IFEED on4 c_leg4_8 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg4_9_main m_leg4_9 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg4_9_casc c_leg4_9 PCASF m_leg4_9 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg4_9_switch IFEED on4 c_leg4_9 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg4_10_main m_leg4_10 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg4_10_casc c_leg4_10 PCASF m_leg4_10 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg4_10_switch IFEED on4 c_leg4_10 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg4_11_main m_leg4_11 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg4_11_casc c_leg4_11 PCASF m_leg4_11 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg4_11_switch IFEED on4 c_leg4_11 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg4_12_main m_leg4_12 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg4_12_casc c_leg4_12 PCASF m_leg4_12 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg4_12_switch IFEED on4 c_leg4_12 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg4_13_main m_leg4_13 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg4_13_casc c_leg4_13 PCASF m_leg4_13 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg4_13_switch IFEED on4 c_leg4_13 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg4_14_main m_leg4_14 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg4_14_casc c_leg4_14 PCASF m_leg4_14 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg4_14_switch IFEED on4 c_leg4_14 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg4_15_main m_leg4_15 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg4_15_casc c_leg4_15 PCASF m_leg4_15 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg4_15_switch IFEED on4 c_leg4_15 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xleg4_16_main m_leg4_16 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg4_16_casc c_leg4_16 PCASF m_leg4_16 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg4_16_switch IFEED on4 c_leg4_16 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* Wire loads
Cwpfeed PFEED VSS 20f
Cwpcasf PCASF VSS 15f
Cwifeed IFEED VSS 15f
Cwenb enb VSS 5f
Cwon0 on0 VSS 2f
Cwon1 on1 VSS 3f
Cwon2 on2 VSS 4f
Cwon3 on3 VSS 5f
Cwon4 on4 VSS 6f
.ends pb_feed
