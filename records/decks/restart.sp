Calibration restarted by a power-good drop during the bit trials, pb_sar on Icarus through d_cosim
.include ../../spice/pb_top.spice
.include ../../benches/pb_sar_cosim.spice
.include ../../benches/ring_load.spice
.include ../../benches/iref_source.spice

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

* 10 MHz clock
vclk clk_src 0 pulse(0 {vdd} 0.65u 0.1n 0.1n 49.9n 100n)
rclk clk_src clk 100

* Power-good rises, drops at cycle 16 of the first calibration for one clock cycle and rises again
* The drop falls between the second and third bit trials, with the detector and comparator fully on.
vpg pg_src 0 pwl(0 0 1.02u 0 1.021u {vdd} 2.62u {vdd} 2.621u 0 2.72u 0 2.721u {vdd})
rpg pg_src pg 1k

* N mode
rskew skew_pin 0 1k
xsar vdd 0 clk pg skew_pin cmp en_cal en_det en_pbias en_pdet dac4 dac3 dac2 dac1 dac0 feed4 feed3 feed2 feed1 feed0
+ code4 code3 code2 code1 code0 codep4 codep3 codep2 codep1 codep0 done ring_en pb_sar_cosim
xtop vdd 0 vref_g vref_d iref clk en_cal en_det en_pbias en_pdet dac4 dac3 dac2 dac1 dac0 feed4 feed3 feed2 feed1 feed0 done cmp ifeed pb_top

* ring held, the feed is only loaded here
xring ifeed 0 ring_en a1 b1 vdd ring_load

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(pg) v(clk) v(en_det) v(done) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) v(code4) v(code3) v(code2) v(code1) v(code0) v(feed4) v(feed3) v(feed2) v(feed1) v(feed0) v(xtop.xdetect.cmp_p) v(xtop.xdetect.vmid) v(xtop.xdetect.xcore.vcasp) v(xtop.xdetect.xcore.xoa_pb) v(xtop.xdetect.xcmp.nb) v(xtop.xdetect.xcmp.vdda) v(xtop.xdetect.xcore.xoa_n1) v(xtop.xdetect.xcore.xoa_cc)
* The relative tolerance of the calibration bench, so that both calibrations compare on equal terms.
option reltol=1e-3
tran 0.2n 4.85u 0 2n
let cmp_p = v(xtop.xdetect.cmp_p)
let vmid = v(xtop.xdetect.vmid)
let vcasp = v(xtop.xdetect.xcore.vcasp)
* pb_core comes from its extracted layout, where the op-amp's inner nets are flattened to xoa_NAME.
let opamp_bias = v(xtop.xdetect.xcore.xoa_pb)
let cmp_bias = v(xtop.xdetect.xcmp.nb)
let cmp_supply = v(xtop.xdetect.xcmp.vdda)
let miller = v(xtop.xdetect.xcore.xoa_n1)
let miller_cap = v(xtop.xdetect.xcore.xoa_cc)
wrdata restart.dat pg clk en_det done dac4 dac3 dac2 dac1 dac0 code4 code3 code2 code1 code0 feed4 feed3 feed2 feed1 feed0 cmp_p vmid vcasp opamp_bias cmp_bias cmp_supply miller miller_cap
.endc
.end
