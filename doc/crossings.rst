Crossings
=========

The three sign-off corners pair each process with one end of the supply and temperature ranges and with
passives that move the same way. The specification's ranges also allow the other pairings, so each block's
shortest bench was run once at five crossings outside CI. All figures below are from the schematic, with the
kit's standard cells where a bench buffers logic, and were made by

::

    make crossings

which writes a scratch configuration of kind models to build/crossings/crossings.toml, with these corners, the
benches copied from signoff/pbias.toml and the rows that judge them, and runs ``signoff sim`` on it. The worst
value of each row at each crossing is left in build/crossings/rows.txt. The run took 450 s of CPU (user time
of the command).

Crossings
---------

==============  =======  ======  ===========  ========
Crossing        Process  Supply  Temperature  Passives
==============  =======  ======  ===========  ========
ss_cold_low     ss       1.08 V  -40 C        wcs
ss_cold_high    ss       1.32 V  -40 C        wcs
ff_hot_low      ff       1.08 V  125 C        bcs
ff_wcs          ff       1.08 V  125 C        wcs
ss_bcs          ss       1.08 V  -40 C        bcs
==============  =======  ======  ===========  ========

ss_cold_low is the ss_cold sign-off corner itself and is kept as the reference for ss_cold_high and ss_bcs.
The passives are crossed at the device's worst temperature and the low supply.

Benches
-------

pb_core is judged by the loop and headroom benches. The sense bench holds the sense device at fixed gate and
drain voltages, with no supply and no passive, so its crossings equal the sign-off corners. The feed bench
covers pb_bias and pb_feed, the cmp bench pb_load and pb_cmp, the ring and ring_start benches the ring load,
and the dac bench pb_dac through pb_bias.

Results
-------

Every row held at every crossing. The limits are those of signoff/pbias.toml and its locked limits file, with
each row applied at every crossing.

=======================================  ============  ============  ============  ============  ============
Figure (bench)                           ss_cold_low   ss_cold_high  ff_hot_low    ff_wcs        ss_bcs
=======================================  ============  ============  ============  ============  ============
Op-amp DC gain, dB (loop)                76.3          80.5          72.4          72.5          76.2
Loop phase margin, deg (loop)            82.8          83.4          74.8          79.9          78.2
Copy current, uA (headroom)              3.06          3.06          28.26         28.26         3.06
Copy compliance, V (headroom)            0.793         1.081         0.742         0.742         0.793
VMID plus one LSB, V (headroom)          0.476         0.588         0.473         0.480         0.472
Copy margin, V (headroom)                0.317         0.493         0.269         0.262         0.321
Feed at words 0 and 31, uA (feed)        51.1, 139.1   52.2, 142.0   54.1, 146.5   53.6, 145.1   51.4, 139.8
Feed change over supply, % (feed)        0.56          0.56          0.50          0.31          0.86
Wrong decisions (cmp)                    0             0             0             0             0
Decision margin, mV (cmp)                6.95          7.54          7.20          4.18          5.65
Comparator bias start, ns (cmp)          81.4          42.5          4.3           3.2           88.1
Ring at word 16, MHz and V (ring)        280.4, 1.47   285.4, 1.47   351.5, 1.06   349.2, 1.06   281.6, 1.47
Ring periods after equal sides (start)   3, 8          4, 7          4, 9          4, 9          3, 8
DAC unit, uA (dac)                       1.533         1.560         1.592         1.578         1.535
DAC worst step error, LSB (dac)          0.0002        0.0001        0.0005        0.0005        0.0004
=======================================  ============  ============  ============  ============  ============

The ring periods are counted in the last 20 ns of a 40 ns run, at feed words 0 and 31, after a release from
the equal-sides state. The copy margin is the ICOPY voltage at which the copy current has fallen 1% below its
value at 0.2 V, less VMID plus one LSB step through R_L.

Findings
--------

No block stopped working at a crossing, so no row was added for one. Two figures are worth knowing. The
comparator's decision margin is smallest with fast devices and high-sheet-resistance passives (4.2 mV at
ff_wcs), where the LSB step at the compare node is largest. The DAC unit current stays within 1.533 uA (ss, -40
C) and 1.592 uA (ff, 125 C) against IREF/64 of 1.5625 uA, since the reference diode is made of 64 fingers of
the unit's own size and the unit tracks it. The 2% left at ff and 125 C has the sign and place of the feed
sink's error in signoff/pending (feed_sink_ff_hot), whose cause is not found.
