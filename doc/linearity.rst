.. ==========================================================================
.. linearity.rst  distortion records of the filter model and transistors
.. ==========================================================================

===================================
railquietfilter linearity records
===================================

1. Records
==========

Each gm_cell cancels the third-order terms of its VSC and CSC pairs, and the filter is fully
differential, so its distortion is mostly of third order and a second harmonic comes from mismatch
alone. The real-number model (model/railquietfilter.sv) holds this as an odd polynomial transfer
G x (1 + a2 x + a3 x² + a5 x⁴ + a7 x⁶) in each of its four cells, with a first-order lag per cell,
and the model bench fits it from block runs at one corner. The model runs a 10 kHz tone in a few seconds, where a
transient of the whole transistor filter takes about a minute. The long records below are
therefore taken through the model, and each is checked at one or more transistor points. They run
outside CI with the commands in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Command
     - What it does
   * - ``make linearity``
     - HD3 and HD2 against output swing and against frequency, both ranges, at tt, slow, fast and
       one mismatch sample, with three transistor points, written into section 2
   * - ``make spectrum``
     - two-tone spectrum of the model at tt with one transistor point, written into section 3

Both read the fitted runs that ``signoff sim signoff/railquietfilter.toml model`` leaves in
build/signoff/railquietfilter.sim.model/spec/model/ (tt, slow, fast and tt_sample_1 to
tt_sample_5), so the model bench must have run first. The corners are those of the model bench:
tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 105 C, passives bcs),
and the mismatch samples are drawn at tt. Each command copies the files it uses into its own
working folder (build/linearity/ or build/spectrum/), compiles the model there with Icarus Verilog
and runs three vvp or ngspice jobs at a time, each on one thread. benches/records.py stops with a
message and a non-zero exit when a fitted file or a tool is missing, when a run fails or when a
table cannot be read, and this document is then left unchanged. Each command rewrites only the
part of its section between the marker comments.

2. Harmonic distortion
======================

.. make linearity: begin

2.1 Fitted runs
---------------

Every model figure below comes from one of the fitted runs in the table below, compiled from a copy
of its parameter file in build/linearity/. The parameters column gives the start of the file's
SHA-256, which identifies the fit. The trim code is 3, the committed one.

===========  ==========  ========  ==============  ===============
Fitted run   Parameters  AVDD (V)  A2_CODE3 (1/V)  A3_CODE3 (1/V²)
===========  ==========  ========  ==============  ===============
tt           4174bb24b8  3.3       -1.84e-08       -0.001894
slow         6cf740a430  3         6.34e-06        -0.009598
fast         872dac3eaf  3.6       3.16e-06        -0.00284
tt_sample_4  f5cf3e63d7  3.3       2.47e-04        -0.007877
===========  ==========  ========  ==============  ===============

The matched model has no second harmonic, because a2 is fitted from mismatch alone and the nominal
fits hold only a numerical residue. Of the five mismatch samples at tt, tt_sample_4 has the largest
magnitude of A2_CODE3, 2.47e-04 /V against -2.32e-05, 1.60e-04, 5.04e-05 and 1.32e-04 /V for samples
1, 2, 3 and 5, so its columns below stand for the mismatched filter. The model applies this a2 to
all four cells alike.

2.2 Distortion against output swing
-----------------------------------

HD3 of the model against differential output swing at 10 kHz is given in the table below, in dBc,
for the nominal fitted runs in both ranges. The input amplitude of each point is the swing over the
model's own passband gain, taken at a fiftieth of the cutoff.

===========  =======  ========  =========  ==========  =========  ==========
Swing (Vpp)  tt, low  tt, high  slow, low  slow, high  fast, low  fast, high
===========  =======  ========  =========  ==========  =========  ==========
0.25         -103.2   -114.3    -91.3      -102.6      -99.5      -109.8
0.5          -88.5    -99.5     -78.5      -89.8       -86.4      -96.8
0.75         -78.2    -89.3     -70.4      -81.7       -77.9      -88.3
1            -70.2    -81.3     -64.0      -75.3       -71.2      -81.6
1.5          -58.2    -69.2     -54.0      -65.3       -60.5      -70.9
2            -49.5    -60.4     -46.2      -57.4       -51.9      -62.3
3            -38.1    -48.7     -34.4      -45.0       -38.5      -48.3
4            -34.0    -44.5     -26.4      -35.7       -27.9      -35.5
===========  =======  ========  =========  ==========  =========  ==========

HD3 and HD2 of the model at the mismatch sample tt_sample_4 are given in the table below, in dBc, at
the same points.

===========  ========  ========  =========  =========
Swing (Vpp)  HD3, low  HD2, low  HD3, high  HD2, high
===========  ========  ========  =========  =========
0.25         -91.7     -101.5    -102.7     -112.7
0.5          -78.6     -95.4     -89.6      -106.6
0.75         -70.0     -91.9     -81.1      -103.1
1            -63.4     -89.4     -74.4      -100.6
1.5          -53.1     -85.7     -64.1      -96.9
2            -45.5     -82.9     -56.4      -94.0
3            -36.7     -78.6     -47.3      -89.4
4            -53.2     -76.5     -58.2      -87.3
===========  ========  ========  =========  =========

2.3 Distortion against frequency
--------------------------------

The model's distortion at 1 Vpp differential output from 1 kHz to the cutoff is given in the two
tables below, in dBc. The input amplitude of each point is the swing over the model's own gain at
that tone, so the output holds 1 Vpp up to the cutoff.

The low range (50 kHz cutoff) gives the figures below.

==========  ======  ========  ========  ===============  ===============
Tone (kHz)  tt HD3  slow HD3  fast HD3  tt_sample_4 HD3  tt_sample_4 HD2
==========  ======  ========  ========  ===============  ===============
1           -89.4   -83.4     -89.9     -82.6            -109.1
3           -80.1   -74.2     -80.5     -73.2            -99.4
10          -70.3   -64.0     -71.3     -63.4            -89.4
20          -69.8   -61.5     -74.2     -62.9            -85.6
30          -76.0   -65.0     -87.9     -69.0            -86.1
50          -66.7   -70.8     -62.3     -62.2            -84.0
==========  ======  ========  ========  ===============  ===============

The high range (200 kHz cutoff) gives the figures below.

==========  ======  ========  ========  ===============  ===============
Tone (kHz)  tt HD3  slow HD3  fast HD3  tt_sample_4 HD3  tt_sample_4 HD2
==========  ======  ========  ========  ===============  ===============
1           -100.4  -93.8     -101.5    -93.6            -120.2
3           -91.6   -85.6     -92.1     -84.7            -111.2
10          -81.3   -75.3     -81.6     -74.4            -100.6
30          -72.0   -66.0     -72.5     -65.1            -91.3
100         -71.7   -62.2     -79.6     -64.7            -85.5
200         -65.2   -70.3     -60.9     -60.9            -83.9
==========  ======  ========  ========  ===============  ===============

2.4 Worst points
----------------

The highest figure of each sweep is given in the table below, all from the model.

=========  ======  =======================  =====  =================================
Sweep      Figure  Fitted runs              dBc    Point (run, range, tone, swing)
=========  ======  =======================  =====  =================================
swing      HD3     tt, slow, fast           -26.4  slow, low, 10 kHz, 4 Vpp
swing      HD3     tt_sample_4              -36.7  tt_sample_4, low, 10 kHz, 3 Vpp
swing      HD2     tt_sample_4              -76.5  tt_sample_4, low, 10 kHz, 4 Vpp
swing      HD3     tt, slow, fast at 1 Vpp  -64.0  slow, low, 10 kHz, 1 Vpp
frequency  HD3     tt, slow, fast           -60.9  fast, high, 200 kHz, 1 Vpp
frequency  HD3     tt_sample_4              -60.9  tt_sample_4, high, 200 kHz, 1 Vpp
frequency  HD2     tt_sample_4              -83.9  tt_sample_4, high, 200 kHz, 1 Vpp
=========  ======  =======================  =====  =================================

HD2 of the nominal runs stays at or below -106 dBc, the fit's residue, and figures below -130 dBc
are printed as that bound. The output swing of every model point lies within 1.67 % of its target.

2.5 Transistor points
---------------------

Each transistor point below is a transient of the whole filter with the extracted gm_cell and every
other block on its schematic, on the corner header and cells of the fitted run named, driven through
the fixture's 1 kOhm source resistors. The model is run again at the output swing that the
transistors gave, and the difference is the model's figure less the transistors'. The transients
took 77, 92 and 81 s, and ``make linearity`` took 346 s in all on 3 cores.

================================  ============  ======  =================  ===========  ===============
Point (run, range, tone, target)  Output (Vpp)  Figure  Transistors (dBc)  Model (dBc)  Difference (dB)
================================  ============  ======  =================  ===========  ===============
tt, low, 10 kHz, 2 Vpp            2.032         HD3     -49.0              -49.1        -0.0
tt, low, 10 kHz, 2 Vpp            2.032         HD2     -113.7             < -130       n/a
tt, low, 30 kHz, 1 Vpp            0.999         HD3     -77.0              -76.0        +1.0
tt, low, 30 kHz, 1 Vpp            0.999         HD2     -114.7             < -130       n/a
tt_sample_4, low, 10 kHz, 2 Vpp   2.027         HD3     -44.5              -45.2        -0.7
tt_sample_4, low, 10 kHz, 2 Vpp   2.027         HD2     -79.3              -82.8        -3.5
================================  ============  ======  =================  ===========  ===============

.. make linearity: end

3. Two-tone spectrum
====================

.. make spectrum: begin

3.1 Model record
----------------

The model of fitted run tt (4174bb24b8) is driven with two tones of 9 kHz (f1) and 11 kHz (f2) in
the low range, each set to 0.5 Vpp differential output from the model's own gain at its frequency.
The record is 10 ms long after the filter has settled, so the lines lie 100 Hz apart and both tones
make whole periods in it. The tones came out at 0.5000 and 0.5000 Vpp. The lines of the model's
spectrum are given in the table below in dBc of f1.

===========  ===============  ===========
Line         Frequency (kHz)  Model (dBc)
===========  ===============  ===========
2 f1 - f2    7                -85.8
2 f2 - f1    13               -80.3
3 f1 - 2 f2  5                -106.9
3 f2 - 2 f1  15               -97.1
f2 - f1      2                < -130
f1 + f2      20               < -130
3 f1         27               -81.7
2 f1 + f2    29               -74.0
f1 + 2 f2    31               -73.6
3 f2         33               -80.4
===========  ===============  ===========

IM3 is -85.8 dBc at 2 f1 - f2 and -80.3 dBc at 2 f2 - f1. The largest line up to 100 kHz apart from
the tones and the lines above is -90.5 dBc at 49 kHz. The whole spectrum is written to
build/spectrum/model_spectrum.txt, and ``make spectrum`` took 93 s.

3.2 Transistor point
--------------------

The whole filter with the extracted gm_cell, on the corner header and cells of fitted run tt, is
driven with the same two tones through the fixture's 1 kOhm source resistors, each set to 0.5 Vpp
output from the transistors' own ac gain. The spectrum is taken over 1 ms after 300 us of settling,
with lines 1 kHz apart, and the transient took 86 s. The tones came out at 0.5000 and 0.5000 Vpp.
The model is run again at these output tones (0.5000 and 0.4999 Vpp) over the same span. The table
below gives both in dBc of f1, with the model's figure less the transistors'.

===========  ===============  =================  ===========  ===============
Line         Frequency (kHz)  Transistors (dBc)  Model (dBc)  Difference (dB)
===========  ===============  =================  ===========  ===============
2 f1 - f2    7                -84.9              -85.8        -0.9
2 f2 - f1    13               -79.7              -80.3        -0.6
3 f1 - 2 f2  5                -113.6             -106.9       +6.7
3 f2 - 2 f1  15               -103.9             -97.1        +6.8
f2 - f1      2                < -130             < -130       n/a
f1 + f2      20               -127.1             < -130       n/a
3 f1         27               -82.6              -81.7        +1.0
2 f1 + f2    29               -73.7              -74.0        -0.4
f1 + 2 f2    31               -73.2              -73.6        -0.4
3 f2         33               -81.4              -80.4        +1.0
===========  ===============  =================  ===========  ===============

.. make spectrum: end

4. Range of the model
=====================

The model bench fits each cell as G x (1 + a2 x + a3 x² + a5 x⁴ + a7 x⁶) over ±1.2 V of
differential input, the ratio of current to input taken so that every swing is held to the same
relative error. The input cell sees about ±1.2 V at 2.4 Vpp output. Inside that range the model
follows the transistors closely: 0.0 dB from them on HD3 at 2 Vpp and 1.0 dB at 30 kHz (tt,
section 2.5), within 1.0 dB on every third-order line of the two-tone record (tt, section 3.2), and
within 0.71 dB of HD3 at 10 kHz and 1 Vpp at every corner in the model bench's own comparison
(hd3_difference_db of +0.18, +0.54 and -0.71 dB at tt, slow and fast, run R2 of the README). The
fifth-order lines of the two-tone record are 6.7 and 6.8 dB above the transistors', so the fit's
fifth and seventh orders stand for the transfer's shape over the whole range rather than for its
Taylor terms.

The rows at 3 and 4 Vpp in section 2.2 and the worst points at 4 Vpp in section 2.4 lie outside the
fitted range, where the polynomial is extrapolated. At 3 Vpp the full sign-off run gives -37.1,
-33.1 and -38.9 dBc at tt, slow and fast (hd3_swing, extracted gm_cell, run R1 of the README)
against -38.1, -34.4 and -38.5 dBc from the model, which is close, but the 4 Vpp figures are not
estimates of the filter. The tt_sample_4 column at 4 Vpp, which falls back to -53.2 dBc, shows the
extrapolation at work. Figures of the filter above 2.4 Vpp must be taken from the transistors.

HD3 against frequency is not monotonic. The four cells' third-order currents reach the output with
phases that change with frequency and partly cancel. This gives the dip near 30 kHz in the low
range and near 100 kHz in the high range at tt and fast, and higher up at slow, whose cutoff lies
about 20 % higher. The transistor point at 30 kHz (tt, low range) agrees with the model within
1.0 dB, so the dip is a property of the filter and not of the model. The same mechanism makes IM3
unequal on the two sides of the tones (section 3.1). The slow corner is the worst at 10 kHz,
because its cells have the largest a3 (section 2.1).

The model applies the a2 of one fitted cell to all four cells. The transient of tt_sample_4 uses
the same seed as that fit, but ngspice draws the mismatch of each device in netlist order, so the
devices of the whole-filter deck get other values than the single cell that the model bench
fitted. The HD2 agreement at that point (section 2.5) compares two draws of the same distribution,
not one instance, and is read as agreement in order of magnitude only. At the nominal corners the
transistors show HD2 of about -114 dBc where the model has none. It comes either from asymmetry that
the model does not hold, such as unequal wiring of the extracted gm_cell on its two sides, or from
the transient's numerical error, and these records do not separate the two.

5. Misses and failed runs
=========================

No record misses a limit of the specification. The hd3 row (at most -46 dBc at 1 Vpp, 10 kHz, low
range) holds at every fitted run, the worst being -64.0 dBc from the model at slow.

The first run of ``make linearity`` failed on its first transistor point, because ngspice found no
PSP model. The kit's MOS models are compiled OSDI files, which signoff loads through a start-up
file of its own. The script stopped with exit code 1 after the model runs and left this document
unchanged. It now writes a start-up file that loads the kit's OSDI files into every transistor
folder.

An earlier record was made with a cubic fit over ±0.5 V and on the capacitor banks before the
high-range repair (railquietfilter design notes, section 6). Its model read 9.1 dB below the transistors at
2 Vpp, which led to the wider fit. The records above replace it, and both commands now stop when
the bank sizes of a fitted run differ from the core's.

Transistor points were run at tt and at tt_sample_4 only, in the low range. The high range and
the slow and fast corners are covered by the model alone, except for the 10 kHz, 1 Vpp comparison
that the model bench makes at every corner.
