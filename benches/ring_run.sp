Ring run at a held feed word, detector off
.include ../spice/pb_top.spice
.include ring_load.spice
.param word4=1 word3=0 word2=0 word1=0 word0=0

* supplies and bench references
vdd_src vdd_in 0 {vdd}
rdd vdd_in vdd 0.5
iref 0 iref 100u
vrg vrg_src 0 0.6
rrg vrg_src vref_g 1k
vrd vrd_src 0 0.3
rrd vrd_src vref_d 1k

* held logic levels through a driver's resistance
vlow low_src 0 0
rlow low_src low 300
vf4 f4_src 0 {vdd*word4}
rf4 f4_src feed4 300
vf3 f3_src 0 {vdd*word3}
rf3 f3_src feed3 300
vf2 f2_src 0 {vdd*word2}
rf2 f2_src feed2 300
vf1 f1_src 0 {vdd*word1}
rf1 f1_src feed1 300
vf0 f0_src 0 {vdd*word0}
rf0 f0_src feed0 300
vdone done_src 0 pwl(0 0 20n 0 20.1n {vdd})
rdone done_src done 300
vre ring_en_src 0 pwl(0 0 70n 0 70.1n {vdd})
rre ring_en_src ring_en 300
vclk clk_src 0 0
rclk clk_src clk 100

xtop vdd 0 vref_g vref_d iref clk low low low low low low feed4 feed3 feed2 feed1 feed0 done cmp ifeed pb_top
vring ring_gnd 0 0
xring ifeed ring_gnd ring_en a1 b1 vdd ring_load

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(a1) v(b1) v(ifeed) i(vring)
option trtol=1
tran 0.1n 170n
let vr = v(ifeed)
let iring = i(vring)
wrdata ring_run.dat a1 b1 vr iring
.endc
.end
