pb_sar kit cells beside the d_cosim RTL, one calibration at tt

* Plain ngspice deck, run from a folder under build/rtl/check beside copies of the two netlists and the kit's
* .spiceinit. rtl.mk sets skew_mode to 1 in the copy of the skew mode run.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include pb_sar_cells.spice
.include pb_sar_cosim.spice

.param skew_mode = 0
.param vdd = 1.2
.param period = 100n
.csparam skew_mode = {skew_mode}
.option method=gear reltol=1e-4

* Supplies, the output loads on their own rail
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}

* Clock, 10 MHz with 100 ps edges, rising edges at 50 ns + k * 100 ns
Vclk clk 0 pulse(0 {vdd} 50n 100p 100p 49.9n {period})
Rclk_cells clk clk_cells 50
Rclk_cosim clk clk_cosim 50

* Power-good rises 20 ns before a clock edge, so cycle 0 is the edge at 250 ns
Vpg pg 0 pwl(0 0 230n 0 231n {vdd})
Rpg_cells pg pg_cells 1k
Rpg_cosim pg pg_cosim 1k

* Mode pin, settled well before power-good
Vskew skew 0 pwl(0 0 100n 0 101n {vdd * skew_mode})
Rskew_cells skew skew_cells 1k
Rskew_cosim skew skew_cosim 1k

* Comparator pattern 1 0 1 1 0 for the N reads at cycles 15 to 19, so the code is 10110, and 0 1 1 0 1 for the
* P reads at cycles 32 to 36, so the P code is 01101
Vcmp cmp 0 pwl(0 0 1710n 0 1711n {vdd} 1810n {vdd} 1811n 0 1910n 0 1911n {vdd}
+ 2110n {vdd} 2111n 0 3510n 0 3511n {vdd} 3710n {vdd} 3711n 0 3810n 0 3811n {vdd})
Rcmp_cells cmp cmp_cells 1k
Rcmp_cosim cmp cmp_cosim 1k

Xcells vdd 0 clk_cells pg_cells skew_cells cmp_cells en_cal_cells en_det_cells en_pbias_cells en_pdet_cells
+ dac4_cells dac3_cells dac2_cells dac1_cells dac0_cells feed4_cells feed3_cells feed2_cells feed1_cells
+ feed0_cells code4_cells code3_cells code2_cells code1_cells code0_cells codep4_cells codep3_cells
+ codep2_cells codep1_cells codep0_cells done_cells ring_en_cells pb_sar_cells
Xcosim vdd 0 clk_cosim pg_cosim skew_cosim cmp_cosim en_cal_cosim en_det_cosim en_pbias_cosim en_pdet_cosim
+ dac4_cosim dac3_cosim dac2_cosim dac1_cosim dac0_cosim feed4_cosim feed3_cosim feed2_cosim feed1_cosim
+ feed0_cosim code4_cosim code3_cosim code2_cosim code1_cosim code0_cosim codep4_cosim codep3_cosim
+ codep2_cosim codep1_cosim codep0_cosim done_cosim ring_en_cosim pb_sar_cosim

* Next stage of every output, a kit inverter (Y A VDD VSS)
.subckt next_stage VDD VSS en_cal en_det en_pbias en_pdet dac4 dac3 dac2 dac1 dac0 feed4 feed3 feed2 feed1
+ feed0 code4 code3 code2 code1 code0 codep4 codep3 codep2 codep1 codep0 done ring_en
Xen_cal load_en_cal en_cal VDD VSS sg13g2_inv_1
Xen_det load_en_det en_det VDD VSS sg13g2_inv_1
Xen_pbias load_en_pbias en_pbias VDD VSS sg13g2_inv_1
Xen_pdet load_en_pdet en_pdet VDD VSS sg13g2_inv_1
Xdac4 load_dac4 dac4 VDD VSS sg13g2_inv_1
Xdac3 load_dac3 dac3 VDD VSS sg13g2_inv_1
Xdac2 load_dac2 dac2 VDD VSS sg13g2_inv_1
Xdac1 load_dac1 dac1 VDD VSS sg13g2_inv_1
Xdac0 load_dac0 dac0 VDD VSS sg13g2_inv_1
Xfeed4 load_feed4 feed4 VDD VSS sg13g2_inv_1
Xfeed3 load_feed3 feed3 VDD VSS sg13g2_inv_1
Xfeed2 load_feed2 feed2 VDD VSS sg13g2_inv_1
Xfeed1 load_feed1 feed1 VDD VSS sg13g2_inv_1
Xfeed0 load_feed0 feed0 VDD VSS sg13g2_inv_1
Xcode4 load_code4 code4 VDD VSS sg13g2_inv_1
Xcode3 load_code3 code3 VDD VSS sg13g2_inv_1
Xcode2 load_code2 code2 VDD VSS sg13g2_inv_1
Xcode1 load_code1 code1 VDD VSS sg13g2_inv_1
Xcode0 load_code0 code0 VDD VSS sg13g2_inv_1
Xcodep4 load_codep4 codep4 VDD VSS sg13g2_inv_1
Xcodep3 load_codep3 codep3 VDD VSS sg13g2_inv_1
Xcodep2 load_codep2 codep2 VDD VSS sg13g2_inv_1
Xcodep1 load_codep1 codep1 VDD VSS sg13g2_inv_1
Xcodep0 load_codep0 codep0 VDD VSS sg13g2_inv_1
Xdone load_done done VDD VSS sg13g2_inv_1
Xring_en load_ring_en ring_en VDD VSS sg13g2_inv_1
.ends next_stage

Xload_cells vdd_load 0 en_cal_cells en_det_cells en_pbias_cells en_pdet_cells dac4_cells dac3_cells
+ dac2_cells dac1_cells dac0_cells feed4_cells feed3_cells feed2_cells feed1_cells feed0_cells code4_cells
+ code3_cells code2_cells code1_cells code0_cells codep4_cells codep3_cells codep2_cells codep1_cells
+ codep0_cells done_cells ring_en_cells next_stage
Xload_cosim vdd_load 0 en_cal_cosim en_det_cosim en_pbias_cosim en_pdet_cosim dac4_cosim dac3_cosim
+ dac2_cosim dac1_cosim dac0_cosim feed4_cosim feed3_cosim feed2_cosim feed1_cosim feed0_cosim code4_cosim
+ code3_cosim code2_cosim code1_cosim code0_cosim codep4_cosim codep3_cosim codep2_cosim codep1_cosim
+ codep0_cosim done_cosim ring_en_cosim next_stage

.control
set num_threads=1
set noinit
save pg en_cal_cells en_det_cells en_pbias_cells en_pdet_cells done_cells ring_en_cells
+ dac4_cells dac3_cells dac2_cells dac1_cells dac0_cells
+ feed4_cells feed3_cells feed2_cells feed1_cells feed0_cells
+ code4_cells code3_cells code2_cells code1_cells code0_cells
+ codep4_cells codep3_cells codep2_cells codep1_cells codep0_cells
+ en_cal_cosim en_det_cosim en_pbias_cosim en_pdet_cosim done_cosim ring_en_cosim
+ dac4_cosim dac3_cosim dac2_cosim dac1_cosim dac0_cosim
+ feed4_cosim feed3_cosim feed2_cosim feed1_cosim feed0_cosim
+ code4_cosim code3_cosim code2_cosim code1_cosim code0_cosim
+ codep4_cosim codep3_cosim codep2_cosim codep1_cosim codep0_cosim vdd#branch

* DONE at 2.25 us in N mode and 3.95 us in skew mode, each followed by a held stretch
if skew_mode
  let t_end = 4.3u
  let t_final = 4.25u
else
  let t_end = 2.7u
  let t_final = 2.6u
end
let t_run = t_end - 0.2u
let t_cal = t_end - 0.5u
tran 2n $&t_end

meas tran t_pg when v(pg)=0.6 rise=1
meas tran idd_cal avg vdd#branch from=0.5u to=$&t_cal
meas tran idd_run avg vdd#branch from=$&t_run to=$&t_end
let logic_idd_cal_ua = -idd_cal * 1e6
let logic_idd_run_ua = -idd_run * 1e6
print skew_mode
print logic_idd_cal_ua logic_idd_run_ua

* Cycles count from the edge at 250 ns. A failed meas keeps the value of the last one, so each is cleared
* first and a missing edge reads as cycle -2.5.
let cycle_time = 100n
foreach dut cells cosim
  let t_cal_rise = 0
  let t_cal_fall = 0
  let t_en_rise = 0
  let t_en_fall = 0
  let t_pbias_rise = 0
  let t_pdet_rise = 0
  let t_pdet_fall = 0
  let t_done = 0
  let t_ring = 0
  meas tran t_cal_rise when v(en_cal_$dut)=0.6 rise=1
  meas tran t_cal_fall when v(en_cal_$dut)=0.6 fall=1
  meas tran t_en_rise when v(en_det_$dut)=0.6 rise=1
  meas tran t_en_fall when v(en_det_$dut)=0.6 fall=1
  meas tran t_done when v(done_$dut)=0.6 rise=1
  meas tran t_ring when v(ring_en_$dut)=0.6 rise=1
  meas tran dac4_settle find v(dac4_$dut) at=1.5u
  meas tran dac3_settle find v(dac3_$dut) at=1.5u
  meas tran pbias_high find v(en_pbias_$dut) at=1.5u
  meas tran pdet_high find v(en_pdet_$dut) at=1.5u
  let code = 16*(v(code4_$dut) gt 0.6) + 8*(v(code3_$dut) gt 0.6) + 4*(v(code2_$dut) gt 0.6) + 2*(v(code1_$dut) gt 0.6) + (v(code0_$dut) gt 0.6)
  let codep = 16*(v(codep4_$dut) gt 0.6) + 8*(v(codep3_$dut) gt 0.6) + 4*(v(codep2_$dut) gt 0.6) + 2*(v(codep1_$dut) gt 0.6) + (v(codep0_$dut) gt 0.6)
  let feed = 16*(v(feed4_$dut) gt 0.6) + 8*(v(feed3_$dut) gt 0.6) + 4*(v(feed2_$dut) gt 0.6) + 2*(v(feed1_$dut) gt 0.6) + (v(feed0_$dut) gt 0.6)
  meas tran code_word find code at=$&t_final
  meas tran codep_word find codep at=$&t_final
  meas tran feed_word find feed at=$&t_final
  let en_cal_rise_cycle_$dut = (t_cal_rise - 250n) / cycle_time
  let en_cal_fall_cycle_$dut = (t_cal_fall - 250n) / cycle_time
  let en_rise_cycle_$dut = (t_en_rise - 250n) / cycle_time
  let en_fall_cycle_$dut = (t_en_fall - 250n) / cycle_time
  let done_cycle_$dut = (t_done - 250n) / cycle_time
  let ring_en_cycle_$dut = (t_ring - 250n) / cycle_time
  let cycles_from_pg_$dut = (t_done - t_pg) / cycle_time
  let dac_settle_$dut = 2*(dac4_settle gt 0.6) + (dac3_settle gt 0.6)
  let en_p_at_settle_$dut = 2*(pbias_high gt 0.6) + (pdet_high gt 0.6)
  let code_$dut = code_word
  let codep_$dut = codep_word
  let feed_$dut = feed_word

  * P detector, skew mode only
  if skew_mode
    meas tran t_pbias_rise when v(en_pbias_$dut)=0.6 rise=1
    meas tran t_pdet_rise when v(en_pdet_$dut)=0.6 rise=1
    meas tran t_pdet_fall when v(en_pdet_$dut)=0.6 fall=1
    meas tran dac4_p_settle find v(dac4_$dut) at=3.2u
    meas tran dac3_p_settle find v(dac3_$dut) at=3.2u
    let en_pbias_rise_cycle_$dut = (t_pbias_rise - 250n) / cycle_time
    let en_pdet_rise_cycle_$dut = (t_pdet_rise - 250n) / cycle_time
    let en_pdet_fall_cycle_$dut = (t_pdet_fall - 250n) / cycle_time
    let dac_settle_p_$dut = 2*(dac4_p_settle gt 0.6) + (dac3_p_settle gt 0.6)
  end
end
print en_cal_rise_cycle_cells en_cal_rise_cycle_cosim en_cal_fall_cycle_cells en_cal_fall_cycle_cosim
print en_rise_cycle_cells en_rise_cycle_cosim en_fall_cycle_cells en_fall_cycle_cosim
print done_cycle_cells done_cycle_cosim ring_en_cycle_cells ring_en_cycle_cosim
print cycles_from_pg_cells cycles_from_pg_cosim dac_settle_cells dac_settle_cosim
print en_p_at_settle_cells en_p_at_settle_cosim
print code_cells code_cosim codep_cells codep_cosim feed_cells feed_cosim
if skew_mode
  print en_pbias_rise_cycle_cells en_pbias_rise_cycle_cosim
  print en_pdet_rise_cycle_cells en_pdet_rise_cycle_cosim en_pdet_fall_cycle_cells en_pdet_fall_cycle_cosim
  print dac_settle_p_cells dac_settle_p_cosim
end
quit
.endc
.end
