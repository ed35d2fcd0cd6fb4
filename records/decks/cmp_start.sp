Comparator bias start-up, the cmp bench's circuit up to the end of its first decisions

* Supplies, one a block and one for the bench sources and load
Vddl vddl 0 {vdd}
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}

* Enable, high from 200 ns
Ven en_src 0 PWL(0 0 200n 0 200.2n {vdd})
Ren en_src en 1k
Cwen en 0 5f

* Comparator clock, rising on each falling CLK edge while enabled
Vclk clk_src 0 PULSE(0 {vdd} 249.9n 0.2n 0.2n 49.8n 100n 25)
Rclk clk_src clkc 1k
Cwclk clkc 0 5f

* Sense copy, 7.5 LSB, with the compliance of the cascoded mirror it stands for
Vcopyset copyset 0 PWL(0 0 200n 0 201n 11.71875u)
Bcopy vddb cmp_p I = v(copyset)*tanh(max(v(vddb) - v(cmp_p) - 0.2, 0)/0.08)
Ccopy cmp_p 0 50f

* DAC at mid-scale while the bias starts, as pb_sar holds it until the first trial
Vdacset dacset 0 PWL(0n 0u 200n 0u 201n 25u)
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
set wr_vecnames
set wr_singlescale
save v(en) v(xcmp.nb) v(xcmp.su) v(xcmp.vdda)
tran 0.1n 2400n 0 1n
let nb = v(xcmp.nb)
let su = v(xcmp.su)
let vdda = v(xcmp.vdda)
wrdata cmp_start.dat en nb su vdda
quit
.endc
.end
