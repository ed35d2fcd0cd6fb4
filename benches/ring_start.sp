Ring start from its equal-sides state at feed words 0 and 31
.include ring_load.spice
.include iref_source.spice

* Supply and reference
vsupply supply 0 {vdd}
rsupply supply vdd 1
* 100 uA reference from its own supply through a PMOS mirror
vref_supply vref_supply 0 {vdd}
iset iset 0 100u
xiref vref_supply iset iref iref_mirror

* Feed on and the start hold released from the start
* The word is 0 in the first run and 31 in the second (word_high stepped by alterparam).
.param word_high = 0
vcode code 0 {word_high*vdd}
vdone done 0 {vdd}
vring_en ring_en_source 0 {vdd}
rcode4 code in4 1k
rcode3 code in3 1k
rcode2 code in2 1k
rcode1 code in1 1k
rcode0 code in0 1k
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

* Equal-sides state, held through the operating point and released at time zero
* Each stage has its two sides equal, at alternate levels, with B1 1 mV above A1. Devices
* are silent in transient, so this offset is the only seed for the differential mode.
.ic v(a1)=0 v(b1)=1m v(xring.a2)=0.7 v(xring.b2)=0.7 v(xring.a3)=0 v(xring.b3)=0 v(xring.a4)=0.7 v(xring.b4)=0.7

.control
set num_threads=1
* The default truncation tolerance moves the frequency by 0.5%, trtol=1 keeps it within 0.2%.
option trtol=1
save v(a1) v(b1) v(ring)
set wr_singlescale
set wr_vecnames

tran 0.2n 40n
wrdata start_word0.dat v(a1) v(b1) v(ring)

alterparam word_high = 1
reset
tran 0.2n 40n
wrdata start_word31.dat v(a1) v(b1) v(ring)
.endc
.end
