Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix that was made. All runs
are on the schematic.

Sense core and op-amp
---------------------

**Op-amp gain of 52 to 55 dB.** The first two-stage op-amp had L = 1 um loads and an uncascoded output stage.
The lv NMOS has an Early voltage of only 3 to 5 V at these currents, so each stage gave about 30 dB. The first
loop bench also drove VREF_D alone and took the gain from the closed loop, which folds the op-amp's
common-mode gain into the figure. Fix: longer loads (4 um), an NMOS cascode in the output stage, and a loop
measurement from two injections (VREF_D and VREF_G) that separates the two inputs' gains. The loop bench now
reads 71 to 80 dB.

**Output stage in triode at 125 C.** The cascode bias diode of the output stage sat too low, so XM5 ran at
0.14 V against a 0.23 V saturation voltage and the gain fell to 45 dB. Fix: a weaker diode (0.5u/6u).

**Sense cascode MC at the edge of saturation.** At ff, 125 C and 1.08 V the 48 um MC had 0.29 V across it
against 0.30 V of saturation voltage. The regulated loop still holds X, but MC should not depend on it.
Fix: MC widened to 96 um, 0.14 V of margin in the headroom run.

**Copy cascode in triode at ff, 125 C and 1.08 V.** With 8u/0.5u mirror units and the compare node at 0.55 V,
the copy's cascode had 0.08 V across it. Fix: 16u/0.5u units. With VMID at 0.45 V the copy side is still
0.08 V short of saturation at that crossing, which is listed as open.

Bias and DAC
------------

**DAC sank a tenth of its current.** The first pb_bias had a VCASN port that was connected to nothing inside,
so the DAC cascodes floated. Fix: the IREF pin, 0.3 V above the cascoded reference diode, is the cascode bias,
and the port was removed.

**Feed sink drifted with supply and temperature.** A plain L = 2 um NMOS sink moved 2.6% over the supply range,
and a cascoded sink under a plain diode had a ratio error of up to 9% from the unequal drain voltages. Fix: the
reference diode is cascoded as well, so every mirror output sees the same drain voltage as the diode.

Feed and ring
-------------

**Feed overshoot when a leg switched.** Switching the cascode gates pushed about 0.1 pC into PCASF, and IFEED
overshot by 5 to 16% for 200 to 300 ns. Fix: the leg switches sit at the cascode drains.

**Leakage of disabled feed legs.** L = 0.13 um switches leaked 1.3 uA at ff and 125 C. Fix: L = 0.2 um
(0.37 uA).

**Ring latched in its equal-sides state.** With cross-coupled pairs of 0.2 to 0.4 of the main inverters the
eight-inverter loop kept a stable DC state at some corners. Fix: a ratio of 0.5, and a start hold that pulls A1
to VSS and B1 to the ring node together.

**Linear feed table overcorrected.** The current-fed ring moves only about 7% with process at a fixed
current, so the planned line from 148 to 52 uA would overcorrect about three times. Fix: a power-law table,
fitted by scripts/feed_fit.py, that spans 148 to 105 uA.

Logic
-----

**Reset at time zero.** A power-good held low from time zero gives no falling edge in simulation, so the reset
test saw unknown outputs. Fix: the benches start power-good as unknown and drop it at 1 ns.

**Synchroniser band in d_cosim.** A gap between the bridge's low and high thresholds passes the clock through an
unknown value, which Verilog counts as a second rising edge. Fix: both thresholds at VDD/2.

Measurement
-----------

**Start-up margin read as half a cycle.** The settling check took every sample of VMID, and the free-running
comparator kicks VMID between decisions. Fix: nodes are sampled just before each decision edge.

**First trial missed.** The DAC bits follow EN_DET by a gate delay, so the reference word read at the EN_DET edge
was sometimes 0, and the search looked as if it began at the DAC's first step. Fix: the reference word is read
half a cycle after EN_DET.

**comp found no kit cells.** A command bench receives only the project's cells, and pb_top's buffers are kit
cells. Fix: the command includes the kit's standard-cell netlist itself.
