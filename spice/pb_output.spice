* Feed side of pbias, the feed mirror with its logic buffers
.include pb_feed.spice

.subckt pb_output VDD VSS PFEED PCASF FEED4 FEED3 FEED2 FEED1 FEED0 DONE IFEED

* enable
XID1 DONEB DONE VDD VSS sg13g2_inv_1
XID2 FEN DONEB VDD VSS sg13g2_inv_1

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

XFEED VDD VSS PFEED PCASF FEN F4 F3 F2 F1 F0 FB4 FB3 FB2 FB1 FB0 IFEED pb_feed

* wire loads
Cw1 IFEED VSS 30f
Cw2 PFEED VSS 20f
.ends pb_output
