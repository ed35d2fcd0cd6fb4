* The cells of bench loop
* pb_core
.subckt pb_core VDD VSS
.ends pb_core
