* The cells of bench dac
* pb_dac
.subckt pb_dac VDD VSS
.ends pb_dac
