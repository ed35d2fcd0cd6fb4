PMOS detector tails, saturation margin against a replica of each tail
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

* Replicas of the tails
* In the extracted detector the tails' own saturation voltage is out of reach, while its labelled nets are not.
* Each replica takes its tail's source, gate and drain voltages through buffers that draw nothing from the
* detector, and the model's saturation voltage of the replica stands for the tail's. A knee found by sweeping a
* replica's drain read 0.08 to 0.16 V higher, since the kit's PMOS saturates softly.
esource rsource 0 xdet.dts 0 1
egate rgate 0 xdet.pt 0 1
edt rdt 0 xdet.dt 0 1
enf rnf 0 xdet.nf 0 1
ebt1 rbt1 0 xdet.bt1 0 1
ebt2 rbt2 0 xdet.bt2 0 1
xdt rdt rgate rsource vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMDT
xnf rnf rgate rsource vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMDNB
xbt1 rbt1 rgate rsource vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMBT1
xbt2 rbt2 rgate rsource vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
op
let dt_margin_mv = 1e3 * (v(rsource) - v(rdt) - @n.xdt.nsg13_lv_pmos[vdss])
let nf_margin_mv = 1e3 * (v(rsource) - v(rnf) - @n.xnf.nsg13_lv_pmos[vdss])
let bt1_margin_mv = 1e3 * (v(rsource) - v(rbt1) - @n.xbt1.nsg13_lv_pmos[vdss])
let bt2_margin_mv = 1e3 * (v(rsource) - v(rbt2) - @n.xbt2.nsg13_lv_pmos[vdss])
let tail_vdsat_mv = 1e3 * @n.xdt.nsg13_lv_pmos[vdss]
let booster_vdsat_mv = 1e3 * @n.xbt1.nsg13_lv_pmos[vdss]
let margin_mv = min(min(dt_margin_mv, nf_margin_mv), min(bt1_margin_mv, bt2_margin_mv))
print tail_vdsat_mv booster_vdsat_mv dt_margin_mv nf_margin_mv bt1_margin_mv bt2_margin_mv margin_mv
quit
.endc
.end
