* Calibration side of pbias, both detectors and the search's analog blocks with their logic buffers
.include pb_core.spice
.include pb_pdet.spice
.include pb_dac.spice
.include pb_load.spice
.include pb_cmp.spice

.subckt pb_detect VDD VSS VREF_G VREF_D IREF NBIAS CLK EN_CAL EN_DET EN_PBIAS EN_PDET DAC4 DAC3 DAC2 DAC1 DAC0 CMP

* enables
XIC1 CALB EN_CAL VDD VSS sg13g2_inv_1
XIC2 CAL CALB VDD VSS sg13g2_inv_1
XIE1 ENB EN_DET VDD VSS sg13g2_inv_1
XIE2 EN ENB VDD VSS sg13g2_inv_1
XIB1 PBIASB EN_PBIAS VDD VSS sg13g2_inv_1
XIB2 PBIAS PBIASB VDD VSS sg13g2_inv_1
XIP1 PENB EN_PDET VDD VSS sg13g2_inv_1
XIP2 PEN PENB VDD VSS sg13g2_inv_1

* comparator clock, high while CLK is low during calibration
XCK CLKC CLK CALB VDD VSS sg13g2_nor2_1

* DAC steering, both sides off outside calibration
XB4 B4 DAC4 VDD VSS sg13g2_buf_1
XB3 B3 DAC3 VDD VSS sg13g2_buf_1
XB2 B2 DAC2 VDD VSS sg13g2_buf_1
XB1 B1 DAC1 VDD VSS sg13g2_buf_1
XB0 B0 DAC0 VDD VSS sg13g2_buf_1
XBB4 BB4 DAC4 CALB VDD VSS sg13g2_nor2_1
XBB3 BB3 DAC3 CALB VDD VSS sg13g2_nor2_1
XBB2 BB2 DAC2 CALB VDD VSS sg13g2_nor2_1
XBB1 BB1 DAC1 CALB VDD VSS sg13g2_nor2_1
XBB0 BB0 DAC0 CALB VDD VSS sg13g2_nor2_1

* detectors, one at a time into the compare node
XCORE VDD VSS VREF_G VREF_D NBIAS EN ENB CMP_P pb_core
XPDET VDD VSS VREF_G VREF_D NBIAS PBIAS PBIASB PEN PENB CMP_P pb_pdet

* search
XDAC VDD VSS NBIAS IREF B4 B3 B2 B1 B0 BB4 BB3 BB2 BB1 BB0 CMP_P pb_dac
XLOAD VDD VSS CAL CMP_P VMID pb_load
XCMP VDD VSS CAL CMP_P VMID CLKC Q pb_cmp
XCO CMP Q VDD VSS sg13g2_buf_1

* wire loads
Cw1 CMP_P VSS 30f
Cw2 VMID VSS 20f
Cw3 NBIAS VSS 40f
Cw4 IREF VSS 40f
Cw5 CLKC VSS 10f
.ends pb_detect
