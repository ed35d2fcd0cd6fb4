Design review
=============

The plan was reviewed before design work, by hand calculation from the kit's process data, and again after a
second reading of the plan and the specification. Each finding below names the failing case, how serious it is,
what was done about it and the test or run that covers it. Runs are named by their bench in signoff/pbias.toml.

First review
------------

===  ==========================================================  ========  ======================================================  =============================================
No.  Failing case                                                Severity  Fix, or reason for none                                 Covered by
===  ==========================================================  ========  ======================================================  =============================================
R1   MS at 1 um2 carries 120 to 270 uA, not the planned 40 to    Serious   MS sized for matching (12u/0.13u), I_S follows,         sense bench sweep (doc/sense_current.rst),
     60 uA, so either matching or the supply limit fails                   copy ratio 1/16, DAC LSB IREF/64                        code_mismatch, supply_calibrating
R2   Sense stack out of headroom at ff, 125 C, 1.08 V            Serious   MC 96u/1u, mirror units 16u/0.5u, VCASP from a          headroom bench at ff_hot, vdd 1.08; comp rows
                                                                           replica of MS so it follows I_S, VMID near 0.44 VDD
R3   StrongARM kickback swamps the LSB at CMP_P                  Serious   rsil-loaded preamplifier, gain 6 to 8.4, ahead of the   cmp bench, row comparator_decisions
                                                                           latch                                                   (0.5 LSB either side, every corner)
R4   Printed code sigma above the row although budgets are met  Serious   LSB of 15 to 20 mV at CMP_P, analog sigma 0.39 LSB      code_mismatch, with the unquantised code
                                                                                                                                   printed beside it
R5   Supply figures leave out the logic                          Serious   pb_sar synthesised into kit cells in the top bench,     supply_calibrating, supply_running,
                                                                           clock gated after DONE                                  tests/test_synth.py
R6   Symmetric ring never starts in ngspice                      Serious   start hold on A1 and B1, released by RING_EN half a     top and comp benches print the swing beside
                                                                           cycle after DONE                                        the frequency
R7   Feed at codes 0 and 31 on the range limits                  Serious   52 uA base and 3.1 uA units                              feed bench, row feed_range
R8   FEED loaded on the edge that decides bit 0                  Minor     FEED, DONE and power-down at cycle 28                   logic bench checks FEED against CODE
R9   Supply after calibration inside the power-down transient   Minor     average over the last 50 ns, comparator clock gated     supply_running
                                                                           by EN_DET
R10  code_mismatch refused if all 30 codes are equal             Minor     unquantised code printed too                            mismatch bench
R11  Half a cycle of settling margin                             Minor     20 settle cycles                                        startup row (18 cycles at tt)
R12  4,096 Monte Carlo samples miss their own bound              Minor     4,200 samples on the model                              not built yet (listed)
R13  CI time rests on an unmeasured run length                   Minor     one top run timed (make time-top)                       README, planted faults aimed at short benches
===  ==========================================================  ========  ======================================================  =============================================

Second review
-------------

===  ==========================================================  ========  ======================================================  =============================================
No.  Failing case                                                Severity  Fix, or reason for none                                 Covered by
===  ==========================================================  ========  ======================================================  =============================================
S1   The held code carries the start-up temperature, so a die    Serious   The current-fed ring needs only a weak feed table       drift bench, row frequency_after_drift
     that warms after calibration gets the wrong feed                      (148 to 105 uA), which keeps the drift error small.
                                                                           The DAC unit keeps no temperature slope.
S2   Loop and frequency rows can pass on the schematic core     Serious   Not built yet: once pb_core is drawn, loop, comp,        listed in signoff/pending
     although they bind the extracted one                                  drift and top take its extracted netlist and fail
                                                                           where it is missing
S3   Start hold leaves the ring latched in its equal-sides      Serious   A1 held at VSS and B1 at the ring node together,         ring_characterise.py --equal-sides (18 runs),
     state                                                                 cross-coupled pairs at half the main strength           ring and top benches
===  ==========================================================  ========  ======================================================  =============================================
