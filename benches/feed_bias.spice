* Feed bias sinks from IREF, a stand-in for the feed part of pb_bias
.subckt feed_bias IREF VSS PFEED PCASF

* IREF diode, cascoded
xcascode_drop IREF nbias VSS rsil w=1u l=420u b=0 $ 0.3 V at 100 uA sets the cascode gates
xdiode_cascode nbias IREF diode_mid VSS sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ as the diode, same density as feed_cascode
xdiode diode_mid nbias VSS VSS sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ pb_bias IREF diode

* PFEED sink, 12.5 uA
xfeed_main feed_mid nbias VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two diode fingers, 1/8 of IREF
xfeed_cascode PFEED IREF feed_mid VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ holds feed_mid at diode_mid

* PCASF sink, 2.3 uA
xcascode_bias PCASF nbias VSS VSS sg13_lv_nmos w=0.7u l=2u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ bias only, keeps both sinks within 15 uA

* Wire loads
Cwnbias nbias VSS 10f
Cwiref IREF VSS 5f
Cwdiode_mid diode_mid VSS 2f
Cwfeed_mid feed_mid VSS 1f
.ends feed_bias
