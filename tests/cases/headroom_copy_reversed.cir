Copy of 610 mV compliance connected the wrong way round
vsweep sweep 0 0
rsweep sweep icopy 1k
bcopy icopy 0 i = 20u*(1 - max(v(icopy) - 0.6, 0))
vvmid vmid 0 0.5
vcmp cmp_p 0 0.483
.dc vsweep 0 1.2 2m
