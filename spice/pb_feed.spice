* Ring feed, cascoded PMOS mirror of 52 uA plus 3.1 uA per feed unit
.subckt pb_feed VDD VSS PFEED PCASF EN F4 F3 F2 F1 F0 FB4 FB3 FB2 FB1 FB0 IFEED

* Reference, four units with the diode taken at the cascode drain
xref1_main m_ref1 PFEED VDD VDD sg13_lv_pmos w=5.077u l=1u ng=1 as=1.726p ad=1.726p ps=10.83u pd=10.83u $ 1.4% over the unit, for 12.5 uA in four units
xref1_casc PFEED PCASF m_ref1 VDD sg13_lv_pmos w=1.5231u l=0.3u ng=1 as=0.5179p ad=0.5179p ps=3.726u pd=3.726u $ scaled with ref1_main
xref2_main m_ref2 PFEED VDD VDD sg13_lv_pmos w=5.077u l=1u ng=1 as=1.726p ad=1.726p ps=10.83u pd=10.83u $ as ref1_main
xref2_casc PFEED PCASF m_ref2 VDD sg13_lv_pmos w=1.5231u l=0.3u ng=1 as=0.5179p ad=0.5179p ps=3.726u pd=3.726u $ as ref1_casc
xref3_main m_ref3 PFEED VDD VDD sg13_lv_pmos w=5.077u l=1u ng=1 as=1.726p ad=1.726p ps=10.83u pd=10.83u $ as ref1_main
xref3_casc PFEED PCASF m_ref3 VDD sg13_lv_pmos w=1.5231u l=0.3u ng=1 as=0.5179p ad=0.5179p ps=3.726u pd=3.726u $ as ref1_casc
xref4_main m_ref4 PFEED VDD VDD sg13_lv_pmos w=5.077u l=1u ng=1 as=1.726p ad=1.726p ps=10.83u pd=10.83u $ as ref1_main
xref4_casc PFEED PCASF m_ref4 VDD sg13_lv_pmos w=1.5231u l=0.3u ng=1 as=0.5179p ad=0.5179p ps=3.726u pd=3.726u $ as ref1_casc

* Cascode bias
xbias PCASF PCASF VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror VDS 0.10 to 0.18 V

* Enable
xenable_n enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xenable_p enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum

* Each leg switches at its cascode drains, so the mirror and cascode gates keep their
* charge when the leg turns on. Switching the cascode gates instead put about 0.1 pC
* into PCASF, and IFEED needed 200 to 300 ns to settle. FB4 to FB0 are not used by this gating.

* Base leg, 16 units and a 0.77 unit trim
xbase1_main m_base1 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ L 1u, weak inversion at 3.1 uA
xbase1_casc c_base1 PCASF m_base1 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ short, small gate charge at enable
xbase1_switch IFEED enb c_base1 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ drop 10 to 30 mV at 3.1 uA, L 0.2u for leakage
xbase2_main m_base2 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xbase2_casc c_base2 PCASF m_base2 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xbase2_switch IFEED enb c_base2 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xbase3_main m_base3 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xbase3_casc c_base3 PCASF m_base3 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xbase3_switch IFEED enb c_base3 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xbase4_main m_base4 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xbase4_casc c_base4 PCASF m_base4 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xbase4_switch IFEED enb c_base4 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xbase5_main m_base5 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xbase5_casc c_base5 PCASF m_base5 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xbase5_switch IFEED enb c_base5 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xbase6_main m_base6 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xbase6_casc c_base6 PCASF m_base6 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xbase6_switch IFEED enb c_base6 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xbase7_main m_base7 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xbase7_casc c_base7 PCASF m_base7 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xbase7_switch IFEED enb c_base7 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xbase8_main m_base8 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xbase8_casc c_base8 PCASF m_base8 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xbase8_switch IFEED enb c_base8 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xbase9_main m_base9 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xbase9_casc c_base9 PCASF m_base9 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xbase9_switch IFEED enb c_base9 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xbase10_main m_base10 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xbase10_casc c_base10 PCASF m_base10 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xbase10_switch IFEED enb c_base10 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xbase11_main m_base11 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xbase11_casc c_base11 PCASF m_base11 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xbase11_switch IFEED enb c_base11 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xbase12_main m_base12 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xbase12_casc c_base12 PCASF m_base12 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xbase12_switch IFEED enb c_base12 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xbase13_main m_base13 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xbase13_casc c_base13 PCASF m_base13 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xbase13_switch IFEED enb c_base13 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xbase14_main m_base14 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xbase14_casc c_base14 PCASF m_base14 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xbase14_switch IFEED enb c_base14 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xbase15_main m_base15 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xbase15_casc c_base15 PCASF m_base15 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xbase15_switch IFEED enb c_base15 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xbase16_main m_base16 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xbase16_casc c_base16 PCASF m_base16 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xbase16_switch IFEED enb c_base16 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xbase_trim_main m_base_trim PFEED VDD VDD sg13_lv_pmos w=3.85u l=1u ng=1 as=1.309p ad=1.309p ps=8.38u pd=8.38u $ sets the base at 52.0 uA
xbase_trim_casc c_base_trim PCASF m_base_trim VDD sg13_lv_pmos w=1.155u l=0.3u ng=1 as=0.3927p ad=0.3927p ps=2.99u pd=2.99u $ scaled with the trim
xbase_trim_switch IFEED enb c_base_trim VDD sg13_lv_pmos w=1.925u l=0.2u ng=1 as=0.6545p ad=0.6545p ps=4.53u pd=4.53u $ scaled with the trim

* Leg 0, 1 unit
xgate0_pa on0 F0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xgate0_pb on0 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xgate0_na on0 F0 gate0_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice minimum
xgate0_nb gate0_mid EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice minimum
xleg0_1_main m_leg0_1 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg0_1_casc c_leg0_1 PCASF m_leg0_1 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg0_1_switch IFEED on0 c_leg0_1 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit

* Leg 1, 2 units
xgate1_pa on1 F1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xgate1_pb on1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xgate1_na on1 F1 gate1_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice minimum
xgate1_nb gate1_mid EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice minimum
xleg1_1_main m_leg1_1 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg1_1_casc c_leg1_1 PCASF m_leg1_1 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg1_1_switch IFEED on1 c_leg1_1 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg1_2_main m_leg1_2 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg1_2_casc c_leg1_2 PCASF m_leg1_2 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg1_2_switch IFEED on1 c_leg1_2 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit

* Leg 2, 4 units
xgate2_pa on2 F2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xgate2_pb on2 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xgate2_na on2 F2 gate2_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice minimum
xgate2_nb gate2_mid EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice minimum
xleg2_1_main m_leg2_1 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg2_1_casc c_leg2_1 PCASF m_leg2_1 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg2_1_switch IFEED on2 c_leg2_1 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg2_2_main m_leg2_2 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg2_2_casc c_leg2_2 PCASF m_leg2_2 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg2_2_switch IFEED on2 c_leg2_2 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg2_3_main m_leg2_3 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg2_3_casc c_leg2_3 PCASF m_leg2_3 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg2_3_switch IFEED on2 c_leg2_3 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg2_4_main m_leg2_4 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg2_4_casc c_leg2_4 PCASF m_leg2_4 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg2_4_switch IFEED on2 c_leg2_4 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit

* Leg 3, 8 units
xgate3_pa on3 F3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xgate3_pb on3 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xgate3_na on3 F3 gate3_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice minimum
xgate3_nb gate3_mid EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice minimum
xleg3_1_main m_leg3_1 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg3_1_casc c_leg3_1 PCASF m_leg3_1 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg3_1_switch IFEED on3 c_leg3_1 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg3_2_main m_leg3_2 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg3_2_casc c_leg3_2 PCASF m_leg3_2 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg3_2_switch IFEED on3 c_leg3_2 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg3_3_main m_leg3_3 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg3_3_casc c_leg3_3 PCASF m_leg3_3 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg3_3_switch IFEED on3 c_leg3_3 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg3_4_main m_leg3_4 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg3_4_casc c_leg3_4 PCASF m_leg3_4 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg3_4_switch IFEED on3 c_leg3_4 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg3_5_main m_leg3_5 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg3_5_casc c_leg3_5 PCASF m_leg3_5 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg3_5_switch IFEED on3 c_leg3_5 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg3_6_main m_leg3_6 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg3_6_casc c_leg3_6 PCASF m_leg3_6 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg3_6_switch IFEED on3 c_leg3_6 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg3_7_main m_leg3_7 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg3_7_casc c_leg3_7 PCASF m_leg3_7 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg3_7_switch IFEED on3 c_leg3_7 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg3_8_main m_leg3_8 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg3_8_casc c_leg3_8 PCASF m_leg3_8 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg3_8_switch IFEED on3 c_leg3_8 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit

* Leg 4, 16 units
xgate4_pa on4 F4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xgate4_pb on4 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xgate4_na on4 F4 gate4_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice minimum
xgate4_nb gate4_mid EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice minimum
xleg4_1_main m_leg4_1 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg4_1_casc c_leg4_1 PCASF m_leg4_1 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg4_1_switch IFEED on4 c_leg4_1 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg4_2_main m_leg4_2 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg4_2_casc c_leg4_2 PCASF m_leg4_2 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg4_2_switch IFEED on4 c_leg4_2 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg4_3_main m_leg4_3 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg4_3_casc c_leg4_3 PCASF m_leg4_3 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg4_3_switch IFEED on4 c_leg4_3 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg4_4_main m_leg4_4 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg4_4_casc c_leg4_4 PCASF m_leg4_4 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg4_4_switch IFEED on4 c_leg4_4 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg4_5_main m_leg4_5 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg4_5_casc c_leg4_5 PCASF m_leg4_5 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg4_5_switch IFEED on4 c_leg4_5 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg4_6_main m_leg4_6 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg4_6_casc c_leg4_6 PCASF m_leg4_6 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg4_6_switch IFEED on4 c_leg4_6 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg4_7_main m_leg4_7 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg4_7_casc c_leg4_7 PCASF m_leg4_7 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg4_7_switch IFEED on4 c_leg4_7 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg4_8_main m_leg4_8 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg4_8_casc c_leg4_8 PCASF m_leg4_8 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg4_8_switch IFEED on4 c_leg4_8 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg4_9_main m_leg4_9 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg4_9_casc c_leg4_9 PCASF m_leg4_9 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg4_9_switch IFEED on4 c_leg4_9 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg4_10_main m_leg4_10 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg4_10_casc c_leg4_10 PCASF m_leg4_10 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg4_10_switch IFEED on4 c_leg4_10 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg4_11_main m_leg4_11 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg4_11_casc c_leg4_11 PCASF m_leg4_11 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg4_11_switch IFEED on4 c_leg4_11 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg4_12_main m_leg4_12 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg4_12_casc c_leg4_12 PCASF m_leg4_12 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg4_12_switch IFEED on4 c_leg4_12 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg4_13_main m_leg4_13 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg4_13_casc c_leg4_13 PCASF m_leg4_13 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg4_13_switch IFEED on4 c_leg4_13 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg4_14_main m_leg4_14 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg4_14_casc c_leg4_14 PCASF m_leg4_14 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg4_14_switch IFEED on4 c_leg4_14 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg4_15_main m_leg4_15 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg4_15_casc c_leg4_15 PCASF m_leg4_15 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg4_15_switch IFEED on4 c_leg4_15 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit
xleg4_16_main m_leg4_16 PFEED VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit
xleg4_16_casc c_leg4_16 PCASF m_leg4_16 VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit
xleg4_16_switch IFEED on4 c_leg4_16 VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ unit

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
