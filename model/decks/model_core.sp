Copy current of pb_core into a compare node held at VMID
.include ../../benches/iref_source.spice
.param vhold=0.5
vdd vdd 0 {vdd}

* 100 uA reference from its own supply through a PMOS mirror
vref_supply vref_supply 0 {vdd}
iset iset 0 100u
xiref vref_supply iset iref iref_mirror
xbias 0 iref nbias pfeed pcasf pb_bias
rpf vdd pfeed 20k
rpc vdd pcasf 100k

* references and enables through source resistances
vg g_source 0 0.6
rg g_source vref_g 1k
vd d_source 0 0.3
rd d_source vref_d 1k
ven en_source 0 {vdd}
ren en_source en 500
venb enb_source 0 0
renb enb_source enb 500

xcore vdd 0 vref_g vref_d nbias en enb icopy pb_core

* Compare node held at the VMID of the load run
vhold hold 0 {vhold}
rhold hold icopy 100

.control
set num_threads=1
op
let copy = i(vhold)
echo "core_copy $&copy"
echo "core_nodes $&v(vref_g) $&v(vref_d) $&v(xcore.x) $&v(vdd) $&v(xcore.d) $&v(xcore.s1) $&v(xcore.s0) $&v(icopy)"
quit
.endc
.end
