Copy current of pb_pdet into a compare node held at VMID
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
vbias bias_source 0 {vdd}
rbias bias_source pbias 500
vbiasb biasb_source 0 0
rbiasb biasb_source pbiasb 500
ven en_source 0 {vdd}
ren en_source en 500
venb enb_source 0 0
renb enb_source enb 500

xpdet vdd 0 vref_g vref_d nbias pbias pbiasb en enb icopy pb_pdet

* Compare node held at the VMID of the load run
vhold hold 0 {vhold}
rhold hold icopy 100

.control
set num_threads=1
op
let copy = i(vhold)
echo "pcore_copy $&copy"
echo "pcore_nodes $&v(vref_g) $&v(vref_d) $&v(xpdet.sp) $&v(xpdet.dp) $&v(vdd) $&v(icopy)"
quit
.endc
.end
