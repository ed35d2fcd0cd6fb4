Ring at feed word 16, released half a clock cycle after DONE
.include ring_load.spice
.include iref_source.spice

* Supply and reference
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 1
* 100 uA reference from its own supply through a PMOS mirror
vref_supply vref_supply 0 {vdd}
iset iset 0 100u
xiref vref_supply iset iref iref_mirror

* Feed word 16, DONE at 500 ns and RING_EN on the falling clock edge 50 ns later
vcode4 code4 0 {vdd}
vcode_low code_low 0 0
vdone done 0 pwl(0 0 500n 0 500.2n {vdd})
vring_en ring_en_source 0 pwl(0 0 550n 0 550.2n {vdd})
rcode4 code4 in4 1k
rcode3 code_low in3 1k
rcode2 code_low in2 1k
rcode1 code_low in1 1k
rcode0 code_low in0 1k
rdone done in_done 1k
rring_en ring_en_source in_ring_en 1k

* Logic buffers, as in pb_top
xbuf_fb4 fb4 in4 vdd 0 sg13g2_inv_1
xbuf_fb3 fb3 in3 vdd 0 sg13g2_inv_1
xbuf_fb2 fb2 in2 vdd 0 sg13g2_inv_1
xbuf_fb1 fb1 in1 vdd 0 sg13g2_inv_1
xbuf_fb0 fb0 in0 vdd 0 sg13g2_inv_1
xbuf_f4 f4 fb4 vdd 0 sg13g2_inv_1
xbuf_f3 f3 fb3 vdd 0 sg13g2_inv_1
xbuf_f2 f2 fb2 vdd 0 sg13g2_inv_1
xbuf_f1 f1 fb1 vdd 0 sg13g2_inv_1
xbuf_f0 f0 fb0 vdd 0 sg13g2_inv_1
xbuf_done_b done_b in_done vdd 0 sg13g2_inv_1
xbuf_done en done_b vdd 0 sg13g2_inv_1
xbuf_ring_en_b ring_en_b in_ring_en vdd 0 sg13g2_inv_1
xbuf_ring_en ring_en ring_en_b vdd 0 sg13g2_inv_1

* Feed, its bias and the ring
xbias 0 iref nbias pfeed pcasf pb_bias
xfeed vdd 0 pfeed pcasf en f4 f3 f2 f1 f0 fb4 fb3 fb2 fb1 fb0 ifeed pb_feed
vifeed ifeed ring 0
xring ring 0 ring_en a1 b1 vdd ring_load

.control
set num_threads=1
* The default truncation tolerance moves the frequency by 0.5%, trtol=1 keeps it within 0.2%.
option trtol=1
save v(a1) v(b1) v(ring) i(vifeed)
tran 1n 650n
meas tran feed_amps avg i(vifeed) from=600n to=650n
let feed_ua = feed_amps*1e6
print feed_ua
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(a1) v(b1) v(ring)
.endc
.end
