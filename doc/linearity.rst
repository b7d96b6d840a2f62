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

Both read the fitted runs that ``make model-figures`` leaves in build/model_figures/ (tt, slow and
fast under corners/spec/model_figures/, tt_sample_1 to tt_sample_5 under
samples/spec/model_figures/), so that command must have run first. The records below were made from
the fitted runs of ``signoff sim signoff/railquietfilter.toml model``, which held the same fit
before the model's HD3 and supply rejection moved out of CI. The corners are those of the model
bench: tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 105 C, passives
bcs), and the mismatch samples are drawn at tt. Each command copies the files it uses into its own
working folder (build/linearity/ or build/spectrum/), compiles the model there with Icarus Verilog
and runs three vvp or ngspice jobs at a time, each on one thread. benches/records.py stops with a
message and a non-zero exit when a fitted file or a tool is missing, when a run fails or when a
table cannot be read, and this document is then left unchanged. Each command rewrites only the part
of its section between the marker comments.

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
tt           a983b05b50  3.3       -3.41e-06       -0.00138
slow         199816d19c  3         9.97e-11        -0.004255
fast         0998b184a7  3.6       -1.74e-11       -0.001208
tt_sample_3  f878ec0484  3.3       2.50e-04        8.097e-05
===========  ==========  ========  ==============  ===============

The matched model has no second harmonic, because a2 is fitted from mismatch alone and the nominal
fits hold only a numerical residue. Of the five mismatch samples at tt, tt_sample_3 has the largest
magnitude of A2_CODE3, 2.50e-04 /V against 1.76e-07, 2.35e-04, 1.02e-04 and 1.80e-05 /V for samples
1, 2, 4 and 5, so its columns below stand for the mismatched filter. The model applies this a2 to
all four cells alike.

2.2 Distortion against output swing
-----------------------------------

HD3 of the model against differential output swing at 10 kHz is given in the table below, in dBc,
for the nominal fitted runs in both ranges. The input amplitude of each point is the swing over the
model's own passband gain, taken at a fiftieth of the cutoff.

===========  =======  ========  =========  ==========  =========  ==========
Swing (Vpp)  tt, low  tt, high  slow, low  slow, high  fast, low  fast, high
===========  =======  ========  =========  ==========  =========  ==========
0.25         -107.1   -118.1    -98.8      -110.1      -107.2     -117.5
0.5          -94.9    -105.9    -87.1      -98.4       -94.9      -105.2
0.75         -87.5    -98.5     -80.6      -91.9       -87.4      -97.7
1            -81.9    -93.0     -76.0      -87.3       -81.7      -92.1
1.5          -72.6    -83.6     -68.0      -79.3       -72.7      -83.1
2            -63.8    -74.9     -58.4      -69.6       -64.8      -75.2
3            -47.4    -58.2     -37.9      -48.4       -50.7      -61.0
4            -33.1    -42.6     -20.0      -20.3       -38.4      -48.1
===========  =======  ========  =========  ==========  =========  ==========

HD3 and HD2 of the model at the mismatch sample tt_sample_3 are given in the table below, in dBc, at
the same points.

===========  ========  ========  =========  =========
Swing (Vpp)  HD3, low  HD2, low  HD3, high  HD2, high
===========  ========  ========  =========  =========
0.25         < -130    -101.1    < -130     -112.2
0.5          < -130    -95.0     < -130     -106.2
0.75         -110.9    -91.5     -121.9     -102.7
1            -97.9     -89.0     -108.9     -100.2
1.5          -81.7     -85.5     -92.6      -96.7
2            -70.4     -83.0     -81.4      -94.1
3            -54.0     -79.3     -64.9      -90.4
4            -41.5     -76.4     -52.0      -87.3
===========  ========  ========  =========  =========

2.3 Distortion against frequency
--------------------------------

The model's distortion at 1 Vpp differential output from 1 kHz to the cutoff is given in the two
tables below, in dBc. The input amplitude of each point is the swing over the model's own gain at
that tone, so the output holds 1 Vpp up to the cutoff.

The low range (50 kHz cutoff) gives the figures below.

==========  ======  ========  ========  ===============  ===============
Tone (kHz)  tt HD3  slow HD3  fast HD3  tt_sample_3 HD3  tt_sample_3 HD2
==========  ======  ========  ========  ===============  ===============
1           -101.2  -95.5     -100.4    -116.7           -108.7
3           -91.9   -86.1     -91.0     -108.2           -99.1
10          -82.0   -76.0     -81.8     -98.0            -89.0
20          -81.8   -73.6     -84.8     -97.4            -85.5
30          -88.7   -77.4     -98.9     -102.9           -86.1
50          -81.1   -84.1     -75.0     -89.4            -83.5
==========  ======  ========  ========  ===============  ===============

The high range (200 kHz cutoff) gives the figures below.

==========  ======  ========  ========  ===============  ===============
Tone (kHz)  tt HD3  slow HD3  fast HD3  tt_sample_3 HD3  tt_sample_3 HD2
==========  ======  ========  ========  ===============  ===============
1           -113.1  -106.5    -112.6    < -130           -119.8
3           -103.5  -97.6     -102.6    -120.0           -110.8
10          -93.0   -87.3     -92.1     -108.9           -100.2
30          -83.7   -77.9     -83.0     -99.7            -90.9
100         -84.0   -74.5     -90.4     -99.0            -85.5
200         -79.8   -84.3     -73.6     -87.4            -83.4
==========  ======  ========  ========  ===============  ===============

2.4 Worst points
----------------

The highest figure of each sweep is given in the table below, all from the model.

=========  ======  =======================  =====  =================================
Sweep      Figure  Fitted runs              dBc    Point (run, range, tone, swing)
=========  ======  =======================  =====  =================================
swing      HD3     tt, slow, fast           -20.0  slow, low, 10 kHz, 4 Vpp
swing      HD3     tt_sample_3              -41.5  tt_sample_3, low, 10 kHz, 4 Vpp
swing      HD2     tt_sample_3              -76.4  tt_sample_3, low, 10 kHz, 4 Vpp
swing      HD3     tt, slow, fast at 1 Vpp  -76.0  slow, low, 10 kHz, 1 Vpp
frequency  HD3     tt, slow, fast           -73.6  slow, low, 20 kHz, 1 Vpp
frequency  HD3     tt_sample_3              -87.4  tt_sample_3, high, 200 kHz, 1 Vpp
frequency  HD2     tt_sample_3              -83.4  tt_sample_3, high, 200 kHz, 1 Vpp
=========  ======  =======================  =====  =================================

HD2 of the nominal runs stays at or below -113 dBc, the fit's residue, and figures below -130 dBc
are printed as that bound. The output swing of every model point lies within 11.76 % of its target.

2.5 Transistor points
---------------------

Each transistor point below is a transient of the whole filter with the extracted gm_cell and every
other block on its schematic, on the corner header and cells of the fitted run named, driven through
the fixture's 1 kOhm source resistors. The model is run again at the output swing that the
transistors gave, and the difference is the model's figure less the transistors'. The transients
took 125, 126 and 120 s, and ``make linearity`` took 501 s in all on 3 cores.

================================  ============  ======  =================  ===========  ===============
Point (run, range, tone, target)  Output (Vpp)  Figure  Transistors (dBc)  Model (dBc)  Difference (dB)
================================  ============  ======  =================  ===========  ===============
tt, low, 10 kHz, 2 Vpp            2.033         HD3     -62.9              -63.4        -0.4
tt, low, 10 kHz, 2 Vpp            2.033         HD2     -121.0             -120.3       +0.7
tt, low, 30 kHz, 1 Vpp            1.000         HD3     -81.2              -88.7        -7.6
tt, low, 30 kHz, 1 Vpp            1.000         HD2     -115.4             -123.4       -8.0
tt_sample_3, low, 10 kHz, 2 Vpp   2.023         HD3     -67.7              -70.0        -2.3
tt_sample_3, low, 10 kHz, 2 Vpp   2.023         HD2     -91.1              -82.9        +8.2
================================  ============  ======  =================  ===========  ===============

.. make linearity: end

3. Two-tone spectrum
====================

.. make spectrum: begin

3.1 Model record
----------------

The model of fitted run tt (a983b05b50) is driven with two tones of 9 kHz (f1) and 11 kHz (f2) in
the low range, each set to 0.5 Vpp differential output from the model's own gain at its frequency.
The record is 10 ms long after the filter has settled, so the lines lie 100 Hz apart and both tones
make whole periods in it. The tones came out at 0.5000 and 0.5000 Vpp. The lines of the model's
spectrum are given in the table below in dBc of f1.

===========  ===============  ===========
Line         Frequency (kHz)  Model (dBc)
===========  ===============  ===========
2 f1 - f2    7                -96.7
2 f2 - f1    13               -91.2
3 f1 - 2 f2  5                < -130
3 f2 - 2 f1  15               -122.2
f2 - f1      2                < -130
f1 + f2      20               -126.5
3 f1         27               -94.4
2 f1 + f2    29               -84.9
f1 + 2 f2    31               -84.5
3 f2         33               -93.2
===========  ===============  ===========

IM3 is -96.7 dBc at 2 f1 - f2 and -91.2 dBc at 2 f2 - f1. The largest line up to 100 kHz apart from
the tones and the lines above is -115.5 dBc at 49 kHz. The whole spectrum is written to
build/spectrum/model_spectrum.txt, and ``make spectrum`` took 147 s.

3.2 Transistor point
--------------------

The whole filter with the extracted gm_cell, on the corner header and cells of fitted run tt, is
driven with the same two tones through the fixture's 1 kOhm source resistors, each set to 0.5 Vpp
output from the transistors' own ac gain. The spectrum is taken over 1 ms after 300 us of settling,
with lines 1 kHz apart, and the transient took 135 s. The tones came out at 0.5000 and 0.5000 Vpp.
The model is run again at these output tones (0.5000 and 0.5000 Vpp) over the same span. The table
below gives both in dBc of f1, with the model's figure less the transistors'.

===========  ===============  =================  ===========  ===============
Line         Frequency (kHz)  Transistors (dBc)  Model (dBc)  Difference (dB)
===========  ===============  =================  ===========  ===============
2 f1 - f2    7                -93.3              -96.7        -3.4
2 f2 - f1    13               -89.6              -91.2        -1.6
3 f1 - 2 f2  5                -125.0             < -130       n/a
3 f2 - 2 f1  15               -116.1             -122.2       -6.0
f2 - f1      2                < -130             < -130       n/a
f1 + f2      20               -128.5             -126.5       +2.0
3 f1         27               -93.5              -94.4        -0.9
2 f1 + f2    29               -84.3              -84.9        -0.6
f1 + 2 f2    31               -83.8              -84.5        -0.7
3 f2         33               -92.1              -93.2        -1.1
===========  ===============  =================  ===========  ===============

.. make spectrum: end

4. Range of the model
=====================

The model bench fits each cell as G x (1 + a2 x + a3 x² + a5 x⁴ + a7 x⁶) over ±1.2 V of
differential input, the ratio of current to input taken so that every swing is held to the same
relative error, from two DC sweeps that leave zero input in opposite directions. The input cell
sees about ±1.2 V at 2.4 Vpp output. Inside that range the model follows the transistors on the
main figures: 0.4 dB from them on HD3 at 2 Vpp (tt, section 2.5), within 3.4 dB on IM3 and
within 1.1 dB on every third-order line of the two-tone record (tt, section 3.2), and within 0.84
dB of HD3 at 10 kHz and 1 Vpp at every corner in the model bench's own comparison
(hd3_difference_db of -0.84, -0.67 and -0.75 dB at tt, slow and fast, run R2 of the README). The
cell's a3 is a small residual of the VSC and CSC terms, so the finer figures depend on how the fit
splits the curvature between its orders. At 30 kHz the model reads 7.6 dB below the transistors,
and on the mismatch sample's HD2 at 2 Vpp 8.2 dB above them, so those two columns are shapes and
not estimates.

The rows at 3 and 4 Vpp in section 2.2 and the worst points at 4 Vpp in section 2.4 lie outside the
fitted range, where the polynomial is extrapolated. At 3 Vpp the full sign-off run gives -46.0,
-37.4 and -49.5 dBc at tt, slow and fast (hd3_swing, extracted gm_cell, run R1 of the README)
against -47.4, -37.9 and -50.7 dBc from the model, which is close, but the 4 Vpp figures are not
estimates of the filter. Figures of the filter above 2.4 Vpp must be taken from the transistors.

The model's HD3 against frequency is not monotonic. The four cells' third-order currents reach the
output with phases that change with frequency and partly cancel, which gives the model a dip of
about 7 dB near 30 kHz in the low range at tt. The transistor point at 30 kHz (tt, low range)
reads -81.2 dBc against -80.9 dBc at 10 kHz in R1, so the transistors show no such dip at tt, and
the model's HD3 between 20 and 50 kHz must not be read as a figure of the filter. The same
phases make IM3 unequal on the two sides of the tones (section 3.1). The slow corner is the worst at 10 kHz, because its cells
have the largest a3 (section 2.1).
