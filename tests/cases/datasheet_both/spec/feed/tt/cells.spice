* The cells of bench feed
* pb_core, extracted by the project
.subckt pb_core VDD VSS
.ends pb_core
* pb_pdet, extracted by the project
.subckt pb_pdet VDD VSS
.ends pb_pdet
