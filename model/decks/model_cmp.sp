Comparator offset from a slow ramp of the compare node, pb_load and pb_cmp
.param vstart=0.3 vstop=0.7 rinject=100k
vdd vdd 0 {vdd}

* Enable from 200 ns
ven en_source 0 pwl(0 0 200n 0 200.2n {vdd})
ren en_source en 1k

* Comparator clock, rising every 100 ns from 1.25 us, one decision a rising edge
vclk clk_source 0 pulse(0 {vdd} 1249.9n 0.2n 0.2n 49.8n 100n 50)
rclk clk_source clkc 1k
cwclk clkc 0 5f

* Compare node ramped through a resistor over the 50 decisions
vinject inject 0 pwl(0 {vstart} 1200n {vstart} 6200n {vstop})
rinject inject cmp_p {rinject}

xload vdd 0 en cmp_p vmid pb_load
xcmp vdd 0 en cmp_p vmid clkc q pb_cmp

* Next stage, a flip-flop input of inverter size
xmldp qin q vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xmldn qin q 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(clkc) v(cmp_p) v(vmid) v(q) v(xcmp.op) v(xcmp.on) v(xcmp.tail)
tran 0.2n 6300n 0 1n
let preamp_p = v(xcmp.op)
let preamp_n = v(xcmp.on)
let tail = v(xcmp.tail)
wrdata model_cmp.dat clkc cmp_p vmid q preamp_p preamp_n tail
quit
.endc
.end
