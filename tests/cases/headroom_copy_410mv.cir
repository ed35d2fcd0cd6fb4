Copy of 20 uA that falls 1% at 0.41 V, VMID 0.5 V, one LSB 17 mV
vsweep sweep 0 0
rsweep sweep icopy 1k
bcopy 0 icopy i = 20u*(1 - max(v(icopy) - 0.4, 0))
vvmid vmid 0 0.5
vcmp cmp_p 0 0.483
.dc vsweep 0 1.2 2m
