Copy current of pb_pdet alone, into a fixed voltage through 11k
vdd vdd 0 {vdd}

* references and enables through source resistances
vg g0 0 0.6
rg g0 vref_g 1k
vd d0 0 0.3
rd d0 vref_d 1k
ven en0 0 {vdd}
ren en0 en 500
rbe en0 bias_en 500
venb enb0 0 0
renb enb0 enb 500
rbeb enb0 bias_enb 500

* NBIAS from a resistor-fed diode of the reference's size, in place of pb_bias
rnb vdd nbias 6.8k
xmnb nbias nbias 0 0 sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u

xdet vdd 0 vref_g vref_d nbias bias_en bias_enb en enb icopy pb_pdet

* copy into the compare node's level
vmid vm 0 0.45
rl icopy vm 11k

.control
set num_threads=1
op
let copy_ua = i(vmid) * 1e6
let nbias_v = v(nbias)
print copy_ua nbias_v
quit
.endc
.end
