* pbias analog top level
.include pb_bias.spice
.include pb_detect.spice
.include pb_output.spice

.subckt pb_top VDD VSS VREF_G VREF_D IREF CLK EN_CAL EN_DET EN_PBIAS EN_PDET DAC4 DAC3 DAC2 DAC1 DAC0
+ FEED4 FEED3 FEED2 FEED1 FEED0 DONE CMP IFEED
XBIAS VSS IREF NBIAS PFEED PCASF pb_bias
XDETECT VDD VSS VREF_G VREF_D IREF NBIAS CLK EN_CAL EN_DET EN_PBIAS EN_PDET DAC4 DAC3 DAC2 DAC1 DAC0 CMP pb_detect
XOUTPUT VDD VSS PFEED PCASF FEED4 FEED3 FEED2 FEED1 FEED0 DONE IFEED pb_output
.ends pb_top
