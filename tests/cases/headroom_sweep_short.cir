Copy of 610 mV compliance swept from 0.3 V
vsweep sweep 0 0
rsweep sweep icopy 1k
bcopy 0 icopy i = 20u*(1 - max(v(icopy) - 0.6, 0))
vvmid vmid 0 0.5
vcmp cmp_p 0 0.483
.dc vsweep 0.3 1.2 2m
