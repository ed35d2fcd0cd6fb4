* The cells of bench loop
* pb_core, extracted by the project
.subckt pb_core VDD VSS
.ends pb_core
