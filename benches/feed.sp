Feed current at codes 0, 16 and 31 with the supply stepped from 1.08 to 1.32 V
.include ring_load.spice
.include iref_source.spice

* Supply, one plateau of 1 us each at 1.08, 1.2, 1.32 V and the corner's vdd, for each code
vsupply supply 0 pwl(0 0 100n 1.08
+ 1.5u 1.08 1.51u 1.2 2.5u 1.2 2.51u 1.32 3.5u 1.32 3.51u {vdd}
+ 4.5u {vdd} 4.51u 1.08 5.5u 1.08 5.51u 1.2 6.5u 1.2 6.51u 1.32 7.5u 1.32 7.51u {vdd}
+ 8.5u {vdd} 8.51u 1.08 9.5u 1.08 9.51u 1.2 10.5u 1.2 10.51u 1.32 11.5u 1.32 11.51u {vdd})
rsupply supply vdd 1
* 100 uA reference from its own supply through a PMOS mirror
vref_supply vref_supply 0 {vdd}
iset iset 0 100u
xiref vref_supply iset iref iref_mirror

* Feed word 0 until 4.5 us, 16 until 8.5 us, then 31
vcode4 code4 0 pwl(0 0 4.5u 0 4.502u 1.32)
vcode_low code_low 0 pwl(0 0 8.5u 0 8.502u 1.32)
vdone done 0 pwl(0 0 300n 0 302n 1.32)
rcode4 code4 in4 1k
rcode3 code_low in3 1k
rcode2 code_low in2 1k
rcode1 code_low in1 1k
rcode0 code_low in0 1k
rdone done in_done 1k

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

* Feed and its bias
xbias 0 iref nbias pfeed pcasf pb_bias
xfeed vdd 0 pfeed pcasf en f4 f3 f2 f1 f0 fb4 fb3 fb2 fb1 fb0 ifeed pb_feed
vifeed ifeed ring 0

* Ring with its start hold on
vring_en ring_en_source 0 0
rring_en ring_en_source ring_en 1k
xring ring 0 ring_en a1 b1 vdd ring_load

.control
set num_threads=1
tran 1n 12.5u 0 20n

let ifeed_ua = i(vifeed)*1e6
meas tran c0_108 avg ifeed_ua from=1.2u to=1.45u
meas tran c0_120 avg ifeed_ua from=2.2u to=2.45u
meas tran c0_132 avg ifeed_ua from=3.2u to=3.45u
meas tran c0_vdd avg ifeed_ua from=4.2u to=4.45u
meas tran c16_108 avg ifeed_ua from=5.2u to=5.45u
meas tran c16_120 avg ifeed_ua from=6.2u to=6.45u
meas tran c16_132 avg ifeed_ua from=7.2u to=7.45u
meas tran c31_108 avg ifeed_ua from=9.2u to=9.45u
meas tran c31_120 avg ifeed_ua from=10.2u to=10.45u
meas tran c31_132 avg ifeed_ua from=11.2u to=11.45u
meas tran c31_vdd avg ifeed_ua from=12.2u to=12.45u
meas tran ring_held_v avg v(ring) from=12.2u to=12.45u

* Largest change between the three plateaus, over the 1.2 V one
let span = abs(c0_132 - c0_108)
let step_low = abs(c0_120 - c0_108)
let step_high = abs(c0_132 - c0_120)
let span = (span + step_low + abs(span - step_low))/2
let span = (span + step_high + abs(span - step_high))/2
let change_pct = 100*span/c0_120
print change_pct

let span = abs(c16_132 - c16_108)
let step_low = abs(c16_120 - c16_108)
let step_high = abs(c16_132 - c16_120)
let span = (span + step_low + abs(span - step_low))/2
let span = (span + step_high + abs(span - step_high))/2
let change_pct = 100*span/c16_120
print change_pct

let span = abs(c31_132 - c31_108)
let step_low = abs(c31_120 - c31_108)
let step_high = abs(c31_132 - c31_120)
let span = (span + step_low + abs(span - step_low))/2
let span = (span + step_high + abs(span - step_high))/2
let change_pct = 100*span/c31_120
print change_pct

let feed_ua = c0_vdd
print feed_ua
let feed_ua = c31_vdd
print feed_ua
.endc
.end
