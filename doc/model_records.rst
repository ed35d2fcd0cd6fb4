Model records
=============

.. model-temperature begins; made by make model-temperature

Temperature sweep
-----------------

``make model-temperature`` ran the block extraction of the model bench on transistors (extracted pb_core and pb_pdet,
every other block its schematic) at -40, 27 and 125 C for each of ss, tt, ff, sf and fs at 1.2 V, with wcs passives beside
ss, bcs beside ff and typical passives otherwise. The sense law was fitted to the 27 sense points of the three
temperatures at once (threshold, slope, DIBL, threshold temperature coefficient and mobility exponent), and
every other parameter was given a parabola through its three values. The model then ran pb_sar's search at
every 5 C from -40 to 125 C. The codes span 1 to 17. The codes of ss, tt and ff are distinct and in that order at every temperature.

The feed word of each code is read from rtl/pb_feed_table.svh, and its current is the nominal current of pb_feed
for that word (a base of 52.3 uA and units of 2.9 uA, as in
rtl/feed_table.py). The ring frequency at that current is interpolated in doc/ring_frequency.csv, linearly in
the feed current and linearly in temperature between -40, 27 and 125 C, and compared with a typical die's ring at
its own code and the same temperature. The largest error is 7.58% (fs at
-10 C), against the specification's 12%.

=======  ==============  ==============  ==============  ===================  ==============
Process  Code at -40 C   Code at 25 C    Code at 125 C   Worst error (%)      Sense law (%)
=======  ==============  ==============  ==============  ===================  ==============
ss       1 (1.97)        3 (3.38)        6 (6.44)        2.13                 2.66
tt       4 (4.66)        7 (7.05)        11 (11.22)      0.00                 2.91
ff       9 (9.46)        12 (12.88)      17 (17.55)      3.03                 2.79
sf       3 (3.12)        4 (4.98)        8 (8.60)        4.15                 2.47
fs       6 (6.79)        9 (9.70)        14 (14.25)      7.58                 2.84
=======  ==============  ==============  ==============  ===================  ==============

The codes are from the model, with the unquantised code in parentheses. The worst error is the largest
frequency error of the process over the sweep, and the last column is the largest error of the sense law
against the 27 transistor points of its process.

In the skew mode the model ran the P search as well, with MSP's law fitted in the same way to its 27 points of the
three temperatures. k_P and the P loops' offsets are from pb_pdet's copy into a compare node held at VMID, k_P with
a parabola in temperature (0.1082, 0.1088, 0.1091, 0.1094, 0.1096 at 27 C over the processes). The P codes span 2
to 22. The P codes of ss, tt and ff are distinct and in that order at every temperature. The feed word is the sum
of the N word of the N code and the P step of the P code, clipped to 0 to 31, from the lists SKEW_N_WORDS and
SKEW_P_STEPS of rtl/feed_table.py, and the typical die uses its own codes in the same tables. The largest error in
the skew mode is 2.95% (sf at 70 C), where the N mode's is 7.58%.

=======  ===============  ===============  ===============  ==========  ==========  ===============
Process  P code at -40 C  P code at 25 C   P code at 125 C  N mode (%)  Skew (%)    P sense law (%)
=======  ===============  ===============  ===============  ==========  ==========  ===============
ss       2 (2.29)         3 (3.89)         7 (7.67)         2.13        2.90        5.52
tt       6 (6.38)         8 (8.86)         14 (14.02)       0.00        0.00        3.60
ff       12 (12.83)       16 (16.16)       22 (22.42)       3.03        1.59        2.62
sf       9 (9.31)         12 (12.23)       18 (18.19)       4.15        2.95        2.96
fs       3 (3.98)         6 (6.00)         10 (10.37)       7.58        2.05        4.48
=======  ===============  ===============  ===============  ==========  ==========  ===============

The P codes are from the model, with the unquantised code in parentheses. The two error columns give the largest
frequency error of the process over the sweep in each mode, and the last column the largest error of MSP's law
against its 27 transistor points.

Worst points on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The worst point of each mode was run again on transistors at 1.2 V by the skew bench's record variant
skew_n_mode, which calibrates a typical, an ss, an ff, an sf and an fs die in the skew mode and runs the rings
of the typical, sf and fs dies at the feed word of each mode. Each temperature ran once, on the extracted core
and P detector (capacitance only) and the schematics of the other blocks, with

::

    signoff sim signoff/pbias.toml skew_n_mode --corner tt --at vdd=1.2 --at temp=-10 --out build/model_temperature/check/temp_-10
    signoff sim signoff/pbias.toml skew_n_mode --corner tt --at vdd=1.2 --at temp=70 --out build/model_temperature/check/temp_70

=========  ===========  =========  ====================  ===============  ================
Mode       Worst point  Model (%)  Model codes           Transistors (%)  Transistor codes
=========  ===========  =========  ====================  ===============  ================
N mode     fs at -10 C  -7.58      8 (8.10), 4 (4.85)    -7.38            8, 4 (4.84)
Skew mode  sf at 70 C   -2.95      6 (6.51), 14 (14.65)  -2.77            6, 14 (14.70)
=========  ===========  =========  ====================  ===============  ================

The errors are the die's ring frequency against the typical die's at the same point, the model's interpolated in
the ring characterisation and the transistors' from the calibrated dies' own rings. The codes are the N code and
the P code, with the unquantised code in parentheses where the bench gives one. The runs took 442 s of CPU, the
user and system time of signoff sim and the simulations it started.

.. model-temperature ends

.. model-montecarlo begins; made by make model-montecarlo

Mismatch Monte Carlo
--------------------

``make model-montecarlo`` ran the block extraction of the model bench on transistors at tt (1.2 V,
27 C, extracted pb_core, every other block its schematic) and then 4,200 samples
of pb_sar's search on the model, drawn with numpy's generator from seed 20240607. Each sample draws the kit's four
mismatch parameters of every device that moves the code, as the kit's sg13_lv instances draw them in a mismatch
run: a threshold shift and a mobility factor with sigmas of the kit's coefficients over sqrt(W*L), and a width
and a length shift with the kit's absolute sigmas. The devices and their sizes are read from the simulated
netlist, so the 16 diode units of the detector mirror, which the extraction merges into one 256 um device, are
drawn once, as the transistor runs draw them. Each class's sensitivity to the four parameters is simulated on one
kit instance at its operating point in the block runs. The comparator takes its input pair whole and the
threshold of its StrongARM pair divided by the preamplifier's gain of 7.35. The
op-amp takes the thresholds of its input pair and of its mirror load, the load at the input pair's gain, which
overstates it. Cascodes, switches, the latch's cross-coupled pairs and the rsil resistors are left out.

======================================  =================================
Figure                                  Model, 4,200 samples
======================================  =================================
Code without mismatch                   7 (7.130)
Mean code                               6.668
Code sigma                              0.491 LSB (95%: 0.480 to 0.501)
Code 3-sigma                            1.472 LSB
Unquantised code sigma                  0.336 LSB (95%: 0.329 to 0.344)
Samples off the nominal code            34.9% (99%: 33.0% to 36.8%)
Samples more than 1 LSB off             0.07% (99%: 0.01% to 0.26%)
======================================  =================================

The intervals of the sigmas are chi-square intervals, and those of the proportions Clopper-Pearson intervals.
The 3-sigma spread is below the specification's 2 LSB. The mismatch bench on transistors (30 samples of a full
calibration) gave a code sigma of 0.504 LSB with CI's draw, with a 95% chi-square interval
of 0.401 to 0.678 LSB, and 0.547, 0.521 and 0.498 LSB with seeds 7,
11 and 23. The four draws pooled, 120 samples, give 0.518 LSB (95%: 0.459 to
0.594 LSB).

The sigma of the unquantised code from each group alone, on the same draws (model, linearised about the
nominal point):

======================================  ============
Group                                   Sigma (LSB) 
======================================  ============
sense device                            0.312
detector mirror                         0.092
DAC units, reference and IREF mirror    0.082
comparator                              0.052
op-amp                                  0.014
======================================  ============

doc/model_montecarlo.csv holds the histogram of the code.

.. model-montecarlo ends
