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

All figures come from one `.ci/run` on a clean clone of the commit that added doc/bench_cpu.csv, that is
`signoff run signoff/pbias.toml` and `signoff run signoff/pb_core.toml`. The corners are tt (1.2 V, 27 C),
ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V, 125 C, bcs passives). A row given at -40 and
125 C or at 1.08 and 1.32 V ran at each of those at every corner named. In the Netlist column, "extracted core"
means that pb_core is its extracted layout (capacitance only) and every other block its schematic, and
"schematic" that the bench holds no pb_core.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| Feed after calibration | 50 to 150 uA | 121.9 | 136.4 | 114.9 | top | extracted core |
| Code (unquantised) | | 7 (7.22) | 2 (2.39) | 15 (15.68) | top | extracted core |
| Calibration cycles | at most 40 | 20.3 | 20.3 | 20.3 | top | extracted core |
| Start-up margin | at least 1 cycle | 10 | 11 | 10 | top | extracted core |
| Supply while calibrating | at most 400 uA at tt | 312.6 | 147.4 | 644.2 | top | extracted core |
| Supply after calibration | at most 40 uA at tt | 15.2 | 14.4 | 26.3 | top | extracted core |
| Ring frequency and differential swing | | 361.2 MHz, 1.35 V | 368.1 MHz, 1.56 V | 371.4 MHz, 1.09 V | top | extracted core |
| Op-amp DC gain, -40 and 125 C | at least 60 dB | 79.0, 75.5 | 76.8, 73.7 | 80.3, 76.1 | loop | extracted core |
| Loop phase margin, -40 and 125 C | at least 55 deg | 79.6, 78.4 | 82.2, 81.0 | 76.4, 75.3 | loop | extracted core |
| Copy compliance above VMID plus one LSB, 1.08 V | at least 0.1 V | | | 0.268 | headroom | extracted core |
| Feed change from 1.08 to 1.32 V, worst code | at most 3% | 0.63 | 0.73 | 0.66 | feed | schematic |
| Feed at words 0 and 31, worst of -40 and 125 C | 50 to 150 uA | 52.3, 143.8 | 50.6, 139.2 | 53.4, 148.1 | feed | schematic |
| Comparator wrong decisions, 0.5 LSB from a threshold | 0 | 0 | 0 | 0 | cmp | schematic |
| DAC step error, worst | at most 0.5 LSB | 0.001 | 0.003 | 0.002 | dac | schematic |
| Ring periods after an equal-sides start, words 0 and 31 | at least 2 | 3, 8 | 3, 8 | 4, 9 | ring_start | schematic |
| Code gap to a typical die, worst of 6 points | at least 1 LSB | | 2 | 4 | comp | extracted core |
| Frequency error against a typical die, worst of 6 | at most 12% (8% stretch) | | 3.74 | 4.93 | comp | extracted core |
| Uncompensated error, worst of 6 | printed | | 8.71 | 8.77 | comp | extracted core |
| Error after calibrating at the other temperature end | at most 12% | | 10.01 | 10.27 | drift | extracted core |
| Code mismatch sigma, 30 seeds | below 0.667 LSB | 0.450 | | | mismatch | extracted core |
| Logic bench failures and unknown outputs after reset | 0 | 0, 0 | | | logic | RTL |

The drawn core itself (signoff/pb_core.toml, SIGNOFF PASS) is DRC-clean in the kit's KLayout deck, matches its
schematic in LVS (59 devices, 8 ports), measures 100.6 by 67.6 um with 369 fF of extracted wiring, and delivers
a copy current of 11.1 uA at tt, 3.05 uA at ss_cold and 28.2 uA at ff_hot. Our own measurement of the LU.b and
wide-metal spacing rules finds no violation. The straps on MS's source and drain are estimated at 0.35 and
0.22 ohm across the fingers (layout/pb_core.py prints them).

The sense current at VGS 0.6 V and VDS 0.3 V spans 48.7 uA (ss, -40 C) to 449.9 uA (ff, 125 C), 9.2 times,
and is 177.4 uA at tt and 27 C (doc/sense_current.rst, sense bench). The mismatch bench gave a code sigma of
0.434, 0.466 and 0.484 LSB (unquantised 0.335, 0.325 and 0.328) with seeds 11, 23 and 7 beside CI's draw
(`signoff sim signoff/pbias.toml mismatch --corner tt --seed N`), with every sample simulated. Seed 7 holds the
sample that stopped the first landed design. The supply current at ff_hot is given for information only, since
the limit applies at typical.

The whole `.ci/run` took 867 s of wall time and 6,094 s of CPU (user and system) on 8 cores. The benches of the
sign-off took 5,915 s of CPU in all, of which comp 2,230 s, mismatch 1,713 s, top 798 s and drift 686 s
(doc/bench_cpu.csv, `make bench-cpu`). One top run takes 248 s of CPU at tt, 274 s at ss_cold and 276 s at
ff_hot.

The model, the OpenROAD flow of pb_sar, the datasheet and two of the planted faults are not built yet. They,
and the weaknesses found at the crossings, stand in signoff/pending.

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
