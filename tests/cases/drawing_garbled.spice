* Size check case: a width without its unit
.subckt drawing_garbled A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=12 l=0.13u ng=12 as=2.58p ad=2.28p ps=19.2u pd=16.6u
.ends drawing_garbled
