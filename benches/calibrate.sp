Full calibration at one die, pb_sar on Icarus through d_cosim
.include ../spice/pb_bias.spice
.include ../spice/pb_detect.spice
.include pb_sar_cosim.spice
.include iref_source.spice
.param skew=0
* The skew mode's second search ends 17 cycles after the first.
.param stop={3.15u + skew*1.7u}
.csparam stop={stop}

* The feed side is off until DONE, so only the calibration side of pb_top is simulated. That cut the run
* at tt from 52 to 14 s of CPU and left the code and its unquantised value unchanged.

* supplies and bench references
vdd_src vdd_in 0 pwl(0 0 0.5u {vdd})
rdd vdd_in vdd 0.5
* supply decoupling beside the block, as on the die
cdd vdd 0 100p
* 100 uA reference from its own supply through a PMOS mirror, ramped with VDD
vref_supply vref_supply 0 pwl(0 0 0.5u {vdd})
iset iset 0 pwl(0 0 0.5u 100u)
xiref vref_supply iset iref iref_mirror
vrg vrg_src 0 pwl(0 0 0.5u 0.6)
rrg vrg_src vref_g 1k
vrd vrd_src 0 pwl(0 0 0.5u 0.3)
rrd vrd_src vref_d 1k

* 10 MHz clock, power-good and the mode pin
vclk clk_src 0 pulse(0 {vdd} 0.65u 0.1n 0.1n 49.9n 100n)
rclk clk_src clk 100
vpg pg_src 0 pwl(0 0 1.02u 0 1.021u {vdd})
rpg pg_src pg 1k
vskew skew_src 0 pwl(0 0 0.5u {vdd*skew})
rskew skew_src skew_pin 1k

xsar vdd 0 clk pg skew_pin cmp en_cal en_det en_pbias en_pdet dac4 dac3 dac2 dac1 dac0 feed4 feed3 feed2 feed1 feed0
+ code4 code3 code2 code1 code0 codep4 codep3 codep2 codep1 codep0 done ring_en pb_sar_cosim
xbias 0 iref nbias pfeed pcasf pb_bias
xdetect vdd 0 vref_g vref_d iref nbias clk en_cal en_det en_pbias en_pdet dac4 dac3 dac2 dac1 dac0 cmp pb_detect

* feed reference legs of pb_bias, loaded as pb_feed's diodes load them
rpf vdd pfeed 20k
rpc vdd pcasf 100k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(pg) v(clk) v(en_det) v(en_pdet) v(done) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) v(code4) v(code3) v(code2) v(code1) v(code0) v(codep4) v(codep3) v(codep2) v(codep1) v(codep0) v(feed4) v(feed3) v(feed2) v(feed1) v(feed0) v(xdetect.cmp_p) v(xdetect.vmid) v(xdetect.xcore.vcasp) v(xdetect.xcore.xoa_pb) v(xdetect.xcmp.nb) v(xdetect.xpdet.vcasp) v(xdetect.xpdet.vcn)
* A relative tolerance of 1e-3 halves the run and moved the unquantised code by 0.003 LSB at tt. The
* trapezoidal rule, damped a little as in the top bench, takes a third off again and gave the same code, cycle
* count and unquantised code within 0.001 LSB as gear at ss, -40 C and 1.08 V. The step limit stays at 2 ns,
* since at 5 ns a mismatch sample at ss_cold stopped 26 cycles after power-good with either rule.
option reltol=1e-3 method=trap xmu=0.45
tran 0.2n $&stop 0 2n
let cmp_p = v(xdetect.cmp_p)
let vmid = v(xdetect.vmid)
let vcasp = v(xdetect.xcore.vcasp)
* pb_core comes from its extracted layout, where the op-amp's inner nets are flattened to xoa_NAME.
let opamp_bias = v(xdetect.xcore.xoa_pb)
let cmp_bias = v(xdetect.xcmp.nb)
let pdet_bias = v(xdetect.xpdet.vcasp)
let pdet_cascode = v(xdetect.xpdet.vcn)
wrdata calibrate.dat pg clk en_det en_pdet done dac4 dac3 dac2 dac1 dac0 code4 code3 code2 code1 code0 codep4 codep3 codep2 codep1 codep0 feed4 feed3 feed2 feed1 feed0 cmp_p vmid vcasp opamp_bias cmp_bias pdet_bias pdet_cascode
.endc
.end
