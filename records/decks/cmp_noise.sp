Comparator noise at its decision point, with the compare node's sources
.include ../../benches/iref_source.spice

vdd vdd 0 {vdd}
* 100 uA reference from its own supply through a PMOS mirror
vref_supply vref_supply 0 {vdd}
iset iset 0 100u
xiref vref_supply iset iref iref_mirror
vrg vrg_source 0 0.6
rrg vrg_source vref_g 1k
vrd vrd_source 0 0.3
rrd vrd_source vref_d 1k

* Detector enabled, feed off, as while calibrating
ven en_source 0 {vdd}
ren en_source en_det 1k
vdone done_source 0 0
rdone done_source done 1k

* Clock high until 20 ns, so operating points and .noise find the comparator in reset
vclk clk_source 0 pulse({vdd} 0 20n 0.1n 0.1n 49.9n 100n)
rclk clk_source clk 100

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
xck clkc clk enb vdd 0 sg13g2_nor2_1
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

* Blocks of pb_top, with their wire loads
xbias 0 iref nbias pfeed pcasf pb_bias
xcore vdd 0 vref_g vref_d nbias en enb cmp_p pb_core
xdac vdd 0 nbias iref b4 b3 b2 b1 b0 bb4 bb3 bb2 bb1 bb0 cmp_p pb_dac
xload vdd 0 en cmp_p vmid pb_load
xcmp vdd 0 en cmp_p vmid clkc q pb_cmp
xfeed vdd 0 pfeed pcasf fen 0 0 0 0 0 vdd vdd vdd vdd vdd ifeed pb_feed
rfeed_off ifeed 0 10k
cw_cmp cmp_p 0 30f
cw_vmid vmid 0 20f
cw_nbias nbias 0 40f
cw_iref iref 0 40f
cw_ifeed ifeed 0 30f
cw_pfeed pfeed 0 20f
cw_clkc clkc 0 10f

* Next stage of the decision, a flip-flop input of inverter size
xnext next q vdd 0 sg13g2_inv_1

* Transfer probe into the compare node
* It carries no DC current and only names the input of .noise and the AC transfer.
iprobe 0 cmp_p dc 0 ac 1

.control
set num_threads=1
* ngspice runs .noise only with the Sparse solver, and the sign-off header selects KLU.
option sparse
op
let supply = v(vdd)
set high = "$&supply"
let half_supply = 0.5*supply
set half = "$&half_supply"

* Search of pb_sar at DC, then the word above the code for the LSB, then the code again
* Steps 4 to 0 are the trial bits, -1 the word above and -2 the code. A trial bit stays when the
* copy is larger than the DAC, which puts CMP_P above VMID.
set code = 0
foreach step 4 3 2 1 0 -1 -2
  if $step ge 0
    let word = $code + 2^$step
  else
    if $step eq -1
      let word = $code + 1 - 2*($code eq 31)
    else
      let word = $code
    end
  end
  set word = "$&word"
  let rest = $word
  foreach bit 4 3 2 1 0
    let weight = 2^$bit
    if rest ge weight
      alter vword$bit = $high
      let rest = rest - weight
    else
      alter vword$bit = 0
    end
  end
  op
  let offset_v = v(cmp_p) - v(vmid)
  if $step ge 0
    if offset_v gt 0
      set code = "$word"
    end
  else
    if $step eq -1
      set offset_above = "$&offset_v"
    else
      set offset_code = "$&offset_v"
    end
  end
end
let lsb_mv = 1000*abs($offset_code - $offset_above)
let offset_mv = 1000*$offset_code
echo "decision_code = $code"
echo "offset_mv = $&offset_mv"
echo "lsb_mv = $&lsb_mv"

* Transfer of a compare-node current at 1 Hz
ac lin 1 1 1
let transimpedance_ohm = mag(v(cmp_p) - v(vmid))
let preamp_gain_ohm = mag(v(xcmp.op) - v(xcmp.on))
echo "transimpedance_ohm = $&transimpedance_ohm"
echo "preamp_gain_ohm = $&preamp_gain_ohm"

* Preamplifier output noise, every device's share
noise v(xcmp.op, xcmp.on) iprobe dec 10 1 10g 1
let preamp_noise_uv = 1e6*onoise_total
echo "preamp_noise_uv = $&preamp_noise_uv"
setplot previous
write cmp_noise.raw

* First evaluation after the clock's fall at 20 ns
save v(xcmp.clki) v(xcmp.xs) v(xcmp.xr) @n.xcmp.xmlp.nsg13_lv_nmos[gm] @n.xcmp.xmln.nsg13_lv_nmos[gm] @n.xcmp.xmlp.nsg13_lv_nmos[sid] @n.xcmp.xmln.nsg13_lv_nmos[sid]
tran 2p 30n 19n 2p
let inner = 0.5*(v(xcmp.xs) + v(xcmp.xr))
let gm_p = @n.xcmp.xmlp.nsg13_lv_nmos[gm]
let gm_n = @n.xcmp.xmln.nsg13_lv_nmos[gm]
let sid_p = @n.xcmp.xmlp.nsg13_lv_nmos[sid]
let sid_n = @n.xcmp.xmln.nsg13_lv_nmos[sid]
meas tran clock_s when v(xcmp.clki)=$half rise=1
meas tran inner_s when inner=$half fall=1
let integration_ps = 1e12*(inner_s - clock_s)
echo "integration_ps = $&integration_ps"
set wr_singlescale
set wr_vecnames
wrdata cmp_noise_latch.dat v(xcmp.clki) inner gm_p gm_n sid_p sid_n
quit
.endc
.end
