PMOS detector loops, closed-loop AC at VREF_G and at VREF_D
.include iref_source.spice
vdd vdd 0 {vdd}

* 100 uA reference from its own supply through a PMOS mirror
vref_supply vref_supply 0 {vdd}
iset iset 0 100u
xiref vref_supply iset iref iref_mirror

* references and enables through source resistances
vg g0 0 dc 0.6 ac 1
rg g0 vref_g 1k
vd d0 0 dc 0.3 ac 0
rd d0 vref_d 1k
ven en0 0 {vdd}
ren en0 en 500
venb enb0 0 0
renb enb0 enb 500

xbias 0 iref nbias pfeed pcasf pb_bias
rpf vdd pfeed 20k
rpc vdd pcasf 100k
xdet vdd 0 vref_g vref_d nbias en enb en enb icopy pb_pdet

* copy into a node held near VMID
vmid vm 0 {0.44*vdd}
rl icopy vm 11k
cl icopy 0 150f

.control
set num_threads=1
op
ac dec 20 1 1g
wrdata gate_run.dat v(xdet.sp) v(xdet.pg) v(xdet.dp) v(xdet.sg)
alter vg acmag=0
alter vd acmag=1
ac dec 20 1 1g
wrdata drain_run.dat v(xdet.sp) v(xdet.pg) v(xdet.dp) v(xdet.sg)
quit
.endc
.end
