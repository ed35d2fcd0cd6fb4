DAC current over all 32 words with the compare node held at VMID
.include ../../benches/iref_source.spice

vdd vdd 0 {vdd}
* 100 uA reference from its own supply through a PMOS mirror
vref_supply vref_supply 0 {vdd}
iset iset 0 100u
xiref vref_supply iset iref iref_mirror

* Detector enabled, feed off, as while calibrating
ven en_source 0 {vdd}
ren en_source en_det 1k
vdone done_source 0 0
rdone done_source done 1k

* Word through 1 kohm, set by the control loop
vword4 word4_source 0 0
vword3 word3_source 0 0
vword2 word2_source 0 0
vword1 word1_source 0 0
vword0 word0_source 0 0
rword4 word4_source dac4 1k
rword3 word3_source dac3 1k
rword2 word2_source dac2 1k
rword1 word1_source dac1 1k
rword0 word0_source dac0 1k

* Buffers of pb_top
xie1 enb en_det vdd 0 sg13g2_inv_1
xie2 en enb vdd 0 sg13g2_inv_1
xid1 doneb done vdd 0 sg13g2_inv_1
xid2 fen doneb vdd 0 sg13g2_inv_1
xb4 b4 dac4 vdd 0 sg13g2_buf_1
xb3 b3 dac3 vdd 0 sg13g2_buf_1
xb2 b2 dac2 vdd 0 sg13g2_buf_1
xb1 b1 dac1 vdd 0 sg13g2_buf_1
xb0 b0 dac0 vdd 0 sg13g2_buf_1
xbb4 bb4 dac4 enb vdd 0 sg13g2_nor2_1
xbb3 bb3 dac3 enb vdd 0 sg13g2_nor2_1
xbb2 bb2 dac2 enb vdd 0 sg13g2_nor2_1
xbb1 bb1 dac1 enb vdd 0 sg13g2_nor2_1
xbb0 bb0 dac0 enb vdd 0 sg13g2_nor2_1

* Blocks, with the feed in its calibration state
xbias 0 iref nbias pfeed pcasf pb_bias
xdac vdd 0 nbias iref b4 b3 b2 b1 b0 bb4 bb3 bb2 bb1 bb0 cmp_p pb_dac
xfeed vdd 0 pfeed pcasf fen 0 0 0 0 0 vdd vdd vdd vdd vdd ifeed_off pb_feed
rfeed_off ifeed_off 0 10k
cw_nbias nbias 0 40f
cw_iref iref 0 40f
cw_cmp cmp_p 0 30f

* VMID from pb_load
* Its own compare pin is left to R_L alone, so VMID is the unloaded trip point. The DAC
* output is held by a source set to that voltage through 100 ohm, which moves the node by
* at most 5 mV at full scale.
xload vdd 0 en load_cmp vmid pb_load
vhold hold 0 0.5
rhold hold cmp_p 100

.control
set num_threads=1
op
let vmid_v = v(vmid)
alter vhold = $&vmid_v
echo "vmid_v = $&vmid_v"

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
  let current_ua = -1e6*i(vhold)
  let node_v = v(cmp_p)
  wrdata linearity_dac.dat word_number current_ua node_v
  set appendwrite
end
let full_scale_ua = current_ua
print full_scale_ua
quit
.endc
.end
