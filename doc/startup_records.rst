Start-up records
================

pb_sar waits 12 clock cycles for the detector to settle. EN_DET rises at cycle 2 after power-good, the five
bit trials are decided on the falling edges of cycles 14 to 18, so the first decision comes 12.5 cycles
(1.25 us) after EN_DET, and DONE rises at cycle 20. Two cases that the sign-off does not simulate bear on that
count: a calibration that restarts after power-good drops, and the start of the comparator's bias when its
start-up device is simulated with the kit's non-quasi-static (NQS) model. Both were run once outside CI by

::

    make startup-records

which writes the scratch configuration build/startup/startup.toml, runs ``signoff sim`` on four benches added
there and leaves every figure in build/startup/records.txt. The configuration includes signoff/pbias.toml, so
pb_core is its extracted layout (capacitance only) and every other block is its schematic, with the kit's
standard cells in pb_top and pb_sar on Icarus through d_cosim. All runs use the corners' nominal models with no
mismatch draw. The whole target took 334 s of CPU (user and system time of its simulations).

Restart after a power-good drop
-------------------------------

records/decks/restart.sp is the circuit of benches/calibrate.sp, with the same supply, reference and clock sources, in
which power-good rises at 1.02 us as before, falls at 2.62 us for one clock cycle and rises again at 2.72 us.
The drop comes at cycle 16 of the first calibration, between its second and third bit trials, with the
detector and comparator fully on. pb_sar's asynchronous reset clears EN_DET at once, so pb_core, pb_load and
pb_cmp stay off until EN_DET rises again at 2.95 us, and the second calibration runs to DONE at 4.75 us.

records/restart.py cuts the waveforms midway through the low time and measures the rest with the functions of
measure/calmeas.py, which take the first power-good rise they see. The first calibration is the mismatch
bench's deck, benches/calibrate.sp, at the same corner.

========  ===========  ==========  ===============  ==================
Corner    Calibration  Code        Start-up margin  Calibration cycles
========  ===========  ==========  ===============  ==================
ss_cold   first        1 (1.992)   11 cycles        20.3
ss_cold   restart      1 (1.992)   11 cycles        20.3
ff_hot    first        17 (17.45)  9 cycles         20.3
ff_hot    restart      17 (17.45)  10 cycles        20.3
========  ===========  ==========  ===============  ==================

The restart does begin from another state than a first start. The script also reads
the switched analog rail VDDA of pb_cmp and the Miller node N1 of the op-amp in pb_core.

============================================  ========  =======
Restart run                                   ss_cold   ff_hot
============================================  ========  =======
VDDA at the second power-good rise            0.964 V   0.560 V
VDDA at the second EN_DET rise                0.960 V   0.033 V
N1 at the first EN_DET rise                   3 mV      3 mV
N1 at the second EN_DET rise                  -56 mV    -72 mV
Lowest N1 from the drop to the second EN_DET  -124 mV   -200 mV
Lowest N1 after the second DONE               -124 mV   -200 mV
============================================  ========  =======

VDDA floats once the header turns off. At ss_cold it is still near VDD when EN_DET rises again, while at ff_hot
leakage has taken it to VSS. N1 is pulled below VSS through the Miller capacitor when the output stage is
discharged at power-down, by the same amount after the drop as after every DONE, and it has not recovered when
the detector restarts. The dip is too shallow to forward-bias a junction noticeably.

Neither difference reaches the code. The second calibration's unquantised code equals the first's to the
printed digits at both corners. Its start-up margin is the same at ss_cold and one cycle more at ff_hot.

Comparator bias start-up with the NQS model
-------------------------------------------

The kit's sg13_lv_nmos and sg13_lv_pmos subcircuits take an instance parameter rfmode, 0 unless set. At 1 the
subcircuit uses the model card sg13g2_lv_pmos_psp_rf (or its NMOS twin), which the PSP NQS build
(psp103_nqs.osdi) evaluates, and in which swnqs is rfmode times 5. The same card also adds gate resistance and
a bulk resistor network and moves the charge model's length and width offsets (dlq, dwq), so rfmode = 1 is more
than the NQS module. The switch is per instance.

records/decks/cmp_start.sp is the cmp bench's circuit cut to its first 2.4 us. EN rises at 200 ns through 1 kohm,
the comparator clock runs from 250 ns, the sense copy is 7.5 LSB and the DAC sink sits at mid-scale, as pb_sar
holds it until the first trial. records/nqs_start.py adds rfmode = 1 to chosen devices of pb_cmp in the netlist
that signoff supplies and measures the time from EN crossing half supply until NB last rises through 95% of its
value at 2.2 us, the definition of the cmp bench's bias_start_ns. Four variants were run at ss with 1.08 V and
wcs passives.

===========  ===================================================  =================  ================
Variant      Devices with rfmode = 1                              NB at 95%, -40 C   NB at 95%, 125 C
===========  ===================================================  =================  ================
qs           none, the default                                    81 ns (0.81)       56 ns (0.56)
nqs_startup  XMSU1                                                457 ns (4.57)      56 ns (0.56)
rf_startup   XMSU1, with swnqs = 0 in a copy of the kit's models  128 ns (1.28)      57 ns (0.57)
nqs_bias     XMB1 to XMB4, XMSU1 to XMSU4, XMDN and XMDP          466 ns (4.66)      56 ns (0.56)
===========  ===================================================  =================  ================

Times are from EN, with clock cycles in brackets. NB settles at 0.302 V at -40 C and at 0.170 V at 125 C in
every variant. The whole calibration of benches/calibrate.sp was also run at ss_cold with rfmode = 1 on XMSU1
(bench nqs_calibrate). It gave code 1 (1.992) as before and a start-up margin of 7 cycles, against 11 with the
default model.

At -40 C the NQS module delays the start-up device's current by about 330 ns, about the time the charge of
its 40 um channel takes to form, and the rest of the RF model card adds about 50 ns. With NQS on XMSU1, NB settles 457 ns after EN,
as the review estimated (455 ns). Putting the rest of the bias on the NQS model adds 9 ns. At 125 C the
start-up device plays no part in any variant. In the waveforms of the same runs, enable lifts NB to 0.12 V
within 10 ns at both temperatures. At 125 C the loop's gain carries it on from there while SU stays below
20 mV, whereas at -40 C it needs SU to rise. The model of XMSU1 therefore does not matter at 125 C, and the
review's estimate of 7.6 cycles there is not reproduced.

Meaning for the settle count
----------------------------

The slowest start found, NB with every bias device on the NQS model at ss and -40 C, ends 4.7 cycles after EN,
7.8 cycles before the first decision. On the whole calibration the NQS start-up device lowers the start-up
margin from 11 to 7 cycles, against a row that asks for at least 1. A restart after a power-good drop gives
the same code as a first start and no smaller margin. The 12-cycle settle count therefore holds in both cases,
and neither record asks for a longer count.
