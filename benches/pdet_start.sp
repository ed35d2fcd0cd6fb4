PMOS detector start from EN with its bias already on, into the compare node
.include iref_source.spice
vdd vdd 0 {vdd}

* 100 uA reference from its own supply through a PMOS mirror
vref_supply vref_supply 0 {vdd}
iset iset 0 100u
xiref vref_supply iset iref iref_mirror
vg g0 0 0.6
rg g0 vref_g 1k
vd d0 0 0.3
rd d0 vref_d 1k

* Enables through kit inverters
* The bias enable is high from the start, as it is from the N search on. EN rises at 200 ns.
vbias bias_src 0 {vdd}
rbias bias_src bias_in 1k
xbi1 bias_enb bias_in vdd 0 sg13g2_inv_1
xbi2 bias_en bias_enb vdd 0 sg13g2_inv_1
ven en_src 0 pwl(0 0 200n 0 200.1n {vdd})
ren en_src en_in 1k
xei1 enb en_in vdd 0 sg13g2_inv_1
xei2 en enb vdd 0 sg13g2_inv_1

xbias 0 iref nbias pfeed pcasf pb_bias
rpf vdd pfeed 20k
rpc vdd pcasf 100k
xdet vdd 0 vref_g vref_d nbias bias_en bias_enb en enb cmp_p pb_pdet

* Compare node with the load on and the DAC at word 16
vload load_src 0 {vdd}
rload load_src en_load 1k
xload vdd 0 en_load cmp_p vmid pb_load
xdac vdd 0 nbias iref b4 b3 b2 b1 b0 bb4 bb3 bb2 bb1 bb0 cmp_p pb_dac
vhigh high_src 0 {vdd}
rhigh high_src word_high 1k
vlow low_src 0 0
rlow low_src word_low 1k
xb4 b4 word_high vdd 0 sg13g2_buf_1
xb3 b3 word_low vdd 0 sg13g2_buf_1
xb2 b2 word_low vdd 0 sg13g2_buf_1
xb1 b1 word_low vdd 0 sg13g2_buf_1
xb0 b0 word_low vdd 0 sg13g2_buf_1
xbb4 bb4 word_high vdd 0 sg13g2_inv_1
xbb3 bb3 word_low vdd 0 sg13g2_inv_1
xbb2 bb2 word_low vdd 0 sg13g2_inv_1
xbb1 bb1 word_low vdd 0 sg13g2_inv_1
xbb0 bb0 word_low vdd 0 sg13g2_inv_1
cwcmp cmp_p 0 30f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(en) v(cmp_p) v(vmid)
tran 0.2n 2200n 0 2n
let en = v(en)
let cmp_p = v(cmp_p)
let vmid = v(vmid)
wrdata pdet_start.dat en cmp_p vmid
quit
.endc
.end
