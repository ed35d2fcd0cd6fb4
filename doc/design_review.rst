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
R2   Sense stack out of headroom at ff, 125 C, 1.08 V            Serious   MC 96u/1u, mirror units 16u/0.5u, VCASP from a          headroom bench, row copy_compliance (ff_hot,
                                                                           replica of MS so it follows I_S, VMID near 0.44 VDD     1.08 V); comp rows
R3   StrongARM kickback swamps the LSB at CMP_P                  Serious   rsil-loaded preamplifier, gain 6 to 8.4, ahead of the   cmp bench, row comparator_decisions
                                                                           latch                                                   (0.5 LSB either side, every corner)
R4   Printed code sigma above the row although budgets are met   Serious   LSB of 15 to 20 mV at CMP_P, analog sigma 0.39 LSB      code_mismatch, with the unquantised code
                                                                                                                                   printed beside it
R5   Supply figures leave out the logic                          Serious   pb_sar synthesised into kit cells in the top bench,     supply_calibrating, supply_running,
                                                                           clock gated after DONE                                  tests/test_synth.py
R6   Symmetric ring never starts in ngspice                      Serious   start hold on A1 and B1, released by RING_EN half a     top and comp benches print the swing beside
                                                                           cycle after DONE                                        the frequency
R7   Feed at codes 0 and 31 on the range limits                  Serious   52.3 uA base of 18 units and 2.90 uA units              feed bench, row feed_range
R8   FEED loaded on the edge that decides bit 0                  Minor     FEED, DONE and power-down one edge later (cycle 20)     logic bench checks FEED against CODE
R9   Supply after calibration inside the power-down transient    Minor     average over the last 50 ns, comparator clock gated     supply_running
                                                                           by EN_DET
R10  code_mismatch refused if all 30 codes are equal             Minor     unquantised code printed too                            mismatch bench
R11  Half a cycle of settling margin                             Minor     20 settle cycles, later 12 (see V1)                     startup row
R12  4,096 Monte Carlo samples miss their own bound              Minor     4,200 samples on the model                              make model-montecarlo (doc/model_records.rst)
R13  CI time rests on an unmeasured run length                   Minor     one top run timed (make time-top)                       README, planted faults aimed at short benches
===  ==========================================================  ========  ======================================================  =============================================

Second review
-------------

===  ==========================================================  ========  ======================================================  =============================================
No.  Failing case                                                Severity  Fix, or reason for none                                 Covered by
===  ==========================================================  ========  ======================================================  =============================================
S1   The held code carries the start-up temperature, so a die    Serious   The current-fed ring needs only a weak feed table       drift bench, row frequency_after_drift
     that warms after calibration gets the wrong feed                      (142 to 102 uA), which keeps the drift error small.
                                                                           No temperature slope was added to the DAC unit on
                                                                           purpose; its unintended one is S4.
S2   Loop and frequency rows can pass on the schematic core      Serious   pb_core is drawn, and loop, comp, drift, top,           every bench that holds pb_core
     although they bind the extracted one                                  headroom and mismatch take its extracted netlist
S3   Start hold leaves the ring latched in its equal-sides       Serious   A1 held at VSS and B1 at the ring node together,        ring_start bench, row ring_start_equal_sides
     state                                                                 cross-coupled pairs at half the main strength
S4   The DAC unit follows process and temperature (1.28 uA at    Serious   The reference diode is now 64 fingers of 0.5u/2u, each  dac bench, row dac_step; model bench, which
     ss, -40 C to 1.80 uA at ff, 125 C against IREF/64 of                  a DAC unit, so the unit tracks it. The model bench's    prints the unit at each corner
     1.5625 uA), because its 0.5 um sinks do not track the                 block runs give 1.533 uA at ss_cold and 1.618 uA at
     2 um fingers of the reference diode                                   ff_hot. The 3% left at ff and 125 C has the sign and
                                                                           place of the feed sink's error (feed_sink_ff_hot)
===  ==========================================================  ========  ======================================================  =============================================

Review of the landed design
---------------------------

The design as first landed was re-run on a clean clone and beside the sign-off. These are the faults that review
found, with the runs that now cover them.

===  ==========================================================  ========  ======================================================  =============================================
No.  Failing case                                                Severity  Fix, or reason for none                                 Covered by
===  ==========================================================  ========  ======================================================  =============================================
T1   One top run took 651 s of CPU at tt and about 45 minutes    Serious   KLU in place of Sparse (Sparse's pivot search at ss     doc/bench_cpu.csv (make bench-cpu), CI time
     at ss_cold, and CI 321 minutes of summed CPU                          and -40 C filled the matrix in), a relative tolerance
                                                                           of 1e-3 in the calibration, top and ring runs, ring
                                                                           runs of the feed path only, extracted fingers merged,
                                                                           and a settle count of 12 (V1)
T2   Mismatch seed 70025 stopped with 'timestep too small' at    Serious   Cause: the ideal IREF source has no compliance limit,   mismatch bench at its own seed and at two
     2.15 us, so another draw could fail CI                                so a failing Newton step at a clock edge drove the      more seeds (README)
                                                                           IREF node out of the rsil model's range. The real
                                                                           reference source of T3 mends it
T3   IREF was an ideal current source in every bench             Serious   A PMOS mirror from its own supply (64u/2u, about        every bench (benches/iref_source.spice)
                                                                           0.2 Mohm and 0.25 V of compliance), with XRC cut to
                                                                           340 um so the IREF pin keeps 0.3 V below 1.08 V
T4   At fs the calibrated ring is further from a typical die     Minor     None in the N mode. The detector senses the NMOS only,  make model-temperature: on the model the ring
     than the uncompensated one (about 6% against 2.4% at                  whose PMOS is slow and NMOS fast is read as fast and    at fs runs up to 7.58% slow and at sf 4.15%
     -40 C), but inside 12%                                                so a die whose PMOS is slow and NMOS fast is read as    fast, with no transistor run there. The skew
                                                                           fast and fed too little. The skew mode mends it (K1     mode's rows, skew bench
                                                                           to K5 and W1)
T5   The start-up margin did not wait on the op-amp's bias leg   Serious   The margin also waits on PB of pb_opamp and NB of       startup row (top bench), mismatch bench
     or the comparator's constant-gm bias, which has a                     pb_cmp, and a node still at its off rail counts as a
     zero-current state                                                    start that never happened
T6   Copy cascode short of saturation at ff, 125 C, 1.08 V       Minor     A bench artefact (no DAC, so ICOPY sat at 0.76 V). The  headroom bench, row copy_compliance
                                                                           copy's compliance is now measured against VMID plus
                                                                           one LSB, 0.27 V of margin
T7   Feed word 31 above 150 uA at 125 C                          Serious   Feed units of 2.90 uA and a base of 18 units, table     feed bench, row feed_range
                                                                           refitted
T8   The ring's equal-sides start was no row                     Minor     ring_start bench at every corner, words 0 and 31        row ring_start_equal_sides
T9   A Miller capacitor on the wrong node passed the loop row    Serious   The phase margin is folded into -180 to 180 degrees     tests/test_loopgain.py, planted faults
     with a margin of 317.6 degrees
===  ==========================================================  ========  ======================================================  =============================================

Review of the shorter settle count
----------------------------------

Cutting the settle count from 20 cycles to 10 was reviewed against the specification before it was made. The
review worked the settling of every node by hand from the netlists and the recorded calibration waveforms, and
ran the comparator bias alone at ss, 1.08 V and -40 C. The count went to 12 cycles, as it recommended.

===  ==========================================================  ========  ======================================================  =============================================
No.  Failing case                                                Severity  Fix, or reason for none                                 Covered by
===  ==========================================================  ========  ======================================================  =============================================
V1   Settling in 10 cycles: the compare node decays 6.2 times    Minor     None needed at 10. A factor of 1.5 on the worst         startup row (10 to 11 cycles of margin)
     a cycle (55 ns), op-amp slew at most 0.36 us, VCASP about             estimate of ss at 125 C (7.6 cycles) plus one cycle
     0.15 us, so the three corners settle within 6 cycles                  asks for 12
V2   The benches stopped at fixed times, so a shorter count      Serious   top and calibration benches end 100 ns after the new    top and mismatch benches
     would have saved nothing and lengthened the ring run                  DONE, so the ring runs exactly 100 ns
V3   The logic bench dropped power-good only up to DONE, so      Serious   Drop cycles follow the trial cycles, and a drop that    logic bench
     drops set for cycles 22 to 28 would silently not happen               is never reached fails
V4   The comparator's start-up device is simulated               Minor     None needed. With the kit's non-quasi-static model on   nqs_start and nqs_calibrate runs
     quasi-statically, which hides about 3.75 cycles of its                XMSU1 NB settles 457 ns after EN at ss, -40 C, and      (doc/startup_records.rst)
     turn-on delay                                                         the start-up margin falls from 11 to 7 cycles. At
                                                                           125 C the device never acts
V5   A restart after a power-good drop is never simulated on     Minor     None needed. The restart begins with pb_cmp's VDDA at   restart runs (doc/startup_records.rst)
     transistors, and pb_cmp's switched supply may float                   0.96 V and the Miller node at -56 to -72 mV, and gives
                                                                           the same code as a first start and no smaller start-up
                                                                           margin at ss_cold and ff_hot
V6   The supply current is averaged over a shorter window        Minor     It rises by about 0.5% (1.6 uA at tt) from the start-   supply_calibrating
                                                                           up charge and the mid-scale word
===  ==========================================================  ========  ======================================================  =============================================


Review of the skew mode
-----------------------

The skew mode was reviewed before it was built, by hand calculation from the netlists and the kit's mismatch
library. Each finding changed the plan.

===  ==========================================================  ========  ======================================================  =============================================
No.  Failing case                                                Severity  Fix, or reason for none                                 Covered by
===  ==========================================================  ========  ======================================================  =============================================
K1   The source loop's amplifier has both inputs at 0.6 V,       Serious   An amplifier of its own. Its NMOS pair (40u/2u) runs    rows p_source_gain and p_source_phase_margin
     which a PMOS pair cannot take at 1.08 V, and pb_opamp's               deep in weak inversion with its tail at 0.32 V at ss,   (ploop bench, every corner at -40 and 125 C
     power-down would turn the pass device fully on at enable              -40 C and 1.08 V. The pass gate is held at VDD while    and 1.08 and 1.32 V), skew_startup_p
                                                                           off
K2   The drain loop holds D_P through a common-source sink, a    Serious   A single-stage folded-cascode amplifier with a Miller   rows p_drain_gain and p_drain_phase_margin,
     gain stage inside the loop, so pb_opamp there would cross             capacitor from D_P to the sink gate, its crossover 3.5  planted fault pdet_no_drain_miller
     over near 45 MHz with about 10 degrees of margin                      to 4.4 times the source loop's
K3   Both detectors on at once break the 400 uA row              Serious   The searches run one after the other, with separate     rows skew_supply_n_search and
                                                                           enables for pb_core (EN_DET), the P detector (EN_PDET)  skew_supply_p_search (top_skew bench)
                                                                           and its amplifiers' bias (EN_PBIAS), and the compare
                                                                           load, comparator and DAC steering (EN_CAL), which stay
                                                                           on through both searches
K4   Two to six cycles cannot settle the P detector from cold    Serious   12 P settle cycles, DONE at cycle 37, the P amplifiers  rows skew_calibration_cycles, skew_startup_p
                                                                           biased from the start of the N search                   and skew_top_cycles
K5   An unsynchronised SKEW pin can select the P table with      Minor     SKEW passes a two-flop synchroniser and is latched at   logic bench (SKEW toggled before, during and
     CODEP at reset, or split the sequence from the table                  cycle 2 as the mode of that calibration                 after a calibration), reset test with SKEW
                                                                                                                                   high
===  ==========================================================  ========  ======================================================  =============================================

Review of the landed design before the skew mode
------------------------------------------------

These came from runs that the sign-off did not make, on a clean clone with pb_core extracted.

===  ==========================================================  ========  ======================================================  =============================================
No.  Failing case                                                Severity  Fix, or reason for none                                 Covered by
===  ==========================================================  ========  ======================================================  =============================================
W1   Skewed dies: at fs, 1.2 V and -10 C the calibrated ring     Serious   The skew mode (K1 to K5)                                skew bench, rows skew_frequency_spread and
     ran 7.52% slow of a typical die, against 2.18% without                                                                        skew_frequency_spread_uncompensated
     compensation
W2   A die's mismatch was in no frequency row (a whole die at    Serious   The mismatch bench runs each sample's ring at the feed  rows frequency_mismatch and
     tt gave a frequency sigma of 1.28%)                                   word of each mode                                       frequency_mismatch_skew
W3   CPU seconds alone do not compare machines, and the run      Minor     doc/bench_cpu.csv gives each run's CPU over that of     make bench-cpu, README
     cost had no headroom on a slower machine                              the top bench at tt. The calibration benches leave out
                                                                           the feed side, which is off until DONE, and a
                                                                           calibration at tt fell from 52 to 14 s of CPU with the
                                                                           same code
W4   make all drew and extracted pb_core twice in CI             Minor     Layout, extraction and flow are file targets with       .ci/run
                                                                           their real inputs
W5   make plots needed matplotlib, which nothing installed       Minor     make plots installs it first                            make plots
W6   Power-good raised at 60% of the supply ramp leaves pb_sar   Minor     None needed. The kit-cell netlist resets on the level,  datasheet, calibration sequence
     on d_cosim unknown, since its reset is an edge                        and only the co-simulation model differs
===  ==========================================================  ========  ======================================================  =============================================

Review of the landed skew mode
------------------------------

These came from a reading of the landed design and from runs that the sign-off did not make. The figures are
from the sign-off's runs on the extracted pb_core and pb_pdet unless the row says otherwise.

===  ==========================================================  ========  ======================================================  =============================================
No.  Failing case                                                Severity  Fix, or reason for none                                 Covered by
===  ==========================================================  ========  ======================================================  =============================================
S1   The drain amplifier's two gain-boost loops are feedback     Serious   A bench breaks each loop at its folding cascode's gate  pbooster bench, rows p_booster1_phase_margin
     amplifiers, and only a scratch run had measured them                  in a copy of the netlist and reads it with Tian's       and p_booster2_phase_margin (every corner,
                                                                           probe. The worst margins are 59.7 and 60.5 degrees, at  -40 and 125 C, 1.08 and 1.32 V)
                                                                           ff_hot, -40 C and 1.32 V
S2   The drain amplifier's tail and booster tails had about      Minor     A tail diode of their own fed by one DAC unit, at 70    ptail bench, row p_tail_margin
     0.32 V across them at ss, 125 C and 1.08 V against 0.34 V             to 80 mV of overdrive, and a 2u enable switch. The
     needed, the booster tails 18 mV inside triode                         least margin is 161.8 mV, at ss_cold, -40 C, 1.08 V
S3   The clean-clone CI took 1,907 s of wall time and 9,848 s    Serious   The long runs use the trapezoidal rule with a little    .ci/run on a clean clone, doc/bench_cpu.csv
     of CPU against 30 minutes and 2 CPU-hours, and the last               damping, the top, feed and comparator benches a
     17 minutes ran one top run alone                                      longer step limit, the two longest runs start first,
                                                                           and pb_sar runs as kit cells only where a row counts
                                                                           its current (below)
S4   Mismatch away from typical: 2.06% frequency sigma in the    Minor     A record of the mismatch bench at ss_cold and ff_hot,   make mismatch-corners (doc/mismatch_corners.rst),
     N mode at ss_cold, a P code sigma of 0.68 LSB at ff_hot,              20 samples each, given in the datasheet beside tt's.    datasheet (Mismatch, Known limits)
     and CI's own draw at 86% of the code row                              The ring spreads stay at 1.1 to 1.6% of the mean. At
                                                                           ff_hot both code sigmas are 0.671 LSB, just above the
                                                                           0.667 LSB that the rows allow at tt, and the datasheet
                                                                           says so. No mend was made, since the rows apply at tt
S5   The model's temperature record gave -4.30% at sf and -5 C   Minor     The record runs its worst point of each mode on         make model-temperature (doc/model_records.rst)
     in the skew mode where the transistors give -2.13%, so its            transistors and prints both. On the extracted P
     worst figure was the model's quantisation                             detector the worst points are fs at -10 C in the N
                                                                           mode (model -7.58%, transistors -7.38%) and sf at 70 C
                                                                           in the skew mode (-2.95% and -2.77%), each with the
                                                                           same codes
S6   scripts/ mixed measurements, records, the model bench,      Minor     Rooms by view (measure, records, model, layout, rtl,    make test, .ci/run
     layout helpers and the flow report, and the drawing                   flow), record and model decks out of benches/, and the
     helpers sat inside layout/pb_core.py                                  drawing helpers in layout/drawing.py, which pb_core
                                                                           and pb_pdet import. pb_core's GDS is unchanged (XOR)
===  ==========================================================  ========  ======================================================  =============================================

pb_sar runs as the kit's cells in the top and top_skew benches at tt, where supply_calibrating, supply_running
and the skew mode's three supply rows count its current, and on its RTL through d_cosim everywhere else,
including the top bench at ss_cold and ff_hot, where no supply row applies. The kit cells are 216 PSP
instances, and a top run at ss_cold took 565 s of CPU with them (earlier record, gear at 5e-4). Now the top run
takes 290 s and top_skew 450 s with the cells at tt, and the top runs at ss_cold and ff_hot take 97 and 87 s on
the RTL (doc/bench_cpu.csv).
