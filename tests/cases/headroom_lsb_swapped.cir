Copy of 610 mV compliance with the DAC unit raising the compare node
vsweep sweep 0 0
rsweep sweep icopy 1k
bcopy 0 icopy i = 20u*(1 - max(v(icopy) - 0.6, 0))
vvmid vmid 0 0.5
vcmp cmp_p 0 0.517
.dc vsweep 0 1.2 2m
