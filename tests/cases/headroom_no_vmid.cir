Copy of 610 mV compliance without a VMID node
vsweep sweep 0 0
rsweep sweep icopy 1k
bcopy 0 icopy i = 20u*(1 - max(v(icopy) - 0.6, 0))
vcmp cmp_p 0 0.483
.dc vsweep 0 1.2 2m
