* pbias analog top level
.include pb_core.spice
.include pb_bias.spice
.include pb_dac.spice
.include pb_load.spice
.include pb_cmp.spice
.include pb_feed.spice

.subckt pb_top VDD VSS VREF_G VREF_D IREF CLK EN_DET DAC4 DAC3 DAC2 DAC1 DAC0 FEED4 FEED3 FEED2 FEED1 FEED0 DONE CMP IFEED

* enables
XIE1 ENB EN_DET VDD VSS sg13g2_inv_1
XIE2 EN ENB VDD VSS sg13g2_inv_1
XID1 DONEB DONE VDD VSS sg13g2_inv_1
XID2 FEN DONEB VDD VSS sg13g2_inv_1

* comparator clock, high while CLK is low during calibration
XCK CLKC CLK ENB VDD VSS sg13g2_nor2_1

* DAC steering, both sides off while the detector is off
XB4 B4 DAC4 VDD VSS sg13g2_buf_1
XB3 B3 DAC3 VDD VSS sg13g2_buf_1
XB2 B2 DAC2 VDD VSS sg13g2_buf_1
XB1 B1 DAC1 VDD VSS sg13g2_buf_1
XB0 B0 DAC0 VDD VSS sg13g2_buf_1
XBB4 BB4 DAC4 ENB VDD VSS sg13g2_nor2_1
XBB3 BB3 DAC3 ENB VDD VSS sg13g2_nor2_1
XBB2 BB2 DAC2 ENB VDD VSS sg13g2_nor2_1
XBB1 BB1 DAC1 ENB VDD VSS sg13g2_nor2_1
XBB0 BB0 DAC0 ENB VDD VSS sg13g2_nor2_1

* feed word
XF4 F4 FEED4 VDD VSS sg13g2_buf_1
XF3 F3 FEED3 VDD VSS sg13g2_buf_1
XF2 F2 FEED2 VDD VSS sg13g2_buf_1
XF1 F1 FEED1 VDD VSS sg13g2_buf_1
XF0 F0 FEED0 VDD VSS sg13g2_buf_1
XFB4 FB4 FEED4 VDD VSS sg13g2_inv_1
XFB3 FB3 FEED3 VDD VSS sg13g2_inv_1
XFB2 FB2 FEED2 VDD VSS sg13g2_inv_1
XFB1 FB1 FEED1 VDD VSS sg13g2_inv_1
XFB0 FB0 FEED0 VDD VSS sg13g2_inv_1

* analog blocks
XBIAS VSS IREF NBIAS PFEED PCASF pb_bias
XCORE VDD VSS VREF_G VREF_D NBIAS EN ENB CMP_P pb_core
XDAC VDD VSS NBIAS IREF B4 B3 B2 B1 B0 BB4 BB3 BB2 BB1 BB0 CMP_P pb_dac
XLOAD VDD VSS EN CMP_P VMID pb_load
XCMP VDD VSS EN CMP_P VMID CLKC Q pb_cmp
XFEED VDD VSS PFEED PCASF FEN F4 F3 F2 F1 F0 FB4 FB3 FB2 FB1 FB0 IFEED pb_feed
XCO CMP Q VDD VSS sg13g2_buf_1

* wire loads
Cw1 CMP_P VSS 30f
Cw2 VMID VSS 20f
Cw3 NBIAS VSS 40f
Cw4 IREF VSS 40f
Cw5 IFEED VSS 30f
Cw6 PFEED VSS 20f
Cw7 CLKC VSS 10f
.ends pb_top
