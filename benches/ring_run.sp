Ring run at a held feed word, with the feed path of pb_top and the detector left out
.include ../spice/pb_bias.spice
.include ../spice/pb_output.spice
.include ring_load.spice
.include iref_source.spice
.param word4=1 word3=0 word2=0 word1=0 word0=0

* The detectors are powered down while the ring runs, so only pb_bias and the feed side of pb_top are
* simulated. That keeps the run at about a fifth of the devices.

* supplies and bench references
vdd_src vdd_in 0 {vdd}
rdd vdd_in vdd 0.5
* supply decoupling beside the block, as on the die
cdd vdd 0 100p
* 100 uA reference from its own supply through a PMOS mirror
vref_supply vref_supply 0 {vdd}
iset iset 0 100u
xiref vref_supply iset iref iref_mirror

* held logic levels through a driver's resistance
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
vdone done_src 0 pwl(0 0 2n 0 2.1n {vdd})
rdone done_src done 300
vre ring_en_src 0 pwl(0 0 52n 0 52.1n {vdd})
rre ring_en_src ring_en 300

* feed path and the ring, with the wire loads of pb_top
xbias 0 iref nbias pfeed pcasf pb_bias
xoutput vdd 0 pfeed pcasf feed4 feed3 feed2 feed1 feed0 done ifeed pb_output
cw_nbias nbias 0 40f
cw_iref iref 0 40f
vring ring_gnd 0 0
xring ifeed ring_gnd ring_en a1 b1 vdd ring_load

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(a1) v(b1) v(ifeed) i(vring)
* A relative tolerance of 1e-3 halves the run. The trapezoidal rule, damped a little as in the top bench, takes
* a fifth off again and reads 0.4% below a gear run at 1e-4, where gear at 1e-3 read 0.6% below (ss die, -40 C,
* 1.08 V). The step stays at TSTEP, since a 1 ns limit let the undamped rule ring and read 3.5% fast.
option reltol=1e-3 method=trap xmu=0.45
tran 0.1n 152n
let vr = v(ifeed)
let iring = i(vring)
wrdata ring_run.dat a1 b1 vr iring
.endc
.end
