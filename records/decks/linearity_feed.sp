Feed current over all 32 feed words with the output held at the ring node
.include ../../benches/iref_source.spice
.param ring_node=0.65

vdd vdd 0 {vdd}
* 100 uA reference from its own supply through a PMOS mirror
vref_supply vref_supply 0 {vdd}
iset iset 0 100u
xiref vref_supply iset iref iref_mirror

* Feed enabled, as after calibration
vdone done_source 0 {vdd}
rdone done_source done 1k

* Word through 1 kohm, set by the control loop
vword4 word4_source 0 0
vword3 word3_source 0 0
vword2 word2_source 0 0
vword1 word1_source 0 0
vword0 word0_source 0 0
rword4 word4_source feed4 1k
rword3 word3_source feed3 1k
rword2 word2_source feed2 1k
rword1 word1_source feed1 1k
rword0 word0_source feed0 1k

* Buffers of pb_top
xid1 doneb done vdd 0 sg13g2_inv_1
xid2 fen doneb vdd 0 sg13g2_inv_1
xf4 f4 feed4 vdd 0 sg13g2_buf_1
xf3 f3 feed3 vdd 0 sg13g2_buf_1
xf2 f2 feed2 vdd 0 sg13g2_buf_1
xf1 f1 feed1 vdd 0 sg13g2_buf_1
xf0 f0 feed0 vdd 0 sg13g2_buf_1
xfb4 fb4 feed4 vdd 0 sg13g2_inv_1
xfb3 fb3 feed3 vdd 0 sg13g2_inv_1
xfb2 fb2 feed2 vdd 0 sg13g2_inv_1
xfb1 fb1 feed1 vdd 0 sg13g2_inv_1
xfb0 fb0 feed0 vdd 0 sg13g2_inv_1

* Feed path with the wire loads of pb_top
* pb_dac hangs on NBIAS and the IREF pin by its gates alone, so it is left out.
xbias 0 iref nbias pfeed pcasf pb_bias
xfeed vdd 0 pfeed pcasf fen f4 f3 f2 f1 f0 fb4 fb3 fb2 fb1 fb0 ifeed pb_feed
cw_nbias nbias 0 40f
cw_iref iref 0 40f
cw_ifeed ifeed 0 30f
cw_pfeed pfeed 0 20f

* Ring node held through 100 ohm
* 0.65 V is the running ring's supply node at tt and 27 C with 124 uA, next to the 121.9 uA that
* the typical die's code 7 selects (ring characterisation, schematic).
vring ring 0 {ring_node}
rring ifeed ring 100

.control
set num_threads=1
op

* One operating point a word, one line each in the data file
* Every op opens a new plot, so the loop keeps its state in shell variables. echo prints six
* digits, too few for a DNL of 1e-4 LSB, so wrdata writes the values, appending after the first.
set wr_singlescale
unset appendwrite
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let high = v(vdd)
  let low = 0
  let rest = $word
  foreach bit 4 3 2 1 0
    let weight = 2^$bit
    if rest ge weight
      alter vword$bit = $&high
      let rest = rest - weight
    else
      alter vword$bit = $&low
    end
  end
  op
  let word_number = $word
  let current_ua = 1e6*i(vring)
  let node_v = v(ifeed)
  wrdata linearity_feed.dat word_number current_ua node_v
  set appendwrite
end
let full_scale_ua = current_ua
print full_scale_ua
quit
.endc
.end
