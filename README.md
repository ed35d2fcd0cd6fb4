# pbias

pbias is a self-calibrating process bias generator in IHP SG13G2 for the ring-VCO PLLs of a product chip. At
power-good it measures the on-current of a minimum-length sg13_lv NMOS by regulated-drain detection, turns that
current into a 5-bit process code with a successive-approximation search, powers the detector down and feeds
the ring with a current that falls as the code rises. A strong die gets less current and a weak die more, so
the ring's frequency stays close to that of a typical die at the same supply and temperature. Every device is
sg13_lv MOS, rsil or cap_cmim, and the logic is synthesised into the kit's standard cells.

```
 VREF_G 0.6 V ─┐                       IREF 100 uA
 VREF_D 0.3 V ─┤                           │
        ┌──────┴─────── pb_core ──────┐    │   ┌ pb_bias ┐  NBIAS, VCASN (the IREF pin), PFEED, PCASF
        │ MS (12u/0.13u) ─ MC cascode │    └──►│         ├──────────────────────────────┐
        │ pb_opamp holds X at 0.3 V   │        └─────────┘                              │
        │ PMOS mirror, k = 1/16 ─► ICOPY ──┐                                            │
        └─────────────────────────────┘    │  CMP_P  ┌ pb_load ┐ R_L 11 k to VMID        │
                     pb_dac (31 units) ◄───┴─────────┤         ├──► pb_cmp (preamp + StrongARM + SR) ─► CMP
                          ▲ DAC[4:0]                 └─────────┘          ▲ CLKC        │
   CLK 10 MHz ─► pb_sar (SystemVerilog) ◄── PG  ◄─────────────────────────┘◄────────────┘
                          │ FEED[4:0], DONE, RING_EN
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

The current-fed ring moves only about 7% with process at a fixed current, so the feed table is a weak power law
of the code (142 uA at code 0 down to 102 uA at code 31), fitted by scripts/feed_fit.py to the recorded ring
characterisation in doc/ring_frequency.csv.

pb_core is drawn. layout/pb_core.py places the kit's PCells one at a time, with the op-amp's input pair and
mirror load in ABBA rows, the 16 mirror units in a diode row over a cascode row with the copy unit at the centre
and dummies at both ends, MS as 12 fingers between dummies, and wide straps on its source and drain. The
sign-off simulates its extracted netlist (capacitance only, Magic's fingers merged back into multi-finger
devices by scripts/merge_fingers.py), and signoff/pb_core.toml runs DRC, LVS and extraction on it.

![pb_core layout](doc/pb_core_layout.png)

| Block | File | Content |
|---|---|---|
| pb_top | spice/pb_top.spice | analog top level, kit cells buffering the logic's signals |
| pb_core | spice/pb_core.spice, layout/pb_core.py | MS, MC, pb_opamp, detector mirror, VCASP replica, power-down; drawn |
| pb_opamp | spice/pb_opamp.spice | two-stage Miller op-amp, PMOS input pair, cascoded output stage |
| pb_bias | spice/pb_bias.spice | cascoded IREF diode, feed reference sinks |
| pb_dac | spice/pb_dac.spice | 31 unit sinks, cascoded and steered to CMP_P or VDD |
| pb_load | spice/pb_load.spice | R_L in rsil and the self-biased VMID generator |
| pb_cmp | spice/pb_cmp.spice | constant-gm bias, rsil-loaded preamplifier, StrongARM, SR latch |
| pb_feed | spice/pb_feed.spice | 52.3 uA base leg of 18 units and five binary legs of 2.90 uA units |
| pb_sar | rtl/pb_sar.sv | synchroniser, settle counter, search, feed table, clock gate |

## Results

All figures come from `signoff run signoff/pbias.toml` on the schematic, except the feed rows, which come from
`signoff sim signoff/pbias.toml feed` after the feed bench moved from a stand-in to pb_bias itself (estimated wire loads, no layout
yet). The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V,
125 C, bcs passives). A row given at -40 and 125 C or at 1.08 and 1.32 V ran at each of those at every corner
named.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Feed after calibration | 50 to 150 uA | 126.0 | 143.0 | 117.2 | top |
| Code (unquantised) | | 7 (7.24) | 2 (2.35) | 15 (15.97) | top |
| Calibration cycles | at most 40 | 28.3 | 28.3 | 28.3 | top |
| Start-up margin | at least 1 cycle | 18 | 19 | 17 | top |
| Supply while calibrating | at most 400 uA at tt | 312.2 | 146.8 | 645.5 | top |
| Supply after calibration | at most 40 uA at tt | 15.6 | 15.2 | 26.3 | top |
| Ring frequency and differential swing | | 375.5 MHz, 1.36 V | 383.6 MHz, 1.56 V | 386.8 MHz, 1.10 V | top |
| Op-amp DC gain, -40 and 125 C | at least 60 dB | 78.7, 75.3 | 76.5, 73.3 | 80.1, 76.1 | loop |
| Loop phase margin, -40 and 125 C | at least 55 deg | 79.1, 77.9 | 81.8, 80.7 | 75.8, 74.7 | loop |
| Feed change from 1.08 to 1.32 V, worst code | at most 3% | 0.62 | 0.80 | 0.53 | feed |
| Feed at words 0 and 31, worst | 50 to 150 uA | 52.0, 150.4 | 51.6, 149.1 | 52.3, 152.4 | feed |
| Comparator wrong decisions, 0.5 LSB from a threshold | 0 | 0 | 0 | 0 | cmp |
| Code gap to a typical die, worst of 6 points | at least 1 LSB | | 2 | 4 | comp |
| Frequency error against a typical die, worst of 6 | at most 12% (8% stretch) | | 1.89 | 3.70 | comp |
| Uncompensated error, worst of 6 | printed | | 7.06 | 7.57 | comp |
| Error after calibrating at the other temperature end | at most 12% | | 9.55 | 9.45 | drift |
| Code mismatch sigma, 30 seeds (unquantised) | below 0.667 LSB | 0.556 (0.390) | | | mismatch |

The sense current at VGS 0.6 V and VDS 0.3 V spans 48.7 uA (ss, -40 C) to 449.9 uA (ff, 125 C), 9.2 times,
and is 177.4 uA at tt and 27 C (doc/sense_current.rst, sense bench). One whole-circuit top run at tt, with the
logic as 1,280 transistors of kit cells, took 651 s of CPU (user time of `signoff sim signoff/pbias.toml top --corner tt`) against a budget of 90 s, so it is listed as
open. The supply current at ff_hot is given for information only; the limit applies at typical.

The model, the OpenROAD flow of pb_sar, the layout of pb_core and the planted faults are not built yet. They
and every unmet figure stand in signoff/pending.

## Use

The project needs the `signoff` tool (installed on the machine at /usr/local/bin/signoff), ngspice 45, Icarus
Verilog, Yosys, Magic, Netgen, KLayout with its Python module (found through PYTHON_EXE) and the IHP SG13G2 kit
under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every
failure stands in signoff/pending.

The whole-circuit bench at typical:

    make all && signoff sim signoff/pbias.toml top --corner tt

The tests:

    make test

`make all` synthesises pb_sar, draws pb_core (`make layout`) and extracts it (`make extracted`). `make signoff`
runs the whole sign-off of signoff/pbias.toml, and `signoff run signoff/pb_core.toml` that of the drawn core.
`make time-top` times one whole-circuit run and `make bench-cpu` every bench at every corner. `make sense-sweep`,
`make ring-characterise`, `make feed-fit`, `make crossings`, `make startup-records` and `make layout-png` remake
the records in doc/. .ci/run installs what it uses, runs `make test` and then `signoff run` on every
configuration in signoff/, and prints signoff/pending.

Further documents: doc/design_review.rst (review findings and the runs that cover them), doc/design_notes.rst
(design failures met, with cause and fix), doc/sense_current.rst (the recorded I_S sweep), doc/crossings.rst
(the block benches at the crossings of the ranges), doc/startup_records.rst (a restart after a power-good drop
and the comparator's start on the non-quasi-static model) and doc/bench_cpu.csv (CPU seconds of every bench).
