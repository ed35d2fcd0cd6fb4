Sense PMOS on-current at |VGS| 0.6 V and |VDS| 0.3 V, n-well on its source
vs s 0 0.6
vd d 0 0.3
vg g_source 0 0
rg g_source g 1k
xmsp d g s s sg13_lv_pmos w=12u l=0.13u ng=12 as=2.58p ad=2.28p ps=19.2u pd=16.6u
.control
set num_threads=1
op
let isp_ua = -i(vs)*1e6
print isp_ua
quit
.endc
.end
