Copy current of pb_pdet and the errors of its two loops, copy into a fixed voltage through 11k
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

* copy into the compare node's level
vmid vm 0 {0.44*vdd}
rl icopy vm 11k

* bare sense device at VGS 0.6 V and VDS 0.3 V
vbs bs 0 0.6
vbd bd 0 0.3
xmbare bd 0 bs bs sg13_lv_pmos w=12u l=0.13u ng=12 as=2.58p ad=2.28p ps=19.2u pd=16.6u

.control
set num_threads=1
op
let copy_ua = i(vmid) * 1e6
let source_error_mv = 1e3 * (v(xdet.sp) - v(vref_g))
let drain_error_mv = 1e3 * (v(xdet.dp) - v(vref_d))
let copy_ratio = copy_ua / (-i(vbs) * 1e6)
print copy_ua source_error_mv drain_error_mv copy_ratio
quit
.endc
.end
