Copy of 20 uA that never falls
vsweep sweep 0 0
rsweep sweep icopy 1k
bcopy 0 icopy i = 20u
vvmid vmid 0 0.5
vcmp cmp_p 0 0.483
.dc vsweep 0 1.2 2m
