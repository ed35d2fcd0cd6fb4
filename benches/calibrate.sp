Full calibration at one die, pb_sar on Icarus through d_cosim
.include ../spice/pb_top.spice
.include pb_sar_cosim.spice
.include ring_load.spice

* supplies and bench references
vdd_src vdd_in 0 pwl(0 0 0.5u {vdd})
rdd vdd_in vdd 0.5
iref 0 iref pwl(0 0 0.5u 100u)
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
save v(pg) v(clk) v(en_det) v(done) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) v(code4) v(code3) v(code2) v(code1) v(code0) v(feed4) v(feed3) v(feed2) v(feed1) v(feed0) v(xtop.cmp_p) v(xtop.vmid) v(xtop.xcore.vcasp)
tran 0.2n 3.95u 0 2n
let cmp_p = v(xtop.cmp_p)
let vmid = v(xtop.vmid)
let vcasp = v(xtop.xcore.vcasp)
wrdata calibrate.dat pg clk en_det done dac4 dac3 dac2 dac1 dac0 code4 code3 code2 code1 code0 feed4 feed3 feed2 feed1 feed0 cmp_p vmid vcasp
.endc
.end
