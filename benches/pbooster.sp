PMOS detector gain boosters, Tian's probe at each folding cascode's gate, both P loops closed
.include iref_source.spice
vdd vdd 0 {vdd}

* 100 uA reference from its own supply through a PMOS mirror
vref_supply vref_supply 0 {vdd}
iset iset 0 100u
xiref vref_supply iset iref iref_mirror

* references and enables through source resistances
vg g0 0 0.6
rg g0 vref_g 1k
vd d0 0 0.3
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

* The probes vbreak1, ibreak1, vbreak2 and ibreak2 are put into pb_pdet by measure.pbooster
.control
set num_threads=1
op
alter @v.xdet.vbreak1[acmag]=1
ac dec 20 1 10g
wrdata booster1_voltage.dat v(xdet.cg1) v(xdet.cg1_break)
alter @v.xdet.vbreak1[acmag]=0
alter @i.xdet.ibreak1[acmag]=1
ac dec 20 1 10g
wrdata booster1_current.dat i(v.xdet.vbreak1)
alter @i.xdet.ibreak1[acmag]=0

alter @v.xdet.vbreak2[acmag]=1
ac dec 20 1 10g
wrdata booster2_voltage.dat v(xdet.cg2) v(xdet.cg2_break)
alter @v.xdet.vbreak2[acmag]=0
alter @i.xdet.ibreak2[acmag]=1
ac dec 20 1 10g
wrdata booster2_current.dat i(v.xdet.vbreak2)
quit
.endc
.end
