Full calibration at one die, pb_sar on Icarus through d_cosim
.include ../spice/pb_top.spice
.include pb_sar_cosim.spice
.include ring_load.spice
.include iref_source.spice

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

* 10 MHz clock and power-good
vclk clk_src 0 pulse(0 {vdd} 0.65u 0.1n 0.1n 49.9n 100n)
rclk clk_src clk 100
vpg pg_src 0 pwl(0 0 1.02u 0 1.021u {vdd})
rpg pg_src pg 1k

xsar vdd 0 clk pg cmp en_det dac4 dac3 dac2 dac1 dac0 feed4 feed3 feed2 feed1 feed0 code4 code3 code2 code1 code0 done ring_en pb_sar_cosim
xtop vdd 0 vref_g vref_d iref clk en_det dac4 dac3 dac2 dac1 dac0 feed4 feed3 feed2 feed1 feed0 done cmp ifeed pb_top

* ring held, the feed is only loaded here
xring ifeed 0 ring_en a1 b1 vdd ring_load

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(pg) v(clk) v(en_det) v(done) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) v(code4) v(code3) v(code2) v(code1) v(code0) v(feed4) v(feed3) v(feed2) v(feed1) v(feed0) v(xtop.cmp_p) v(xtop.vmid) v(xtop.xcore.vcasp) v(xtop.xcore.xoa_pb) v(xtop.xcmp.nb)
* A relative tolerance of 1e-3 halves the run and moved the unquantised code by 0.003 LSB at tt.
option reltol=1e-3
tran 0.2n 3.15u 0 2n
let cmp_p = v(xtop.cmp_p)
let vmid = v(xtop.vmid)
let vcasp = v(xtop.xcore.vcasp)
* pb_core comes from its extracted layout, where the op-amp's inner nets are flattened to xoa_NAME.
let opamp_bias = v(xtop.xcore.xoa_pb)
let cmp_bias = v(xtop.xcmp.nb)
wrdata calibrate.dat pg clk en_det done dac4 dac3 dac2 dac1 dac0 code4 code3 code2 code1 code0 feed4 feed3 feed2 feed1 feed0 cmp_p vmid vcasp opamp_bias cmp_bias
.endc
.end
