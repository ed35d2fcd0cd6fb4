Whole circuit from a supply ramp, pb_sar as kit cells, ring load released after calibration
.include ../spice/pb_top.spice
.include ../build/rtl/pb_sar_cells.spice
.include ring_load.spice
.include iref_source.spice
.param skew=0
* The skew mode's second search ends 17 cycles after the first.
.param stop={3.2u + skew*1.7u}
.csparam stop={stop}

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
+ code4 code3 code2 code1 code0 codep4 codep3 codep2 codep1 codep0 done ring_en pb_sar_cells
xtop vdd 0 vref_g vref_d iref clk en_cal en_det en_pbias en_pdet dac4 dac3 dac2 dac1 dac0 feed4 feed3 feed2 feed1 feed0 done cmp ifeed pb_top

* ring, its ground return measured for the feed current
vring ring_gnd 0 0
xring ifeed ring_gnd ring_en a1 b1 vdd ring_load

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(pg) v(clk) v(en_det) v(en_pdet) v(done) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) v(code4) v(code3) v(code2) v(code1) v(code0) v(codep4) v(codep3) v(codep2) v(codep1) v(codep0) v(feed4) v(feed3) v(feed2) v(feed1) v(feed0) v(xtop.xdetect.cmp_p) v(xtop.xdetect.vmid) v(xtop.xdetect.xcore.vcasp) v(xtop.xdetect.xcore.xoa_pb) v(xtop.xdetect.xcmp.nb) v(xtop.xdetect.xpdet.vcasp) v(xtop.xdetect.xpdet.vcn) v(a1) v(b1) v(ifeed) i(vdd_src) i(vring)
* A little damping (xmu 0.45) keeps the trapezoidal rule from ringing on the stiff supply node, where the
* undamped rule stopped with a timestep too small in the skew-mode top run at tt.
option reltol=1e-3 method=trap xmu=0.45
tran 0.2n $&stop 0 5n
let cmp_p = v(xtop.xdetect.cmp_p)
let vmid = v(xtop.xdetect.vmid)
let vcasp = v(xtop.xdetect.xcore.vcasp)
* pb_core comes from its extracted layout, where the op-amp's inner nets are flattened to xoa_NAME.
let opamp_bias = v(xtop.xdetect.xcore.xoa_pb)
let cmp_bias = v(xtop.xdetect.xcmp.nb)
let pdet_bias = v(xtop.xdetect.xpdet.vcasp)
let pdet_cascode = v(xtop.xdetect.xpdet.vcn)
let idd = -i(vdd_src)
let iring = i(vring)
let vr = v(ifeed)
wrdata top.dat pg clk en_det en_pdet done dac4 dac3 dac2 dac1 dac0 code4 code3 code2 code1 code0 codep4 codep3 codep2 codep1 codep0 feed4 feed3 feed2 feed1 feed0 cmp_p vmid vcasp opamp_bias cmp_bias pdet_bias pdet_cascode idd iring a1 b1 vr
.endc
.end
