# pbias

pbias is a self-calibrating process bias generator in IHP SG13G2 for the ring-VCO PLLs of a product chip. At
power-good it measures the on-current of a minimum-length sg13_lv NMOS by regulated-drain detection, turns that
current into a 5-bit process code with a successive-approximation search, powers the detector down and feeds
the ring with a current that falls as the code rises. A strong die gets less current and a weak die more, so
the ring's frequency stays close to that of a typical die at the same supply and temperature. In the skew mode
(SKEW high) it measures a minimum-length PMOS as well and feeds the ring from both codes, so that dies whose
NMOS and PMOS are skewed (sf, fs) are corrected too. Every device is sg13_lv MOS, rsil or cap_cmim, and the logic is synthesised into the kit's standard cells.

```
 VREF_G 0.6 V ─┐                       IREF 100 uA
 VREF_D 0.3 V ─┤                           │
        ┌──────┴─────── pb_core ──────┐    │   ┌ pb_bias ┐  NBIAS, VCASN (the IREF pin), PFEED, PCASF
        │ MS (12u/0.13u) ─ MC cascode │    └──►│         ├──────────────────────────────┐
        │ pb_opamp holds X at 0.3 V   │        └─────────┘                              │
        │ PMOS mirror, k = 1/16 ─► ICOPY ──┐   EN_DET                                   │
        └─────────────────────────────┘    │                                            │
        ┌────────────── pb_pdet ──────┐    │   EN_PDET, EN_PBIAS (skew mode)            │
        │ MSP (12u/0.13u), gate at VSS│    │                                            │
        │ source loop: S_P at 0.6 V   │    │                                            │
        │ drain loop: D_P at 0.3 V    │    │                                            │
        │ pass copy, k = 1/9 ─► ICOPY ─────┤                                            │
        └─────────────────────────────┘    │  CMP_P  ┌ pb_load ┐ R_L 11 k to VMID        │
                     pb_dac (31 units) ◄───┴─────────┤         ├──► pb_cmp (preamp + StrongARM + SR) ─► CMP
                          ▲ DAC[4:0]                 └─────────┘          ▲ CLKC        │   EN_CAL
   CLK 10 MHz ─► pb_sar (SystemVerilog) ◄── PG, SKEW ◄────────────────────┘◄────────────┘
                          │ FEED[4:0], DONE, RING_EN, CODE[4:0], CODEP[4:0]
                          ▼
                pb_feed (cascoded PMOS, 52 to 142 uA) ─► IFEED ─► ring load (bench)
```

## Operation

MS has its gate at VREF_G and its drain at X. pb_opamp drives the gate of the cascode MC so that X follows
VREF_D, and the drain current, the device's on-current at VGS 0.6 V and VDS 0.3 V, flows into a wide-swing PMOS
mirror whose cascode bias VCASP comes from a 1/16 replica of MS. One sixteenth of it enters the compare node
CMP_P, pb_dac sinks a binary-weighted current of IREF/64 units from the same node, and the difference flows
through R_L to VMID. pb_cmp decides the sign on the falling clock edge, and pb_sar keeps or clears each trial bit
on the next rising edge, MSB first. EN_DET rises two cycles after power-good and the detector gets 12 cycles to
settle, so the trials fall on cycles 14 to 18 and the calibration takes 20 cycles from power-good. At cycle 20
the detector is powered down, the feed word is loaded from a 32-entry table of the code and DONE enables
pb_feed. RING_EN releases the ring's start hold half a cycle later.

With the SKEW pin high, pbias runs a second search after the first. As CODE loads, pb_core powers down and
pb_pdet starts: a minimum-length PMOS MSP (12u/0.13u) has its gate at VSS, a source loop holds its source at
VREF_G through a cascoded PMOS pass device and a drain loop holds its drain at VREF_D through an NMOS sink, so it
carries its on-current at a VSG of 0.6 V and a VSD of 0.3 V. A cascoded copy of the pass device sources one
ninth of it into CMP_P, and the same DAC, load and comparator find the P code. pb_load, pb_cmp and the DAC's
steering stay on through both searches (EN_CAL), and the P detector's amplifiers are biased from the start of the
N search (EN_PBIAS), so the P trials fall on cycles 31 to 35 and DONE rises at cycle 37. The feed word is then the
sum of two fitted 32-entry tables, one of each code, clipped to 0 to 31. SKEW passes the power-good
synchroniser and is read at cycle 2, so a change acts at the next rise of power-good. With SKEW low nothing
differs from the sequence above.

The current-fed ring moves only about 7% with process at a fixed current, so the feed table is a weak power law
of the code (142 uA at code 0 down to 102 uA at code 31), fitted by records/feed_fit.py to the recorded ring
characterisation in doc/ring_frequency.csv.

pb_core and pb_pdet are drawn. layout/pb_core.py places the kit's PCells one at a time, with the op-amp's input
pair and mirror load in ABBA rows, the 16 mirror units in a diode row over a cascode row with the copy unit at the
centre and dummies at both ends, MS as 12 fingers between dummies, and wide straps on its source and drain.
layout/pb_pdet.py draws MSP as 12 fingers between dummies in an n-well of its own tied to its source, with wide
straps on its source and drain, the nine pass units and the copy unit in one row with the copy at the centre and
their cascodes in the same order above them, both amplifiers' input pairs in common centroid, and the drain
amplifier with its boosters mirror-symmetric about its axis. Both scripts take their PCell placement, via stacks,
straps, ties, pins and size check from layout/drawing.py. The sign-off simulates both blocks from their
extracted netlists (capacitance only, Magic's fingers merged back into multi-finger devices by
layout/merge_fingers.py), and signoff/pb_core.toml and signoff/pb_pdet.toml run DRC, LVS and extraction on them.

![pb_core layout](doc/pb_core_layout.png)

![pb_pdet layout](doc/pb_pdet_layout.png)

| Block | File | Content |
|---|---|---|
| pb_top | spice/pb_top.spice | analog top level: pb_bias, the calibration side pb_detect and the feed side pb_output |
| pb_detect | spice/pb_detect.spice | both detectors, DAC, load and comparator with the kit cells buffering their logic signals |
| pb_output | spice/pb_output.spice | pb_feed with the kit cells buffering DONE and the feed word |
| pb_core | spice/pb_core.spice, layout/pb_core.py | MS, MC, pb_opamp, detector mirror, VCASP replica, power-down; drawn |
| pb_opamp | spice/pb_opamp.spice | two-stage Miller op-amp, PMOS input pair, cascoded output stage |
| pb_pdet | spice/pb_pdet.spice, layout/pb_pdet.py | skew mode's PMOS detector: MSP, cascoded pass device and its 1/9 copy, two-stage source-loop amplifier with an NMOS input pair in weak inversion, gain-boosted folded-cascode drain-loop amplifier with its Miller capacitor on the NMOS sink and a tail diode of its own; drawn |
| pb_bias | spice/pb_bias.spice | cascoded IREF diode, feed reference sinks |
| pb_dac | spice/pb_dac.spice | 31 unit sinks, cascoded and steered to CMP_P or VDD |
| pb_load | spice/pb_load.spice | R_L in rsil and the self-biased VMID generator |
| pb_cmp | spice/pb_cmp.spice | constant-gm bias, rsil-loaded preamplifier, StrongARM, SR latch |
| pb_feed | spice/pb_feed.spice | 52.3 uA base leg of 18 units and five binary legs of 2.90 uA units |
| pb_sar | rtl/pb_sar.sv, flow/pb_sar/ | synchronisers, settle counter, both searches, feed tables, clock gate; placed and routed by the kit's OpenROAD flow |
| model | model/pb_detector.va | continuous Verilog-A model of both detectors and the DAC for OpenVAF |

The scripts live beside the view they serve:

| Folder | Content |
|---|---|
| spice/ | the blocks' hand-written subcircuits |
| benches/ | the sign-off's decks and the files they include (ring load, IREF source, pb_sar on d_cosim) |
| measure/ | measurements that the sign-off's benches call (calibration, comparison of dies, top run, loop gain, ring) |
| records/ | generators of the records in doc/ and their decks, the datasheet table and the bench CPU record |
| model/ | Verilog-A model, its bench and records, and their decks |
| layout/ | block drawings, the shared drawing helpers, the finger merge, our rule check and the layout plot |
| rtl/ | pb_sar, its feed tables and their writer, the logic benches, synthesis and the kit-cell netlister |
| flow/ | pb_sar's OpenROAD flow configuration and its report |
| signoff/ | sign-off configurations and the open items |
| tests/ | tests of our own measurement code, their cases and the planted faults |

## Results

The table gives every row of the specification with its limit and the worst value at each corner, from the
`signoff run` of signoff/pbias.toml, signoff/pb_core.toml and signoff/pb_pdet.toml in one `.ci/run` on a clean
clone, all SIGNOFF PASS. It is written by `make datasheet-table` (records/datasheet_table.py), which also writes
the same table into the datasheet. The
corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V, 125 C, bcs
passives). A row run at -40 and 125 C or at 1.08 and 1.32 V gives the worst of those points, and a row with a
range gives its least and greatest value. The logic and flow rows have no corner and stand under tt. In the
Source column, "extracted core and P detector" means that pb_core and pb_pdet are their extracted layouts
(capacitance only) and every other block its schematic, "extracted core" or "extracted P detector" that the
bench holds only that drawn block, and "schematic" that it holds neither.

<!-- results table begins; made by make datasheet-table -->
| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| function_typical | 50 to 150 uA | 121.7 |  |  | extracted core and P detector | top |
| function_corners | 50 to 150 uA | 121.7 | 138.7 | 112.4 | extracted core and P detector | top |
| opamp_gain | at least 60 dB | 75.46 | 73.33 | 76.5 | extracted core | loop |
| loop_phase_margin | at least 55 deg | 78.41 | 81.33 | 75.11 | extracted core | loop |
| feed_supply | at most 3 % | 0.5634 | 0.5608 | 0.6617 | schematic | feed |
| code_order | at least 1 LSB |  | 3 | 5 | extracted core and P detector | comp |
| code_mismatch | at most 0.667 LSB | 0.5683 |  |  | extracted core and P detector | mismatch |
| calibration_cycles | at most 40 cycles | 20.3 | 20.3 | 20.3 | extracted core and P detector | top |
| startup | at least 1 cycles | 11 | 11 | 9 | extracted core and P detector | top |
| frequency_spread | at most 12 % |  | 4.1 | 3.41 | extracted core and P detector | comp |
| frequency_spread_stretch | at most 8 % |  | 4.1 | 3.41 | extracted core and P detector | comp |
| frequency_spread_uncompensated | printed |  | 6.48 to 9 | 7.5 to 9.07 | extracted core and P detector | comp |
| supply_calibrating | at most 400 uA | 317.3 |  |  | extracted core and P detector | top |
| supply_running | at most 40 uA | 15.44 |  |  | extracted core and P detector | top |
| model_agreement | at most 1 LSB | 0 | 0 | 0 | model against the extracted core and P detector | model |
| logic_bench | at most 0 | 0 |  |  | RTL | logic |
| logic_reset | at most 0 | 0 |  |  | RTL | logic |
| flow_setup_slack | at least 0 ns | 8.655 |  |  | routed flow | flow |
| flow_hold_slack | at least 0 ns | 0.0995 |  |  | routed flow | flow |
| flow_route_violations | at most 0 | 0 |  |  | routed flow | flow |
| frequency_after_drift | at most 12 % |  | 10.03 | 10.51 | extracted core and P detector | drift |
| comparator_decisions | at most 0 | 0 | 0 | 0 | schematic | cmp |
| feed_range | 50 to 150 uA | 52.28 to 143.7 | 50.36 to 139.1 | 53.36 to 148.7 | schematic | feed |
| copy_compliance | at least 0.1 V |  |  | 0.2687 | extracted core | headroom |
| ring_start_equal_sides | at least 2 periods | 3 | 3 | 4 | schematic | ring_start |
| dac_step | at most 0.5 LSB | 0.0002607 | 0.00123 | 0.0001467 | schematic | dac |
| p_source_gain | at least 60 dB | 67.52 | 66.22 | 68.47 | extracted P detector | ploop |
| p_source_phase_margin | at least 55 deg | 71.18 | 75.8 | 66.87 | extracted P detector | ploop |
| p_drain_gain | at least 60 dB | 70.28 | 71.43 | 67.05 | extracted P detector | ploop |
| p_drain_phase_margin | at least 55 deg | 70.72 | 71.86 | 67.66 | extracted P detector | ploop |
| p_booster1_phase_margin | at least 55 deg | 61.74 | 63.35 | 59.72 | extracted P detector | pbooster |
| p_booster2_phase_margin | at least 55 deg | 62.72 | 64.41 | 60.54 | extracted P detector | pbooster |
| p_tail_margin | at least 50 mV | 199.5 | 161.8 | 239 | extracted P detector | ptail |
| p_code_order | at least 1 LSB | 4 |  |  | extracted core and P detector | skew |
| p_code_mismatch | at most 0.667 LSB | 0.4983 |  |  | extracted core and P detector | mismatch |
| skew_frequency_spread | at most 8 % | 1.89 |  |  | extracted core and P detector | skew |
| skew_frequency_spread_stretch | at most 4 % | 1.89 |  |  | extracted core and P detector | skew |
| skew_frequency_spread_uncompensated | printed | 1.67 to 2.03 |  |  | extracted core and P detector | skew |
| skew_frequency_ss_cold | at most 12 % | 3.6 |  |  | extracted core and P detector | skew |
| skew_frequency_ff_hot | at most 12 % | 3.28 |  |  | extracted core and P detector | skew |
| skew_calibration_cycles | at most 40 cycles | 37.3 |  |  | extracted core and P detector | skew |
| skew_startup | at least 1 cycles | 9 |  |  | extracted core and P detector | skew |
| skew_startup_p | at least 1 cycles | 7 |  |  | extracted core and P detector | skew |
| skew_supply_n_search | at most 400 uA | 342.2 |  |  | extracted core and P detector | top_skew |
| skew_supply_p_search | at most 400 uA | 275.7 |  |  | extracted core and P detector | top_skew |
| skew_supply_running | at most 40 uA | 15.34 |  |  | extracted core and P detector | top_skew |
| skew_top_cycles | at most 40 cycles | 37.3 |  |  | extracted core and P detector | top_skew |
| frequency_mismatch | at most 0.02 | 0.01536 |  |  | extracted core and P detector | mismatch |
| frequency_mismatch_skew | at most 0.02 | 0.01053 |  |  | extracted core and P detector | mismatch |
| model_p_agreement | at most 1 LSB | 0 | 0 | 0 | model against the extracted core and P detector | model |
| copy_current | 2 to 40 uA | 11.11 | 3.049 | 28.19 | extracted core | core_sense |
| lub_violations | at most 0 | 0 |  |  | drawn pb_core | rules |
| wide_metal_spacing | at most 0 | 0 |  |  | drawn pb_core | rules |
| p_copy_current | 2 to 40 uA | 13.94 | 3.551 | 35.92 | extracted P detector | pdet_block |
| lub_violations | at most 0 | 0 |  |  | drawn pb_pdet | rules |
| wide_metal_spacing | at most 0 | 0 |  |  | drawn pb_pdet | rules |
<!-- results table ends -->

The drawn core itself (signoff/pb_core.toml, SIGNOFF PASS) is DRC-clean in the kit's KLayout deck, matches its
schematic in LVS (59 devices, 8 ports), measures 100.6 by 67.6 um with 369 fF of extracted wiring, and delivers
a copy current of 11.1 uA at tt, 3.05 uA at ss_cold and 28.2 uA at ff_hot. Our own measurement of the LU.b and
wide-metal spacing rules finds no violation. The straps on MS's source and drain are estimated at 0.35 and
0.22 ohm across the fingers (layout/pb_core.py prints them). The drawn P detector (signoff/pb_pdet.toml, SIGNOFF
PASS) is DRC-clean, matches its schematic in LVS (94 devices, 10 ports), measures 126.2 by 58.9 um (7,434 um2)
with 546 fF of extracted wiring, and delivers a copy current of 13.9 uA at tt, 3.55 uA at ss_cold and 35.9 uA at
ff_hot. Its straps on MSP's source and drain are estimated at 0.35 and 0.22 ohm, and our rule check finds no
violation there either.

The sense current at VGS 0.6 V and VDS 0.3 V spans 48.7 uA (ss, -40 C) to 449.9 uA (ff, 125 C), 9.2 times,
and is 177.4 uA at tt and 27 C (doc/sense_current.rst, sense bench). The P detector's MSP carries 31.8 uA (ss,
-40 C) to 324.6 uA (ff, 125 C), 125.5 uA at tt and 27 C (doc/psense_current.csv, psense bench), and its copy
is one ninth of that. The supply current at ff_hot is given for information only, since the limit applies at
typical.

In the skew mode the P loops keep at least 66.2 dB of amplifier gain and 66.9 degrees of phase margin at every
corner, both temperature ends and both supplies on the extracted P detector (ploop bench), where the schematic
gave 66.2 dB and 65.7 degrees. The drain loop crosses over 3.3 to 4.5 times higher than the source loop. The two
gain-boost loops of the drain amplifier keep at least 59.7 and 60.5 degrees on the extraction (pbooster bench,
63.9 and 64.8 degrees on the schematic), both at ff_hot, -40 C and 1.32 V, and the drain amplifier's tails stay
at least 161.8 mV above their saturation voltage, at ss_cold, -40 C and 1.08 V (ptail bench). The sf and fs
dies' rings land within 1.89% of a typical die's at 1.08 and 1.32 V and -40, 27 and 125 C, against up to 2.03%
with the typical die's feed word (skew bench; the datasheet has each point). A skew-mode calibration takes
37.3 cycles, and at tt the supply draws 342.2 uA in the N search (the P amplifiers' bias included), 275.7 uA in
the P search and 15.3 uA after it (top_skew bench, pb_sar as kit cells). With SKEW low every locked row holds.

The mismatch bench calibrates each of its 30 samples in the skew mode, whose N search is the N mode's, and runs
the sample's ring at the feed word of each mode. CI's draw gave a code sigma of 0.568 LSB (unquantised 0.441), a
P code sigma of 0.498 LSB (unquantised 0.309), and a ring frequency sigma of 1.54% of its mean in the N mode and
1.05% in the skew mode, so 3 sigma is 4.6% and 3.2% against the 6% the frequency rows allow. The ring runs
leave the detectors out and draw their own mismatch from the sample's seed, so pb_bias, which both runs hold,
gets two independent draws. The same bench at ss_cold and ff_hot, 20 samples each (`make mismatch-corners`,
doc/mismatch_corners.rst), keeps every ring spread between 1.10% and 1.62% of the mean. At ff_hot both code
sigmas are 0.671 LSB (unquantised 0.605 and 0.630), just above the 0.667 LSB that the code rows allow at tt,
since a relative mismatch of the sense current grows with the code (17 and 22 there). At ss_cold the N code
sigma is 0.503 LSB and every sample gave P code 2 (unquantised sigma 0.118 LSB).

The Verilog-A model now holds both detectors. It found the same N and P codes as the transistors at every
corner: N codes 7, 1 and 17 and P codes 8, 2 and 22 at tt, ss_cold and ff_hot (model bench). On the model, the
code's mismatch sigma from 4,200 samples at tt is 0.491 LSB, with a 95% interval of 0.480 to 0.501 LSB. Over
-40 to 125 C at 1.2 V the worst frequency error is 3.03% among ss, tt and ff and 7.58% at fs in the N mode, and
2.90% at ss, 1.59% at ff, 2.95% at sf and 2.05% at fs in the skew mode (doc/model_records.rst, model fitted to
block runs on the extracted core and P detector). The record runs the worst point of each mode again on
transistors: fs at -10 C gives -7.58% on the model and -7.38% on transistors in the N mode, and sf at 70 C gives
-2.95% and -2.77% in the skew mode, with the same codes. pb_sar routes
with no violation through the kit's OpenROAD flow, with a worst setup slack of 8.655 ns and a worst hold slack
of 0.0995 ns over the slow and fast corners (doc/flow.rst). The datasheet, doc/datasheet.rst, gives the rest.

The six planted faults are caught: a small Miller capacitor in the op-amp fails loop_phase_margin, one unit too
many in bit 4 of the DAC fails dac_step, the P detector's drain-loop Miller capacitor left out of its schematic and
layout fails p_drain_phase_margin on the extraction, a code register loaded before the last decision fails
logic_bench, an open copy source in the drawn core fails LVS, and an open sense tap in the drawn P detector
fails LVS.

That `.ci/run` took 1,695 s of wall time and 9,696 s of CPU (user and system) on 8 cores. On that machine the top
bench at tt, run alone afterwards by `make time-top`, took 435 s of CPU against the 289.5 s of doc/bench_cpu.csv.
The run therefore cost 22.3 top runs, where the project's 2 CPU-hours are 24.9 top runs at the speed of that
record, and its wall time scales to about 19 minutes there. The sign-off of signoff/pbias.toml took 1,405 s of
that wall time, and its longest run, top_skew, about 610 s. The calibration, ring and top runs use the trapezoidal
rule with a little damping, the top, feed and comparator benches a longer step limit, and pb_sar runs as the kit's
cells only in the top and top_skew runs at tt, where the supply rows count its current (doc/design_review.rst
gives the choice and its cost). The two longest runs start first. doc/bench_cpu.csv (`make bench-cpu`) gives every
bench's CPU at every corner and, in per_top_tt, its ratio to the top bench at tt, which compares one machine with
another better than seconds do. Run one by one there, the benches took 5,881 s of CPU, of which mismatch 1,731 s
(6.0 top runs), skew 1,317 s (4.5), comp 1,032 s (3.6), top at its three corners 473 s (1.6), top_skew 450 s (1.6)
and drift 319 s (1.1). The top bench took 289.5 s at tt, so the whole bench set costs 20.3 top runs. The longest
single simulation is top_skew's, 450 s of CPU. In that record the top run at ff_hot exits non-zero, because
`signoff sim` there also judges supply_calibrating, whose limit applies at tt alone; its CPU time is recorded all
the same. `make flow` itself takes about 130 s of CPU (doc/flow.rst), and the flow bench only reads its results.

## Use

The project needs the `signoff` tool (installed on the machine at /usr/local/bin/signoff), ngspice 45, Icarus
Verilog, Yosys, Magic, Netgen, KLayout with its Python module (found through PYTHON_EXE), OpenVAF, OpenROAD with
its flow scripts under FLOW_HOME and the IHP SG13G2 kit under PDK_ROOT. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that every failure stands in signoff/pending. Scripts run from
the project's root as `python3 -m ROOM.NAME` (for example `python3 -m measure.comp`).

The whole-circuit bench at typical:

    make all && signoff sim signoff/pbias.toml top --corner tt

The tests:

    make test

`make all` synthesises pb_sar, draws pb_core and pb_pdet (`make layout`), extracts them (`make extracted`), runs
pb_sar through the OpenROAD flow (`make flow`) and compiles the Verilog-A model (`make model`). `make signoff`
runs the whole sign-off of signoff/pbias.toml, and `signoff run signoff/pb_core.toml` and
`signoff run signoff/pb_pdet.toml` those of the drawn blocks. `make time-top`
times one whole-circuit run and `make bench-cpu` every bench at every corner. `make sense-sweep`,
`make ring-characterise`, `make feed-fit`, `make crossings`, `make startup-records`, `make linearity`,
`make cmp-noise`, `make mismatch-corners`, `make model-temperature`, `make model-montecarlo` and `make layout-png`
remake the records in
doc/, `make plots` the datasheet's plots from them (it installs matplotlib first, which nothing else needs), and `make datasheet-table` the results tables of the
datasheet and this file from the last sign-off runs. .ci/run installs what it uses, runs `make test` and then
`signoff run` on every configuration in signoff/, and prints signoff/pending.

The datasheet for the integrator is doc/datasheet.rst. Further documents: doc/design_review.rst (review findings
and the runs that cover them), doc/design_notes.rst
(design failures met, with cause and fix), doc/sense_current.rst (the recorded I_S sweep), doc/crossings.rst
(the block benches at the crossings of the ranges), doc/startup_records.rst (a restart after a power-good drop
and the comparator's start on the non-quasi-static model), doc/flow.rst (pb_sar through the OpenROAD flow),
doc/linearity.rst (DNL and INL of the DAC and the feed), doc/cmp_noise.rst (the comparator's noise estimate),
doc/model_records.rst (the model's temperature sweep, its worst points on transistors and the Monte Carlo),
doc/mismatch_corners.rst (the mismatch bench at ss_cold and ff_hot) and doc/bench_cpu.csv (CPU seconds of every
bench).
