* Comparator of the compare node, a preamplifier ahead of a StrongARM latch

.subckt pb_cmp VDD VSS EN INP INN CLKC Q

* Enable inverse
XMENP ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, drives six gates
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
CwENB ENB VSS 2f

* Analog supply header
* Long-channel NMOS leak up to 50 nA/um at ff and 125 C, so the bias and preamplifier
* hang on a switched rail to keep the disabled current in the nA range.
XMHDR VDDA ENB VDD VDD sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; under 10 mV drop, about 30 nA off at ff and 125 C
CwVDDA VDDA VSS 5f

* Constant-gm bias
* The mirror loop sets about nUt*ln(4) across RB, so the preamplifier's gm*R stays near a
* fixed ratio of resistors over corner and temperature.
XMB1 NB NB VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; same inversion level as the input pair
XMB2 PB NB NR VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; four times XMB1
XRB NR VSS VSS rsil w=0.5u l=100u b=23 ; 32 kohm, 1.8 uA a branch at typical
XMB3 PB PB VDDA VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; long, equal mirror
XMB4 NB PB VDDA VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; long, equal mirror
CwNB NB VSS 5f
CwPB PB VSS 3f
CwNR NR VSS 2f

* Start-up
* The bias has a stable zero-current state. SU is pulled high by a weak device while NB
* is low, and XMSU3 then drags PB down and NB up until XMSU2 pulls SU back to VSS.
XMSU1 SU ENB VDDA VDD sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up, about 0.15 uA
XMSU2 SU NB VSS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; overpowers XMSU1 once biased
XMSU3 PB SU NB VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; injection device
XMSU4 SU ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; keeps SU low while disabled
CwSU SU VSS 2f

* Power-down of the bias
XMDN NB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMDP PB EN VDDA VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum

* Preamplifier
XMT TAIL NB VSS VSS sg13_lv_nmos w=100u l=1u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u ; ten times XMB1, 18 uA
XMIP ON INP TAIL VSS sg13_lv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; 60 um2, 0.7 mV of offset sigma for the pair
XMIN OP INN TAIL VSS sg13_lv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; matched to XMIP
XRDP VDDA ON VSS rsil w=0.5u l=100u b=25 ; 35 kohm, 0.31 V drop at typical
XRDN VDDA OP VSS rsil w=0.5u l=100u b=25 ; matched to XRDP
CwTAIL TAIL VSS 3f
CwON ON VSS 5f
CwOP OP VSS 5f

* Clock gate
XMCP1 CKN CLKC VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small clock load
XMCP2 CKN EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCN1 CKN CLKC CKM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair
XMCN2 CKM EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKP CLKI CKN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the tail and four resets
XMKN CLKI CKN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
CwCKN CKN VSS 2f
CwCLKI CLKI VSS 5f

* StrongARM latch
XMST ST CLKI VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; tail
XMLP XS OP ST VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 um2, its 3.9 mV of offset is divided by the preamplifier gain
XMLN XR ON ST VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XMLP
XMNS SETB RSTB XS VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; latch pair, 1.5 um2 so its offset stays below the input pair's
XMNR RSTB SETB XR VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPS SETB RSTB VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; latch pair
XMPR RSTB SETB VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRS SETB CLKI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset
XMRR RSTB CLKI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRXS XS CLKI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset of the inner nodes, no memory
XMRXR XR CLKI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
CwST ST VSS 2f
CwXS XS VSS 1f
CwXR XR VSS 1f
CwSETB SETB VSS 3f
CwRSTB RSTB VSS 3f

* Latch output buffers
* SETB and RSTB each drive one inverter of the same size, so their loads do not depend on
* the state held in the SR latch. A state-dependent load gave 3 mV of systematic offset.
XMSP SET SETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small load on the latch
XMSN SET SETB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRP RST RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to XMSP
XMRN RST RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
CwSET SET VSS 2f
CwRST RST VSS 2f

* SR latch
* A low EN forces Q low through the third input of its NOR gate.
XMQP1 QP1 RST VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; series triple
XMQP2 QP2 QB QP1 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMQP3 Q ENB QP2 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMQN1 Q RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQN2 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQN3 Q ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBP1 QBP SET VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair
XMBP2 QB Q QBP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN1 QB SET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBN2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
CwQ Q VSS 3f
CwQB QB VSS 2f

.ends pb_cmp
