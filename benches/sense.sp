Sense device on-current at VGS 0.6 V and VDS 0.3 V
vd d 0 0.3
vg g 0 0.6
xms d g 0 0 sg13_lv_nmos w=12u l=0.13u ng=12
.control
op
let is_ua = -i(vd)*1e6
print is_ua
.endc
.end
