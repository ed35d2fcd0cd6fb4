* PMOS detector of the skew mode, MSP held at VGS 0.6 V and VDS 0.3 V by two loops

.subckt pb_pdet VDD VSS VREF_G VREF_D NBIAS BIAS_EN BIAS_ENB EN ENB ICOPY

* sense device, n-well on its source
XMSP DP VSS SP SP sg13_lv_pmos w=12u l=0.13u ng=12 as=2.58p ad=2.28p ps=19.2u pd=16.6u ; as MS, W*L 1.56 um2 for matching

* Cascode bias
* A fixed 6.25 uA in a diode of higher current density than the cascodes keeps 0.10 to 0.23 V across the
* pass device from 32 to 325 uA, since both track over process and temperature.
XMBN NB1 NBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1/16 of the IREF diode, 6.25 uA
XMBS VCASP BIAS_EN NB1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bias switch, 10 mV drop
XMBD VCASP VCASP VDD VDD sg13_lv_pmos w=1u l=0.8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; density sets the pass device's VDS
XMBU VCASP BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds VCASP high when off

* Tail bias
* The tails take their gate from a diode of their own at 0.4 uA a square, 70 to 80 mV of overdrive, so they
* saturate at 0.11 to 0.17 V. From VCASP they ran at the cascodes' density and needed 0.34 V, more than the
* input pairs and boosters leave them at ss, 125 C and 1.08 V.
XMTN PTN NBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one DAC unit, 1.56 uA
XMTS PT BIAS_EN PTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bias switch
XMTD PT PT VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; tail diode
XMTU PT BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds PT high when off

* NMOS cascode bias
* A cascode replica on a triode device sets VCN one cascode VGS above a small VDS, so the stage-2 sink
* keeps 0.15 to 0.23 V over corner and temperature, and the boosters hold the folding nodes at VCX.
XMCB VCN VCASP VDD VDD sg13_lv_pmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the diode, 3.1 uA
XMCD VCN VCN VCX VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode replica at about twice the cascodes' density
XMCX VCX VCN VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; triode, sets the VDS below the cascodes
XMCL VCN BIAS_ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds VCN low when off

* Pass device, nine units, cascoded
XMP1 MP PG VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; unit of the copy ratio, 36 uA at most per unit
XMP2 MP PG VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMP3 MP PG VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMP4 MP PG VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMP5 MP PG VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMP6 MP PG VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMP7 MP PG VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMP8 MP PG VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMP9 MP PG VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC1 SP VCASP MP VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; cascode unit, as the pass unit
XMPC2 SP VCASP MP VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC3 SP VCASP MP VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC4 SP VCASP MP VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC5 SP VCASP MP VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC6 SP VCASP MP VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC7 SP VCASP MP VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC8 SP VCASP MP VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMPC9 SP VCASP MP VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* Copy, one unit (k = 1/9)
* The copy's cascode takes the same current density as the pass cascodes, so MC sits at MP.
XMC0 MC PG VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; one pass unit
XMCC0 ICOPY VCASP MC VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; one cascode unit

* Source amplifier, first stage
* The NMOS pair runs deep in weak inversion, so its tail stays near 0.3 V at ss, -40 C.
XMST STS NBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one DAC unit, 1.56 uA, sets the loop's crossing
XMSE ST EN STS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; enable switch
XMS1 SXD VREF_G ST VSS sg13_lv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u ; deep weak inversion keeps the tail low, 80 um2 as its offset enters the P code
XMS2 SX SP ST VSS sg13_lv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
XMS3 SXD SXD VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long PMOS load, weak inversion leaves the pair 0.15 V at ss, 125 C
XMS4 SX SXD VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSU SX EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; second stage off when disabled

* Source amplifier, second stage driving the pass gate
XMS5 PG SX VDD VDD sg13_lv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u ; sixteen times the load current, no systematic offset
XMS6 PG VCN PGN VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; cascode for gain
XMS7 PGN NBIAS PGS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 12.5 uA, second pole above the loop's crossing
XMS8 PGS EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; enable switch
XMSP1 PG EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the pass gate at VDD when off
XCS SCC SX cap_cmim w=40u l=40u ; about 2.4 pF, the source loop crosses over below a third of the drain loop
XRS PG SCC VSS rsil w=0.5u l=250u b=0 ; about 3.5 kohm, pushes the zero out

* Drain amplifier, PMOS-input folded cascode
XMDE DTS ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; enable switch, about 5 mV drop
XMDT DT PT DTS VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as the tail diode, 1.4 to 1.8 uA
XMD1 F1 DP DT VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; weak inversion, 16 um2
XMD2 F2 VREF_D DT VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XMDNB NF PT DTS VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as the tail, so the sinks track it
XMDN NF NF DFS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sink diode, weak inversion for a low saturation voltage
XMDF1 F1 NF DFS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; folding sink, one diode current
XMDF2 F2 NF DFS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDS DFS EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; enable switch
XMDC1 DO CG1 F1 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; folding cascode, 4 um2 keeps the folding poles high
XMDC2 SG CG2 F2 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDM1 DM1 DO VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; wide-swing mirror, small for a high mirror pole
XMDM2 DM2 DO VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDP1 DO VCASP DM1 VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror cascode, wide so the mirror keeps 0.23 V
XMDP2 SG VCASP DM2 VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDU DO EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror off when disabled

* Sink gate pull-down
* A single off device leaks about 2 nA from SG at ff and 125 C, which lowers the gain by 2 dB. Two minimum-length
* devices in series leak a quarter of that, since the kit's short devices leak less than longer ones.
XMDL1 SG ENB SGL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the sink gate at VSS
XMDL2 SGL ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Gain boosters of the folding cascodes
* Each booster holds its folding node at VCX, the small VDS of the cascode bias, which keeps the folding sinks
* saturated and leaves the cascode 0.25 V or more under the sink gate at every corner. A common-source booster
* would hold the node at its own VGS, which moves by 0.2 V over the corners. Both sides are boosted, because
* the sinks' low output resistance turns any difference between F1 and F2 into an offset at D_P.
XMBT1 BT1 PT DTS VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the tail, 0.7 to 1 uA
XMB11 BD1 VCX BT1 VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reference input, narrow so the tail sits above the output
XMB21 CG1 F1 BT1 VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB31 BD1 BD1 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror, small for a high mirror pole
XMB41 CG1 BD1 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCB1 CG1 VSS cap_cmim w=3.6u l=3.6u ; about 20 fF, 64 degrees or more in the booster loop
XMBL1 CG1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; cascode off when disabled
XMBT2 BT2 PT DTS VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB12 BD2 VCX BT2 VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB22 CG2 F2 BT2 VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB32 BD2 BD2 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB42 CG2 BD2 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCB2 CG2 VSS cap_cmim w=3.6u l=3.6u
XMBL2 CG2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Drain sink, a common-source stage inside the drain loop
XMK DP SG VSS VSS sg13_lv_nmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u ; 32 to 325 uA with its gate at 0.44 to 0.55 V
XCD DP SG cap_cmim w=14u l=14u ; about 0.3 pF, Miller capacitor of the drain loop

* sense path off
XMSL SP ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, its leakage is a few nA of 32 uA
XMDPL DP ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Off-state holds
* With EN low every tail, sink and cascode of the two amplifiers is off, so their inner nodes would rest on
* leakage alone. Each is tied to its rail instead. With EN_PBIAS high and EN low the tails run into these holds.
XMHT DTS EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, tail source to VDD
XMH1 DT ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, nodes to VSS
XMH2 NF ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMH3 DFS ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMH4 F1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMH5 F2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMH6 BT1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMH7 BT2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMH8 MP ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMH9 MC ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMH10 PGS ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends pb_pdet
