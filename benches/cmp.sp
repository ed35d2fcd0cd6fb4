Comparator and compare-node load through an SAR-like sequence and a slow ramp

* Supplies, one a block and one for the bench sources and load
Vddl vddl 0 {vdd}
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}

* Enable, high from 200 ns to 11.7 us
Ven en_src 0 PWL(0 0 200n 0 200.2n {vdd} 11700n {vdd} 11700.2n 0)
Ren en_src en 1k
Cwen en 0 5f

* Comparator clock, rising on each falling CLK edge while enabled
Vclk clk_src 0 PULSE(0 {vdd} 249.9n 0.2n 0.2n 49.8n 100n 115)
Rclk clk_src clkc 1k
Cwclk clkc 0 5f

* Sense copy, 7.5 LSB, and its drain capacitance
* The copy and the DAC are bench sources with the compliance of the cascoded mirrors they
* stand for. Ideal sources would drive CMP_P below VSS after a large error, which no DAC can.
Vcopyset copyset 0 PWL(0 0 200n 0 201n 11.71875u 11700n 11.71875u 11701n 0)
Bcopy vddb cmp_p I = v(copyset)*tanh(max(v(vddb) - v(cmp_p) - 0.2, 0)/0.08)
Ccopy cmp_p 0 50f

* DAC sinks and their drain capacitance
* Codes from cycle 22 on: 24 7 0 8 24 8 0 7 8 7 27 7, against the copy of 7.5 LSB.
* From 3.6 us the sink ramps from 8.3 to 6.7 LSB over 80 cycles to find the threshold.
Vdacset dacset 0 PWL(0n 0u 200n 0u 201n 25u 2200n 25u 2201n 37.5u 2300n 37.5u 2301n 10.9375u
+ 2400n 10.9375u 2401n 0u 2500n 0u 2501n 12.5u 2600n 12.5u 2601n 37.5u 2700n 37.5u 2701n 12.5u
+ 2800n 12.5u 2801n 0u 2900n 0u 2901n 10.9375u 3000n 10.9375u 3001n 12.5u 3100n 12.5u
+ 3101n 10.9375u 3200n 10.9375u 3201n 42.1875u 3300n 42.1875u 3301n 10.9375u 3400n 10.9375u
+ 3401n 12.96875u 3600n 12.96875u 11600n 10.46875u 11700n 10.46875u 11701n 0u)
Bdac cmp_p 0 I = v(dacset)*tanh(max(v(cmp_p) - 0.05, 0)/0.08)
Cdac cmp_p 0 100f

* Blocks under test
Xload vddl 0 en cmp_p vmid pb_load
Xcmp vddc 0 en cmp_p vmid clkc q pb_cmp

* Next stage, a flip-flop input of inverter size
XMLDP qin q vddb vddb sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMLDN qin q 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
Cwq q 0 5f
Cwqin qin 0 2f

.control
set num_threads=1
save v(cmp_p) v(vmid) v(q) v(xcmp.op) v(xcmp.on) v(xcmp.nb) i(vddl) i(vddc) v(vddc)
tran 0.1n 12100n 0 5n

* Uniform 0.1 ns samples, so that a time maps to an index
linearize v(cmp_p) v(vmid) v(q) v(xcmp.op) v(xcmp.on) v(xcmp.nb) i(vddl) i(vddc) v(vddc)
let step = 0.1e-9
let vhalf = v(vddc)[0]/2
let lsb = 1.5625e-6
let vid = v(cmp_p) - v(vmid)
let vod = v(xcmp.op) - v(xcmp.on)

* Decisions, each read before the logic samples it and again at the end of the reset phase
compose expect values 0 1 1 0 0 0 1 1 0 1 0 1
let wrong_decisions = 0
let k = 0
while k < 12
  let edge = 2250e-9 + k*100e-9
  let bread = v(q)[floor((edge + 45e-9)/step + 0.5)] gt vhalf
  let bhold = v(q)[floor((edge + 99e-9)/step + 0.5)] gt vhalf
  if (bread ne expect[k]) or (bhold ne expect[k])
    let wrong_decisions = wrong_decisions + 1
  end
  let k = k + 1
end

* Kickback at the four decisions next to the threshold, on CMP_P and across the inputs
let kick = 0
let kickdiff = 0
foreach edge 2350e-9 2550e-9 3050e-9 3150e-9
  let first = floor($edge/step + 0.5)
  let last = first + 100
  let before = v(cmp_p)[first - 5]
  let kick = max(kick, max(vecmax(v(cmp_p)[first,last]) - before, before - vecmin(v(cmp_p)[first,last])))
  let before = vid[first - 5]
  let kickdiff = max(kickdiff, max(vecmax(vid[first,last]) - before, before - vecmin(vid[first,last])))
end
let kickback_mv = 1e3*kick
let kickback_diff_mv = 1e3*kickdiff

* Preamplifier gain between the -0.5 and +0.5 LSB decisions
let low = floor(3049e-9/step + 0.5)
let high = floor(3149e-9/step + 0.5)
let preamp_gain = (vod[high] - vod[low])/(vid[high] - vid[low])
let lsb_mv = 1e3*(vid[high] - vid[low])
let vmid_v = v(vmid)[high]

* Margin at the threshold decisions, the preamplifier output just before each edge
* referred to the input. Slow recovery from a large error shows up here first.
compose near values 1 3 5 7 8 9 11
let margin = 1
foreach n 0 1 2 3 4 5 6
  let k = near[$n]
  let at = floor((2249e-9 + k*100e-9)/step + 0.5)
  let margin = min(margin, (2*expect[k] - 1)*vod[at]/preamp_gain)
end
let margin_mv = 1e3*margin

* Threshold from the ramp, midway between the last low and the first high decision
let j = 0
let found = 0
while (j < 80) and (found eq 0)
  let edge = 3650e-9 + j*100e-9
  if v(q)[floor((edge + 45e-9)/step + 0.5)] gt vhalf
    let found = 1
  else
    let j = j + 1
  end
end
if found eq 0
  echo "error: no threshold inside the ramp"
  quit 1
end
let edge = 3650e-9 + j*100e-9
let offset_lsb = (j - 40)/50
let offset_mv = 1e3*(vid[floor((edge - 1e-9)/step + 0.5)] + vid[floor((edge - 101e-9)/step + 0.5)])/2

* Bias start-up, the time from EN until the tail gate is within 5 % of its settled value
let enable = floor(200e-9/step + 0.5)
let settled = floor(2200e-9/step + 0.5)
let rising = v(xcmp.nb)[enable,settled] lt 0.95*v(xcmp.nb)[settled]
let bias_start_ns = 1e9*step*mean(rising)*length(rising)

* Supply currents while calibrating and after power-down
let idd_load_ua = -1e6*mean(i(vddl)[floor(2200e-9/step + 0.5),floor(3400e-9/step + 0.5)])
let idd_cmp_ua = -1e6*mean(i(vddc)[floor(2200e-9/step + 0.5),floor(3400e-9/step + 0.5)])
let idd_off_na = -1e9*mean(i(vddl)[floor(11900e-9/step + 0.5),floor(12099e-9/step + 0.5)] + i(vddc)[floor(11900e-9/step + 0.5),floor(12099e-9/step + 0.5)])
let q_off_v = v(q)[floor(12099e-9/step + 0.5)]

print wrong_decisions margin_mv kickback_mv kickback_diff_mv preamp_gain lsb_mv vmid_v
print offset_lsb offset_mv bias_start_ns idd_load_ua idd_cmp_ua idd_off_na q_off_v
.endc
.end
