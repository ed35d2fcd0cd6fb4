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
the copy's cascode had 0.08 V across it. Fix: 16u/0.5u units. The headroom bench then still reported the copy 0.08 V short of
saturation, but it had no DAC, so the whole copy current flowed through R_L and held ICOPY at 0.76 V. The bench
now measures the copy's compliance (a 1% drop) against VMID plus one LSB, the highest compare-node voltage at a
decision that sets the code, and finds 0.27 V of margin at that crossing.

Bias and DAC
------------

**DAC sank a tenth of its current.** The first pb_bias had a VCASN port that was connected to nothing inside,
so the DAC cascodes floated. Fix: the IREF pin, 0.3 V above the cascoded reference diode, is the cascode bias,
and the port was removed.

**Feed sink drifted with supply and temperature.** A plain L = 2 um NMOS sink moved 2.6% over the supply range,
and a cascoded sink under a plain diode had a ratio error of up to 9% from the unequal drain voltages. Fix: the
reference diode is cascoded as well, so every mirror output sees the same drain voltage as the diode.

**DAC unit off IREF/64 by -18 to +15%.** The DAC's unit sinks are single 0.5 um fingers, while the reference
diode they mirror was made of 2 um fingers, and the narrow-width effect moved the unit from 1.28 uA at ss and
-40 C to 1.80 uA at ff and 125 C (dac bench). The DAC cascodes, at L = 0.5 um and a lower current density than
the diode's cascode, also held the unit drains above MID. Fix: the reference diode, its cascode and the feed
sink are made of 0.5 um fingers like the units (64 and 8 fingers), and each DAC cascode runs at the diode
cascode's density with L = 2 um, so the unit drains sit at MID. The unit now runs 1.49 to 1.62 uA over the three
corners at -40 and 125 C, and follows the current that the reference mirror delivers.

**Feed sink 3.5% high at ff and 125 C.** XMF carries 12.83 uA where the diode's share is 12.40 uA (pb_bias alone
at 1.08 V, fed by the reference mirror). MID then sits 55 mV below FMID, because the diode's cascode is short of
saturation there, and the first reading blamed that alone. Three recorded attempts did not remove the error.
An rppd XRC of 18 um, whose drop stays near 0.24 V over temperature where rsil's rises with it, halved the gap
to 31 mV but gave 4.1%. A reference family at L = 4 um raised NBIAS by 0.1 V and gave 4.25%, and its reference
mirror lost 7% of its current at ss, 125 C and 1.08 V. The same family with an rppd XRC of 15 or 18 um closed the
gap to 12 to 17 mV and still gave 3.2 to 3.7%. The rest of the error is therefore not the cascode's, and its
cause is not found. The design keeps rsil and L = 2 um, and the feed table absorbs the error, since feed_range
holds at every corner.

**IREF pin too high for a real reference.** With the 100 uA reference delivered by a PMOS mirror instead of an
ideal source, the mirror lost 7.5% of its current at ss, 125 C and 1.08 V, because XRC put the IREF pin at
0.84 V and left the mirror 0.24 V. Fix: XRC shortened from 420 to 340 um, so the pin sits 0.3 V below the supply
and the reference delivers 96.3 uA there and 98.4 to 100.5 uA elsewhere.

Feed and ring
-------------

**Feed word 31 above 150 uA at 125 C.** The feed reached 153.7 uA at ff and 125 C. The cause was not the PMOS
legs but the feed sink of pb_bias. With 0.24 V across XRC the cascoded reference diode leaves saturation at ff
and 125 C, MID falls 35 mV below FMID, and XMF carries 3.4% more than IREF/8. Fix: feed units of 2.90 uA and a
base of exactly 18 units, so the feed spans 50.6 to 148.1 uA over the corners at -40 and 125 C, and a refitted
table from 142 to 102 uA.

**Feed overshoot when a leg switched.** Switching the cascode gates pushed about 0.1 pC into PCASF, and IFEED
overshot by 5 to 16% for 200 to 300 ns. Fix: the leg switches sit at the cascode drains.

**Leakage of disabled feed legs.** L = 0.13 um switches leaked 1.3 uA at ff and 125 C. Fix: L = 0.2 um
(0.37 uA).

**Ring latched in its equal-sides state.** With cross-coupled pairs of 0.2 to 0.4 of the main inverters the
eight-inverter loop kept a stable DC state at some corners. Fix: a ratio of 0.5, and a start hold that pulls A1
to VSS and B1 to the ring node together.

**Linear feed table overcorrected.** The current-fed ring moves only about 7% with process at a fixed
current, so the planned line from 148 to 52 uA would overcorrect about three times. Fix: a power-law table,
fitted by records/feed_fit.py, that spans 148 to 105 uA.

Logic
-----

**Reset at time zero.** A power-good held low from time zero gives no falling edge in simulation, so the reset
test saw unknown outputs. Fix: the benches start power-good as unknown and drop it at 1 ns.

**Synchroniser band in d_cosim.** A gap between the bridge's low and high thresholds passes the clock through an
unknown value, which Verilog counts as a second rising edge. Fix: both thresholds at VDD/2.

Simulation
----------

**Runs at ss and -40 C four times slower.** Over its first 1.6 us the top run took 2.8 times as long at ss_cold
as at tt with the same number of iterations, and the matrix factorisation took 275 s against 16 s. Sparse's
pivot search at cold, where the idle cells' conductances are tiny, filled the matrix in. Neither ss at 27 C nor
tt at -40 C was slow. Fix: the KLU solver for every bench. Over the first 0.8 us at ss_cold it factors in
1.3 s where Sparse took 70 s.

**Mismatch sample crashed on a clock edge.** Seed 70025 stopped with 'timestep too small' at 2.15 us, a rising
clock edge in the settle count, with the rsil model of XRC warning that its terminal voltage exceeded vmax.
The ideal IREF source has no compliance limit, so a failing Newton step could drive the IREF node anywhere.
KLU or a tolerance of 1e-3 alone still failed at the same instant, while the PMOS mirror source alone, whose
output cannot rise above its supply, ran through. Fix: the real reference source in every bench.

**Extracted core a fifth slower than its schematic.** Magic writes every finger as a device of its own, so the
extracted pb_core held 217 transistors against the schematic's 58, and a calibration took 77 s of CPU against
63 s. Fix: layout/merge_fingers.py merges fingers that share their nets and sizes back into multi-finger
devices and drops shorted dummies, and the sign-off simulates that netlist, which it checks against the
schematic like Magic's own.

**Planted loop faults no longer caught.** Once the loop ran on the extracted core, a slip patched into the
schematic alone made the extraction disagree with it, so the loop rows were not measured at all, which is no
catch. Fix: the planted slip is made in the schematic and the layout's size table alike, and the fault rebuilds
the layout and its extraction.

**Undamped trapezoidal rule stopped the skew-mode top run.** The trapezoidal rule cut a calibration's CPU by
a third and a ring run's by a fifth, but the skew-mode top run at tt stopped at 2.35 us with 'timestep too
small' at node VDD. The supply's 0.5 ohm and 100 pF have a 50 ps time constant, far below the step, and the
undamped rule lets such a stiff node ring from step to step. Fix: a little damping (xmu 0.45) in every run that
uses the rule. The run then finished in 420 s of CPU, where gear at the same tolerance took 593 s, and a ring
read 0.4% below a gear run at 1e-4 in place of 0.2%.

**Mismatch sample stopped 26 cycles after power-good.** With a 5 ns step limit in the calibration bench,
sample 17 of a 20-sample mismatch run at ss_cold stopped at 3.65 us with 'timestep too small' and no node named.
The damped trapezoidal rule, more damping, a tolerance of 5e-4, gear and 1e12 ohm shunts on every node all
stopped at the same instant, while both rules ran through with a 2 ns limit. Fix: the calibration bench keeps
its 2 ns step limit, which costs about a third more CPU in a calibration than 5 ns.

**Planted drain-loop fault broke LVS.** Once pb_pdet was drawn, the drain-loop fault had to be made in the
layout as well. A first cut entered the Miller capacitor 14u by 1.4u in both, but the layout reaches the
capacitor's plates at fixed heights, so the shorter plate left DP and SG open and the fault failed the
extraction instead of the margin row. Fix: the fault leaves the capacitor out of the schematic and the layout
alike, and p_drain_phase_margin then reads -73 to -38 degrees at ff_hot on the extraction.

Measurement
-----------

**Start-up margin read as half a cycle.** The settling check took every sample of VMID, and the free-running
comparator kicks VMID between decisions. Fix: nodes are sampled just before each decision edge.

**First trial missed.** The DAC bits follow EN_DET by a gate delay, so the reference word read at the EN_DET edge
was sometimes 0, and the search looked as if it began at the DAC's first step. Fix: the reference word is read
half a cycle after EN_DET.

**comp found no kit cells.** A command bench receives only the project's cells, and pb_top's buffers are kit
cells. Fix: the command includes the kit's standard-cell netlist itself.

**Start-up margin blind to the bias legs.** The margin waited on VCASP, VMID and the compare node only, so a
comparator bias left in its zero-current state would have shown only as wrong decisions. Fix: the op-amp's PB
and the comparator's NB are waited on too, and a node still within 50 mV of the rail it rests on while off counts
as never started, which gives a margin of -1.

**Loop margin above 180 degrees passed.** With the Miller capacitor on the mirror node the loop's phase rises
from its DC value, and the bench printed 317.6 degrees. Fix: the margin is folded into -180 to 180 degrees, which
turns that figure into -42.4 degrees.

**Loop bench stopped on a loop with no gain.** With the op-amp's inputs swapped the loop latches to a rail, the
loop gain stays below unity at every frequency, and the margin search stopped the bench, so neither loop row had
a figure. Fix: the bench prints both gains and leaves the margin out. On that slip the op-amp gain reads -104 dB
and fails, and the margin row reads as not measured.

**Model Monte Carlo varied the sense threshold alone.** Each sample changed the model's parameters with one
altermod line that named them all, and ngspice applies only the first assignment of such a line to an OSDI
model. Only the sense device's threshold shift moved, and the first Monte Carlo gave an unquantised code sigma of
0.249 LSB against the 0.33 LSB of the transistor runs. Fix: one altermod a parameter, and a test whose changed
parameter stands second on its sample.

**Monte Carlo histogram of one sample a code.** The plot script looked for a column named count, which the
Monte Carlo record does not have, and then counted each row as one sample, so every bar was 1 high. Fix: the
script reads the record's samples column and fails if it is missing.

Skew mode
---------

**Source loop with 3 degrees of margin.** The first source amplifier drove the nine-unit pass gate from a weak
second stage, so its second pole sat near the crossover and the loop rang at 10 MHz. Fix: a 12.5 uA second
stage, a 1.56 uA first-stage tail and a 2.4 pF Miller capacitor with a 3.5 kohm nulling resistor. The ploop
bench then reads 65.7 to 79.5 degrees at every corner, supply and temperature end.

**Drain amplifier gain of 34 dB.** The NMOS cascode bias of the folded cascode sat at 0.72 V and pushed the
folding cascodes into triode. Fix: VCN from a cascode replica on a triode device, which keeps the folding nodes
0.17 to 0.28 V above VSS.

**Drain amplifier gain of 48.5 to 61 dB.** The first folded cascode met its phase margin everywhere but gave
only 48.5 to 61.3 dB, because the NMOS side limits it (gm/gds of 20 to 50 in this kit) and its NBIAS-gated
folding sinks ran at about 7 uA a square and needed 0.27 V at 125 C, more than sat under the sink gate. Longer
folding sinks (2u/8u) made it worse. A common-source booster then held each folding node at its own VGS, which
moved from 0.28 V at ss and -40 C to 0.07 V at ff and 125 C and pushed the sinks into triode when hot, and a
booster on the output side alone left the two folding nodes 40 to 60 mV apart and a drain error of 2 to 4 mV.
Fix: folding sinks from a diode of their own at a quarter of the density, in weak inversion, and a differential
booster on each folding cascode that holds its node at VCX, the small VDS of the cascode bias. The gain is now
66.8 to 78.5 dB with 69.8 to 78.2 degrees of margin, and the booster loops keep 69 to 76 degrees (a scratch run,
no bench covers them).

**Booster loops with 19 to 28 degrees of margin.** A 1u/2u folding cascode raised the main loop's margin by 12
degrees, but the folding node's impedance then peaked near 80 MHz inside the booster loops. Fix: a 2u/2u cascode,
a smaller booster mirror and 20 fF on each cascode gate.

**Drain amplifier tails in triode.** The drain amplifier's tail, the folding sinks' bias and the two booster tails
took their gates from VCASP, whose diode runs at the pass cascodes' density, so they needed about 0.34 V. At ss,
125 C and 1.08 V the input pair and the boosters left them 0.32 to 0.34 V, and the booster tails sat 18 mV inside
triode. Fix: a tail diode of their own, fed by one DAC unit at 0.4 uA a square, and a 2u enable switch. The tails
now saturate at 0.11 to 0.17 V and keep 161.8 mV or more above that at every corner, supply and temperature end,
and the supply current rises by less than 1 uA.

**Tail knee from a swept replica.** The first tail bench swept a replica's drain and took its knee where the
current fell 1% below the line fitted at 0.45 to 0.6 V. The kit's PMOS saturates softly, its output conductance
falling from 0.5/V at 0.15 V to 0.1/V at 0.6 V, so the knee lay at 0.25 to 0.27 V and the saturated tail read
-2.5 mV at ss, -40 C and 1.08 V. Fix: the model's saturation voltage of a replica held at the tail's source, gate
and drain voltages, which reads the booster tails of the previous design at -18 mV.

**Booster loops read at a node pair.** A first booster measurement injected a current at the folding node and at
the cascode gate in turn and took the loop gain from the two nodes' transfer impedances. It read 55.9 to 63.8
degrees, 8 degrees below a probe in the cascode's gate at every point, as it is the return ratio of another break,
with both nodes forced. Fix: the booster bench breaks the cascode's gate in a copy of the netlist and puts Tian's
probe there, which reads 63.9 to 71.9 degrees. The 69 to 76 degrees of the earlier scratch run were not
reproduced, as the same probe reads 63.1 to 68.2 degrees on the previous design at ff_hot.

**Sink-gate pull-down leaked the gain away.** A longer pull-down (0.3u/1u) lowered the gain by 3.7 dB at ff and
125 C, because in this kit the short device has the higher threshold and leaks 1.3 nA against 14 nA. Fix: two
minimum-length devices in series.

**Source amplifier offset of 2.3 mV.** Halving the first-stage tail left the second stage at the wrong current
ratio to the load, a systematic offset. Fix: the second stage sized to 16 times the load's current density.

**Drain loop split at the amplifier output.** The loop bench first took the drain loop's gain as the product of
the amplifier (sink gate over D_P) and the plant. The Miller capacitor joins the sink gate to D_P, so that path
was counted in both halves and one earlier design read 128 MHz and 31 degrees, where a break at the amplifier's
input read 1.5 MHz and 88 degrees. Fix: each loop's gain is taken from its own closed-loop response, a break at
the amplifier's input gate, and the split at the outputs gives only the amplifiers' DC gains, where it is exact.

**Loop lag past a full turn read as a good margin.** With the drain Miller capacitor left out, the lag at the
crossing passed 360 degrees, and folding the margin into -180 to 180 degrees gave 166 to 180 degrees. Fix: a
margin below -180 degrees is kept as it is, in the one margin function that both loop benches use.

**Skew table fitted at three temperatures.** The first skew-mode feed fit used the ring and sense records at
-40, 27 and 125 C only and reached 1.71% there, but the model's 5 C sweep found 4.36% at sf and 0 C, because
the fit had placed the table's steps on the code boundaries of those three temperatures. Fix: the fit
interpolates the sense currents (a parabola in temperature) and the ring frequency onto a 5 C grid and fits
there, which gave 2.93% on the grid.

**Top bench stopped at ss, -40 C and 1.08 V.** With pb_pdet in pb_top, the top bench's Newton iteration failed
80 ns after power-good ('timestep too small' at node VDD), although the same deck ran at tt and ff_hot and with
pb_pdet left out. Holding every inner node of the P detector's amplifiers at a rail while off, a smaller maximum
step, trapezoidal integration, a lower abstol and a higher gmin each still failed at the same instant. Fix: a
relative tolerance of 5e-4 in the top bench in place of 1e-3. The holds were kept, since they leave no amplifier
node on leakage alone.

**Ring runs at a tight truncation tolerance.** The ring runs of comp, drift, skew and mismatch kept trtol at 1,
which the calibration decks need only because their XSPICE devices force it. At ss and -40 C a ring run took
38 s of CPU. Fix: the default trtol of 7, which halved the run. The ring moved by 0.58% and the die's error
against a typical die by 0.2% (0.25% to 0.06%, and 6.70% to 6.60% uncompensated, at ss, -40 C and 1.08 V).

**Placeholder skew tables hid a wrong table.** While the skew lists repeated the N table, a pb_sar that fed the
skew mode from the N table passed the logic bench. Fix: a test compiles the generated function in Icarus and
compares all 1,024 code pairs with the Python sum on unequal tables that reach both clips. With the fitted tables
the logic bench itself finds that slip (130 failures).

**Model temperature sweep collided with itself.** The N and P model searches of one point shared a run folder
and replaced each other's link to the compiled model. Fix: a folder for each search.

Layout of the P detector
------------------------

**Wire loads refused by LVS.** The schematic's estimated wire loads are ideal capacitors, which no layout draws
and LVS cannot match. Fix: pb_pdet's schematic lost them once it was drawn, since its extraction now carries the
wiring into every bench.

**Schematic changed under the drawing.** The tails moved onto a diode of their own while the detector was being
drawn, and the size check stopped the script. Fix: the size table follows the schematic, and the drain
amplifier's positions are computed from the device widths, so a resize keeps its symmetry.

**Kit rules met on the first full drawing.** Five rules failed once. The pSD of XMSP1 and XMS5 lay 0.23 um
apart against 0.31 um (pSD.b), so the gap became 0.8 um. Columns of 0.3 um devices that take only a Via1 had
0.066 um2 of Metal1 (M1.d), so their Metal1 runs 0.2 um past the diffusion. One ENB line joined holds of
different widths, whose gate contacts sat at different heights (Cnt.h), so each gate has its own pad. Via
stacks landing on the VSS rail overlapped its Via1 array (V1.a), so they start on the rail's Metal2. Two VCASP
drops landed 0.35 um apart on one track (V3.b), so XMBS's drain sits under the pass array's VCASP drop. The upper
tie strip had 0.2 um of n-well around it against 0.24 um (NW.e), so the well was widened.

**TopVia1 cuts off their Metal5.** The TopVia1 cuts of SCC, DP, CG1 and CG2 sat on their via stacks' 0.4 um
Metal5 pads, which a 0.42 um cut overhangs, against the 0.1 um enclosure of TV1.c. The sign-off's DRC run did
not report them. Fix: every TopVia1 is drawn by one helper that puts it on a Metal5 pad with that enclosure.

**Two drawings at once could not load the kit's PCells.** The sign-off plants the core's and the detector's
loop faults side by side, and each rebuilds its layout, so two drawing scripts load the kit's PCell library at
the same moment. The library writes each preprocessed PCell module under a fixed name in the temporary folder
and deletes it once loaded, so one process could delete the other's file, and the detector's build stopped. Of
60 loads started three at a time, 15 failed. Fix: drawing.py loads the library with a temporary folder of its
own, and no load of 60 then failed.
