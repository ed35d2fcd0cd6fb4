pbias datasheet
===============

Self-calibrating process bias generator for ring-VCO PLLs, IHP SG13G2, sg13_lv devices.

Description
-----------

pbias measures how strong the die's NMOS devices are and sets the current of a ring oscillator to suit. At each
rise of power-good it senses the on-current of a minimum-length sg13_lv NMOS at VGS 0.6 V and VDS 0.3 V by
regulated-drain detection, turns that current into a 5-bit process code with a successive-approximation search,
powers the detector down and feeds the ring with a current taken from a 32-entry table of the code. A strong die
gets less current and a weak die more, so the ring's frequency stays within 12% of a typical die's at the same
supply and temperature. Between calibrations the code is held, and only the feed mirror and the clock-gated
logic draw current.

With the SKEW pin high, pbias also measures the PMOS. After the NMOS search a second detector holds a
minimum-length sg13_lv PMOS at a VSG of 0.6 V and a VSD of 0.3 V from the same two references, a second search finds
its 5-bit code, and the feed is taken from both codes. A die whose NMOS is fast and PMOS slow (fs), or the
reverse (sf), is then fed for its ring's real speed rather than for its NMOS alone.

The IP is the analog top level pb_top and its logic pb_sar, joined as in benches/top.sp. The ring itself is the
integrator's. Every analog device is sg13_lv MOS, rsil or cap_cmim, and pb_sar is synthesised into the kit's
standard cells.

Pins
----

=============  =========  ============================  ===============================================================
Pin            Direction  Level                         Function
=============  =========  ============================  ===============================================================
VDD            supply     1.08 to 1.32 V                analog and logic supply
VSS            supply     0 V                           ground
VREF_G         input      0.6 V                         gate reference of the sense device, gate load only
VREF_D         input      0.3 V                         drain reference of the sense device, op-amp input, gate load only
IREF           input      100 uA into the pin           reference current from a PMOS source, pin at 0.55 to 0.81 V
CLK            input      CMOS, 10 MHz                  calibration clock, stopped inside pb_sar after DONE
PG             input      CMOS, asynchronous            power-good, a rising edge starts a calibration, low resets
IFEED          output     50 to 150 uA, sourced         ring supply current into a ring node of 0.44 to 0.76 V
RING_EN        output     CMOS                          releases the ring's start hold half a cycle after DONE
DONE           output     CMOS                          high while the code is held and the feed is on
CODE[4:0]      output     CMOS                          NMOS process code, valid while DONE is high
SKEW           input      CMOS, asynchronous            high selects the skew mode, read at each rise of power-good
CODEP[4:0]     output     CMOS                          PMOS process code in the skew mode, valid while DONE is high
=============  =========  ============================  ===============================================================

EN_CAL, EN_DET, EN_PBIAS, EN_PDET, DAC[4:0], FEED[4:0] and CMP run between pb_sar and pb_top inside the IP.

Operating conditions
--------------------

===============================  ====================  ===============================================================
Parameter                        Range                 Note
===============================  ====================  ===============================================================
Supply VDD                       1.08 to 1.32 V
Junction temperature             -40 to 125 C
Process                          ss, tt, ff, sf, fs    sf and fs need the skew mode (SKEW high)
IREF                             100 uA                must not move with VDD. The benches' PMOS mirror has a supply
                                                       of its own, held at the corner's supply
IREF source compliance           0.29 V below VDD      the pin sits at up to 0.79 V at ss, 125 C and 1.08 V
VREF_G, VREF_D source            1 kohm                as in every bench
CLK                              10 MHz, 50% duty      edges of 0.1 ns through 100 ohm in the benches
Ring node at IFEED               0.44 to 0.76 V        the ring load at 52 to 148 uA over ss, tt and ff
===============================  ====================  ===============================================================

The IREF pin was measured with the benches' PMOS mirror as the source, on the schematic of pb_bias at the three
sign-off processes, -40, 27 and 125 C and both supply ends (``signoff sim signoff/pbias.toml iref_pin --corner
tt,ss_cold,ff_hot --at temp=-40,27,125 --at vdd=1.08,1.32``). The pin sits highest at ss, 125 C and 1.08 V, where
the mirror delivers 95.96 uA with 0.286 V across it. The ring node range is that of the ring characterisation
(doc/ring_frequency.csv, schematic, 1.2 V, -40 to 125 C).

Calibration sequence
--------------------

pb_sar runs one calibration each time power-good rises. Power-good passes a two-flop synchroniser, and EN_DET
rises at cycle 2. It powers up the detector (pb_core, pb_load and pb_cmp) and sets the DAC's trial word to 16.
pb_sar then waits 12 cycles for the detector to settle. The comparator decides on each falling edge of CLK, and
pb_sar keeps or clears the trial bit on the next rising edge, MSB first.

=========  ===================================================================================
Cycle      Event
=========  ===================================================================================
0          power-good seen high at a rising edge of CLK
2          EN_DET rises, the detector starts, trial word 10000
2 to 14    settling, 12 cycles
14 to 18   bit trials, decided on the falling edges of cycles 14 to 18
19         CODE loaded with the last decision
20         DONE rises, FEED loaded from the table, EN_DET falls and the detector powers down
20.5       RING_EN rises on the falling edge, the ring starts
=========  ===================================================================================

The calibration takes 20 cycles, 2 us at 10 MHz, from power-good to the held code. Once DONE is set, the kit's
clock-gate cell stops the clock of every flop, so the logic holds its outputs without switching. EN_CAL, which
powers pb_load, pb_cmp and the DAC's steering, rises and falls with EN_DET in this mode.

In the skew mode the N search runs as above, with the P detector's amplifier bias (EN_PBIAS) already on, so
that the second search does not wait for it. As CODE loads, pb_core powers down and the P detector starts, while
EN_CAL keeps the compare load and the comparator running. The P detector gets the same 12 settle cycles.

=========  ===================================================================================
Cycle      Event in the skew mode
=========  ===================================================================================
2          EN_CAL, EN_DET and EN_PBIAS rise, the N detector starts, trial word 10000
14 to 18   N bit trials
19         CODE loaded, EN_DET falls and EN_PDET rises, trial word 10000
19 to 31   settling of the P detector, 12 cycles
31 to 35   P bit trials
36         CODEP loaded with the last decision
37         DONE rises, FEED loaded from both tables, EN_CAL, EN_PBIAS and EN_PDET fall
37.5       RING_EN rises on the falling edge, the ring starts
=========  ===================================================================================

SKEW passes a two-flop synchroniser like power-good and is read once, as EN_DET rises at cycle 2. A change of
the pin during or after a calibration acts at the next rise of power-good. The feed word of the skew mode is the
sum of two 32-entry tables, one of CODE and one of CODEP, clipped to 0 to 31. Both follow a weak power law of
their code, fitted to the ring characterisation at ss, tt, ff, sf and fs from -40 to 125 C
(``records/feed_fit.py --skew``).

A low level on power-good resets pb_sar at once. EN_DET, DONE, FEED and CODE clear, pb_feed turns every leg off
and IFEED stops, while RING_EN holds the ring stopped. The next rise of power-good runs a fresh calibration. A
drop of one cycle in the middle of a search gave the same code on restart at ss_cold and ff_hot
(doc/startup_records.rst, extracted core). The code is not refreshed while power-good stays high, so a die that
warms or cools after calibration keeps its code. The row frequency_after_drift covers that case.

Power-good should rise once the supply has settled. The kit-cell netlist of pb_sar resets on the level of
power-good, while the co-simulation model of the RTL used in the calibration benches resets on its edge. With
power-good raised at 60% of the supply ramp that model never leaves its unknown state, where the cells do.

Electrical characteristics
--------------------------

Each row of the specification is given with its limit and the worst figure at each sign-off corner. The corners
are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, worst-case passives) and ff_hot (ff, 1.32 V, 125 C, best-case
passives). A row run at -40 and 125 C or at 1.08 and 1.32 V gives the worst of those points at each corner, and
a row with a range gives the least and the greatest value. The logic and flow rows have no corner and stand
under tt. The Source column names the netlist that made the figure. "Extracted core and P detector" means that
pb_core and pb_pdet are their extracted layouts (capacitance only) and every other block its schematic,
"extracted core" or "extracted P detector" that the bench holds only that drawn block, and "schematic" that it
holds neither. The model rows compare the Verilog-A model with calibrations on both extracted blocks. "RTL" is
pb_sar's SystemVerilog in Icarus, "routed flow" the routed block of the OpenROAD flow, and "drawn pb_core" and
"drawn pb_pdet" the GDS of that block. The table is generated by ``make datasheet-table`` from the values of the
last ``signoff run`` of signoff/pbias.toml, signoff/pb_core.toml and signoff/pb_pdet.toml.

.. include:: datasheet_table.rst

The rows' descriptions and their corners are those of the specification. The last six rows come from the
sign-offs of the drawn blocks: the copy current of pb_core and of pb_pdet alone, and our own count of violations
of the LU.b and wide-metal spacing rules in each.

DAC and feed linearity
----------------------

Both current DACs were swept over all 32 words by DC operating points at tt, on the nominal die
(doc/linearity.rst, schematic, ``make linearity``). pb_dac sinks units of IREF/64 from the compare node held at
VMID, and pb_feed sources its base of 18 units plus five binary legs into a node held at 0.65 V. The DNL is the
step less one LSB, and the INL is taken from the line through the end points.

.. include:: linearity.rst
   :start-after: .. datasheet summary begins

.. image:: feed_current.png

.. image:: linearity_dnl_inl.png

These are the systematic errors only. The random part of the DAC's error enters the code's mismatch figure,
which covers every device of the detector and the DAC.

Comparator noise
----------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator's noise is an
estimate. A .noise analysis at the decision point of the last trial gives each device's share at the
preamplifier's output, which is integrated over the StrongARM's integration window and referred to the compare
node (doc/cmp_noise.rst, extracted core, ``make cmp-noise``). The sense core and the copy mirror make the
largest share.

.. include:: cmp_noise.rst
   :start-after: .. datasheet summary begins

The noise is small against the code's mismatch sigma under Mismatch below.

Temperature and process on the model
------------------------------------

The continuous Verilog-A model of the detector and DAC (model/pb_detector.va, compiled by ``make model``) gives
the compare-node voltage for a DAC word from the sense current's law in VGS, VDS and temperature, the mirror
ratio, the DAC's unit and bit errors, R_L, VMID and the comparator's offset. The model bench takes these from
block runs on transistors at a corner and runs pb_sar's search on the model, and row model_agreement compares
its code with a calibration on transistors at the same corner. At tt, ss_cold and ff_hot both give codes 7, 1
and 17, and the unquantised codes differ by at most 0.005 LSB (model bench, extracted core and P detector, in the
clean-clone CI run). The model also holds
the P detector (MSP's law, the copy ratio and the two loops' offsets), and row model_p_agreement compares its P
code with a skew-mode calibration: both give 8, 2 and 22, within 0.010 LSB unquantised.

For the sweep, the blocks ran at -40, 27 and 125 C for each of ss, tt, ff, sf and fs at 1.2 V, and the model ran
the search every 5 C from -40 to 125 C (doc/model_records.rst, ``make model-temperature``). The codes of ss, tt
and ff stay distinct and in order at every temperature. The feed of each code is the nominal feed of its table
word, and the ring's frequency at that feed, interpolated in the ring characterisation, is set against a
typical die's at the same temperature. The largest error over the sweep is 3.03% at ff among the sign-off
processes, and 7.58% at fs, against the specification's 12%. doc/model_temperature.csv holds the code, feed word,
feed and frequency error at every point. The worst point of each mode was run again on transistors with the skew
bench at its temperature. At fs and -10 C in the N mode the model gives -7.58% and the transistors -7.38%, and at
sf and 70 C in the skew mode -2.95% and -2.77%, with the same codes in both.

.. image:: model_code_temperature.png

.. image:: model_frequency_error.png

Skew mode
---------

The skew mode was run on transistors with an sf and an fs die, each calibrated beside a typical die in the same
mode at both supply ends and at -40, 27 and 125 C (skew bench, extracted core and P detector). The table gives
the frequency error of each die's ring against the typical die's, in the skew mode, with the N mode's tables,
and with the typical die's feed word (uncompensated). It comes from the record bench skew_n_mode
(``signoff sim signoff/pbias.toml skew_n_mode --corner tt --at vdd=1.08,1.32 --at temp=-40,27,125``), which runs
the same calibrations as the skew bench, gives the same skew-mode figures and adds the N mode's rings.

==========  =======  ==================  ==================  ==================  ======================
Temp (C)    VDD (V)  sf, skew / N (%)    fs, skew / N (%)    uncompensated (%)   Codes N, P: tt/sf/fs
==========  =======  ==================  ==================  ==================  ======================
-40         1.08     -0.81 / 0.83        -0.36 / -5.60       -0.81, -1.99        4, 6 / 3, 9 / 6, 4
-40         1.32     -0.76 / 0.91        1.29 / -5.60        -0.76, -2.03        4, 6 / 3, 9 / 6, 3
27          1.08     -0.95 / 2.53        -1.73 / -3.67       -0.95, -1.73        7, 9 / 5, 12 / 9, 6
27          1.32     -0.87 / 2.63        -1.76 / -3.70       -0.87, -1.76        7, 8 / 5, 12 / 9, 6
125         1.08     -1.89 / -0.23       -0.41 / -4.09       -1.89, -0.41        11, 14 / 8, 18 / 14, 10
125         1.32     -1.67 / 0.01        -0.53 / -4.20       -1.67, -0.53        11, 13 / 8, 18 / 14, 10
==========  =======  ==================  ==================  ==================  ======================

The worst skew-mode error is 1.89%, against 5.60% with the N mode's tables, and the sf die's feed word equals the
typical die's at every point, so its compensated and uncompensated errors agree. The P codes of ss, tt and ff are
distinct and in order at every point (row p_code_order), from 2 at ss and -40 C to 22 at ff and 125 C. On the
model's 5 C sweep at 1.2 V the skew mode's worst error is 2.90% at ss, 1.59% at ff, 2.95% at sf (70 C) and
2.05% at fs, against 7.58% at fs in the N mode (doc/model_records.rst).

The P detector's loops and its drain amplifier's boosters were measured at every corner, at -40 and 125 C and at
1.08 and 1.32 V, each with the other loops closed (ploop and pbooster benches). The drain amplifier's tails are
held against a replica of each that the ptail bench biases at the tail's own voltages.

=================================  ===============  ================  ================
Figure                             Limit            Extracted, worst  Schematic, worst
=================================  ===============  ================  ================
Source-loop amplifier gain         at least 60 dB   66.2 dB           66.2 dB
Source-loop phase margin           at least 55 deg  66.9 deg          65.7 deg
Drain-loop amplifier gain          at least 60 dB   67.1 dB           67.0 dB
Drain-loop phase margin            at least 55 deg  67.7 deg          71.2 deg
Booster loop 1 (CG1) phase margin  at least 55 deg  59.7 deg          63.9 deg
Booster loop 2 (CG2) phase margin  at least 55 deg  60.5 deg          64.8 deg
Tail saturation margin             at least 50 mV   161.8 mV          161.8 mV
=================================  ===============  ================  ================

The drain loop crosses over 3.3 to 4.5 times higher than the source loop. The boosters' least margins fall at
ff_hot, -40 C and 1.32 V, where the folding nodes carry 12 to 13 fF of extracted wiring, and the tails' least
margin at ss_cold, -40 C and 1.08 V.

Mismatch
--------

The code's mismatch sigma comes from 30 fixed-seed samples of a full calibration on transistors at tt, with the
kit's mismatch models on every device (row code_mismatch). A Monte Carlo of 4,200 samples on the model at tt sets
a confidence interval beside it (doc/model_records.rst, ``make model-montecarlo``). Its devices, their sizes and
their sensitivities to the kit's four mismatch parameters are taken from the simulated netlist and block runs,
and the sigmas from the kit's own mismatch library.

==================================  ======================  ======================  ======================
Figure                              Model, 4,200 samples    Transistors, CI draw    Transistors, 4 draws
==================================  ======================  ======================  ======================
Code sigma (LSB)                    0.491                   0.504                   0.518
95% interval of the sigma (LSB)     0.480 to 0.501          0.401 to 0.678          0.459 to 0.594
Code 3-sigma (LSB)                  1.47                    1.51                    1.55
Unquantised code sigma (LSB)        0.336                   0.365                   0.321 to 0.365
==================================  ======================  ======================  ======================

With the skew mode the mismatch bench calibrates each sample in that mode and runs its ring at both modes' feed
words. The table below gives the sign-off's draw at tt (30 samples) beside a record of the same bench at ss_cold
and ff_hot (20 samples each, doc/mismatch_corners.rst, ``make mismatch-corners``), all on the extracted core and
P detector. The sign-off's rows judge tt alone. The corners are held against the same limits as goals.

=============================  ===========  ============  ============
Figure                         tt, CI draw  ss_cold       ff_hot
=============================  ===========  ============  ============
N code sigma (LSB)             0.568        0.503         0.671
N code sigma, unquantised      0.441        0.188         0.605
P code sigma (LSB)             0.498        not measured  0.671
P code sigma, unquantised      0.309        0.118         0.630
Ring sigma/mean, N mode        1.54%        1.62%         1.26%
Ring sigma/mean, skew mode     1.05%        1.35%         1.10%
=============================  ===========  ============  ============

At ff_hot both code sigmas, 0.671 LSB, miss the 0.667 LSB that rows code_mismatch and p_code_mismatch allow at tt,
so 3 sigma there is 2.01 LSB against 2 LSB. The unquantised sigmas (0.605 and 0.630 LSB) show that the sense
currents' own spread grows there. A relative mismatch of a sense current gives a code sigma that grows with the
code, and the codes are 17 and 22 at ff_hot against 7 and 8 at tt. At
ss_cold every sample gave P code 2, so that sigma is not measured, and the unquantised 0.118 LSB stands for it.
Every ring spread stays below 2% of the mean, so 3 sigma is below the 6% that the frequency rows allow. The
tables below and the model's interval are of the N-mode bench before the skew mode.

The transistor figures are those of the sign-off's draw and of seeds 7, 11 and 23 (30 samples each, extracted
core, ``signoff sim signoff/pbias.toml mismatch --corner tt --seed N``), pooled in the last column, where the
unquantised figure gives the range of the four draws. The model's sigma lies inside both transistor intervals,
and every 3-sigma figure stays below the 2 LSB that row code_mismatch allows. The sense device alone gives 0.31
LSB of the unquantised sigma on the model.

.. image:: model_montecarlo.png

Logic
-----

pb_sar is 216 cells of the kit's library after synthesis, 34 of them flip-flops, and 295 cells in 4,082 um2
after the flow. It passes its
self-checking bench and a reset test in Icarus, and goes through the kit's stock OpenROAD flow with no route
violation and positive setup and hold slack at the slow and fast Liberty corners with a 5% derate (doc/flow.rst,
``make flow``). The rows logic_bench, logic_reset and the three flow rows in the table above give the figures.

Layout
------

pb_core, the sense device, its cascode, the op-amp and the detector mirror, is drawn with common-centroid pairs
(layout/pb_core.py). It measures 100.6 by 67.6 um, is clean in the kit's KLayout DRC deck and matches its
schematic in LVS (signoff/pb_core.toml).

.. image:: pb_core_layout.png

pb_pdet, the skew mode's P detector, is drawn the same way (layout/pb_pdet.py). MSP sits as 12 fingers between
dummies in an n-well of its own tied to its source, with straps of 0.35 ohm on the source and 0.22 ohm on the
drain across the fingers. The copy unit sits at the centre of the nine pass units, and both amplifiers' input
pairs are in common centroid. It measures 126.2 by 58.9 um (7,434 um2), is clean in the kit's DRC deck, matches
its schematic in LVS with 94 devices and 10 ports, and carries 546 fF of extracted wiring
(signoff/pb_pdet.toml). Its copy current alone is 13.9 uA at tt, 3.55 uA at ss_cold and 35.9 uA at ff_hot.

.. image:: pb_pdet_layout.png

The other blocks are schematics with estimated wire loads.

Known limits
------------

**Skewed process in the N mode.** With SKEW low the detector senses the NMOS alone. A die whose NMOS is fast
and PMOS slow (fs) then reads as fast and is fed too little, and sf is the mirror case. On transistors the
calibrated ring at fs runs 3.5 to 5.3% slow of a typical die over 1.08 to 1.32 V and -40 to 125 C (the
skew_n_mode record, schematic P detector and extracted core), inside the 12% limit. The skew mode removes most of
that error (see Skew mode below).

**Feed sink at ff and 125 C.** The feed reference sink of pb_bias carries 3.5% more than IREF/8 at ff and 125
C, and the feed runs that much high at every word there. Three attempts did not find the cause
(doc/design_notes.rst). The feed range holds at every corner.

**Code mismatch at ff and 125 C.** The rows of code mismatch apply at tt. At ff_hot the mismatch record gives a
sigma of 0.671 LSB for both codes, just above the 0.667 LSB that the rows allow at tt (see Mismatch). The ring's
spread there stays at 1.26% of its mean, inside the frequency rows' 2%.

**Code held over temperature.** The code is measured once at power-good. A die that calibrates at one end of the
temperature range and runs at the other keeps its code, and its error against a typical die then grows to the
figure of row frequency_after_drift.

**IREF accuracy.** Every figure assumes the 100 uA reference of the benches. The DAC unit and the feed follow the
reference in proportion, so a reference that is 5% low gives a feed 5% low and codes about 5% high. A reference
that moves with VDD moves the feed at a held code by as much. The benches' PMOS mirror with its supply on VDD
itself fails row feed_supply at ss and 125 C, because at 1.08 V the IREF pin leaves it too little headroom.

Plots and records
-----------------

The plots are made by ``make plots`` (records/plots.py) from the records in doc/, and the layout plot by
``make layout-png``. Each record names the command that made it.
