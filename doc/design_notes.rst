.. ==========================================================================
.. design_notes.rst  failures met in the design, causes and fixes
.. ==========================================================================

==============================
railquietfilter design notes
==============================

1. Pre-study
============

The prestudy command bench sweeps one sg13_hv PMOS in triode and each whole pair around its bias,
drains on ideal sources, and fits a1 and a3 of the differential current by least squares (fifth
order, odd terms kept). The devices are the cell's own: the VSC (two units of w 2.48u, l 4u) at
Vds_v 0.30 V with its sources on AVDD, and the CSC (two units of w 1.65u, l 16u) at Vds_c 0.26 V
on a PMOS tail (w 16.5u, l 2u, two fingers) mirrored from a fixed current, its drains held at
the common source less Vds_c. The gates sit on the VCM that the bias block gives at each corner.
The table below gives a3/a1 of each pair, counted with the differential current positive in the
direction of G, the Vds at which the VSC's a3 changes sign, that Vds over Vov, and the margin:
the sign change over the largest Vds_v of any corner and trim code (code 7, 0.40 V). Figures are
from the schematic, by the full ``signoff run`` at both temperature ends of each corner and by
``signoff sim signoff/railquietfilter.toml prestudy --corner tt --at temp=27``.

.. list-table::
   :header-rows: 1

   * - Corner
     - AVDD less VCM (V)
     - VSC a3/a1 (1/V²)
     - CSC a3/a1 (1/V²)
     - VSC sign change (V)
     - Sign change / Vov
     - Margin
   * - tt, 27 C
     - 1.90
     - +0.00199
     - -0.0294
     - 0.558
     - 0.455
     - 1.40
   * - tt, -40 C
     - 1.82
     - +0.00232
     - -0.0485
     - 0.501
     - 0.468
     - 1.25
   * - tt, 105 C
     - 2.00
     - +0.00155
     - -0.0152
     - 0.629
     - 0.442
     - 1.57
   * - slow, -40 C
     - 1.89
     - +0.00223
     - -0.0468
     - 0.504
     - 0.460
     - 1.26
   * - slow, 105 C
     - 2.08
     - +0.00156
     - -0.0141
     - 0.640
     - 0.439
     - 1.60
   * - fast, -40 C
     - 1.74
     - +0.00192
     - -0.0495
     - 0.488
     - 0.466
     - 1.22
   * - fast, 105 C
     - 1.92
     - +0.00122
     - -0.0166
     - 0.614
     - 0.441
     - 1.54

The two pairs curve in opposite directions at every corner, and the VSC's sign change lies at
least 1.22 times above the largest Vds_v. The bias block's VCM is a PMOS diode drop below AVDD,
so it grows with temperature and the VSC's overdrive with it, which keeps the sign change high
at 105 C. The CSC's a3/a1 is 9 to 26 times the VSC's, so the cell is mostly VSC: the CSC units
are w 1.65u by l 16u against w 2.48u by l 4u. The CSC with fixed drains has the opposite sign
(+0.02 to +0.03 /V²), which is why its drains are held at the common source less Vds_c. The CSC
column was taken at Vds_c 0.26 V, the cell's since R_c went to three segments (section 7).

2. Noise budget
===============

The first cut's integrated output noise was 234 uVrms at slow, 105 C against the 150 uVrms limit.
The noise bench prints the share of each device group in the output noise power from 1 kHz to
50 kHz, from the generator totals of a .noise run (a group is one device name in every cell and
on both sides, such as xmlv for the VSC booster loads). The table below gives the noise and the
three largest groups after each step, each from ``signoff sim signoff/railquietfilter.toml noise
--corner slow --at temp=105`` on the schematic, except the last row, which is from the full
``signoff run``.

.. list-table::
   :header-rows: 1

   * - Step
     - Noise (uVrms)
     - Largest groups
   * - first cut
     - 234.3
     - booster loads 44.6%, VSC 23.7%, boosters 12.5%
   * - booster loads on their own VBLD line, w 2u l 8u in strong inversion
     - 193.2
     - VSC 34.6%, booster loads 19.5%, boosters 18.0%
   * - sinks at w 4u l 16u
     - 180.0
     - VSC 40.4%, booster loads 22.9%, boosters 21.2%
   * - boosters at w 8u l 16u
     - 157.3
     - VSC 49.3%, boosters 16.6%, booster loads 15.1%
   * - G and C scaled by 1.5, booster current doubled
     - 135.9
     - VSC 46.2%, booster loads 18.3%, boosters 16.9%
   * - boosters at w 16u l 16u, cascodes at w 80u
     - 125.8
     - VSC 53.7%, feedforward sinks 12.9%, boosters 12.5%
   * - CMFB repair (section 3), larger grounded caps on X and Y
     - 119.3
     - VSC 53.2%, boosters 13.4%, booster loads 12.0%
   * - trim code 3, full run
     - 120.1
     - VSC 52.2%, boosters 14.3%, booster loads 12.8%
   * - R_c of three segments (section 7), full run of ``.ci/run``
     - 125.6
     - VSC 52.0%, boosters 14.3%, booster loads 12.7%

A booster turns its load's noise current into drain motion (the current over the booster's gm),
and the triode device turns drain motion into output current through its channel conductance,
about three times its gm. The repair therefore lowered the load's gm (long devices on a line of
their own), raised the booster's gm (wide devices at twice the current, within the headroom that
wider cascodes leave), and gave the sinks four times their area for flicker noise. What remains
is mostly the flicker noise of the VSC devices themselves, whose length cannot grow without
moving their a3 sign change down (section 3), so G and C were scaled together by 1.5 inside the
power row (1.98 mW at typical). The final figure leaves a margin of 16% on the 150 uVrms limit.

3. Failures and fixes
=====================

Each failure below was met in a simulation of this design, and the fix is in the sources. Its
figures are from ``signoff sim`` of the bench named or from the full ``signoff run``, at the
corner given, on the schematic until gm_cell was drawn and with the extracted gm_cell in the
filter after that (narrow units, offset, supply rejection). A row that still misses after three
recorded attempts stays on signoff/pending with its best figure.

Equal VSC and CSC
   The paper's 1:1 ratio assumes equal Taylor coefficients in both pairs. On sg13_hv the CSC's
   a3 is an order larger than the VSC's, and a 1:1 cell was CSC-dominated. The CSC share was
   cut to the 2u by 16u devices, and the ratio was refined on the cell bench.

Booster source line
   A plain flipped-voltage follower for VSBV pushed its own sink into triode, because VSBV sits
   above one sink Vgs. The follower was folded, which moves the sink gate down to about 0.9 V.

Booster headroom
   With 10u cascodes the cascode Vsg left the boosters in triode at slow, -40 C. The cascodes
   were widened to 40u with 4 fingers, which lowers their Vsg. The wider boosters of the noise
   repair lowered the booster Vgs again, and at typical, -40 C a booster kept only 0.30 V
   against a Vdsat of 0.26 V. Its gain fell to about 57, the VSC drain moved by 2.4 mV and
   the cell's G error reached -4.4% at slow, -40 C. The cascodes went to 80u with 8 fingers,
   which gives the drain swing back (0.9 mV) and a G error of -0.3%.

Latched common mode and the operating point
   The two-integrator loop also has a common-mode solution with X high and Y low. With nodesets
   on X and Y alone, gmin and source stepping failed and ngspice fell back to a transient
   operating point in every filter bench. ``make nodesets`` now writes a nodeset for every node
   of the filter, averaged from the operating points at typical and slow (nodes above 1.2 V are
   written below the supply), one file for the drawn filter and one for the schematic filter of
   the noise bench. Newton then converges directly at every corner and both temperature ends in
   the ac and noise benches, which was checked in their run logs. The hd3_csc, cmfb, vds_loop,
   startup and cell benches, whose hierarchy differs, were left out at first and reached some
   operating points by the transient fallback. The small-signal benches print their operating point (the common mode of
   X and Y less VCM, the CMFB control voltages, the replica's Vds_v), and project rows hold those
   figures in range at every corner, so a latched state fails its rows. The startup bench starts
   from both wrong states and leaves them.

Booster loop phase margin
   The first cut's replica and feedforward booster loops had 48 degrees. Each booster gate got
   a cap_cmim pole capacitor to AVDD (8 um square in the cell, 12 um on the shared feedforward
   drain and the replica), which gives 74 degrees at typical. The noise repair made the boosters
   wider and doubled their current, which raised the loop bandwidth, and the VSC loop fell to 31
   degrees and the follower loop to 30. The pole capacitors were scaled (22u square on the VSC
   gates, 12u on the CSC gates, 24u on the feedforward gate, 24u on the replica and 50u across
   the follower), which gives at least 58.6 degrees (the CSC loop at slow) and 61 to 76 degrees elsewhere. The vds_loop bench opens the
   loops of the schematic core, because the drawn cell closes them inside, and adds the drawn
   cell's 120 fF of wiring on each triode drain.

Replica loop response at the fast corner
   Opened at its sense node, the replica loop shows a rising phase from a few kHz at the fast
   corner, which is the signature of a right-half-plane pole of the self-biased current loop
   (I_r, VBTAIL and VBLD, the booster load). The printed margin then wraps past 360 degrees
   (426 degrees, that is 66 degrees past a full turn). The VBLD decoupling was cut from 20u to 6u
   square, which removed a sharp resonance near 15 kHz at typical. The closed loop settles in the
   startup bench at every corner, from the supply ramp and from both wrong states, which stands
   for its stability until the replica's own start-up loop is opened in a bench of its own.

Replica loop bench
   A port typo in the vds_loop bench left a booster gate floating and the matrix singular. The
   instance now names the sense port.

Pre-study tail
   An ideal tail current in the CSC sweep has no solution when the pair cannot carry it, and
   the slow, -40 C run failed. The sweep now feeds the pair from a PMOS mirror as in the cell,
   with the wells on the common source.

Ideal-drain twin
   The cell bench's twin first returned its CSC drain currents to the common source through the
   drain sources, which left the common source undetermined. The drains now return to ground
   through a follower of the common source. The operating point is taken from the middle of a
   short DC sweep, because a failed Newton solution falls back to a transient one that differed
   between runs at fast, -40 C.

VSC sign change at slow, 105 C
   The first pre-study put the VSC's sign change at 0.24 V at slow, 105 C, below Vds_v of 0.30
   V, and the margin row read 0.60, 0.84 and 1.10 at slow, typical and fast, 105 C. Three
   attempts are recorded.

   1. Vds_v halved to 0.15 V (two rppd segments in R_v, VSC and feedforward widths doubled).
      Both pairs kept opposite signs with a margin of 1.19, but the worst supply rejection fell
      to 34.9 dB and the noise at slow, 105 C rose from 233 to 488 uVrms, because a triode
      device's channel conductance over its gm grows as Vov/Vds. Not kept.
   2. A shorter VSC (w 1.65u, l 2u) moved the sign change at slow, 105 C to 0.44 V (margin
      1.11), and a longer one (l 8u) moved it down to 0.18 V. The short device has a quarter of
      the area and four times the flicker noise power. Not kept.
   3. A larger VSC overdrive. The pre-study had held every corner at a Vsg of 1.9 V, while the
      bias block's VCM, a diode drop below AVDD, gives 1.74 V at fast, -40 C and 2.08 V at slow,
      105 C. The pre-study now takes VCM from the bias block at each corner. With the real
      overdrive the VSC's a3 is positive and the sign change lies at 0.49 to 0.64 V everywhere,
      a margin of at least 1.22 (section 1), so both rows are met. A VCM raised by 0.1 V more
      (an rppd drop in the bias block) was tried as well and cost 12% in noise. Not kept.

Cell HD3 with the input common mode high
   With CSC devices of 2u by 16u on a full VBTAIL unit, the cell's a3 was negative at every
   corner, and with the input common mode 0.1 V high it reached -67.7 dBc at slow, -40 C against
   the cell budget of -68 dBc. A higher input common mode lowers the VSC's overdrive and with it
   the VSC's positive a3. Narrowing the CSC devices alone raised their Vsg and pushed S to within
   0.09 V of AVDD, so the tail was scaled with them: 1.2u devices on 0.6 of a VBTAIL unit keep the
   current density and S, and the worst cell HD3 is -69.0 dBc (slow, -40 C, input common mode +0.1 V).

Cell HD3 after the noise repair
   The noise repair scaled G by 1.5 and widened the boosters and cascodes, and the cell's a3
   became more negative at -40 C with the input common mode 0.1 V high. Four CSC widths are
   recorded, each on a tail scaled with it: 1.4u (-62.6 dBc at slow, -40 C, +0.1 V), 1.8u
   (-64.3), 2.4u (-66.0) and 3.3u (-66.9). A wider CSC helps at -40 C and costs at 105 C (-74.8,
   -73.8, -72.6 and -71.1 dBc), because the CSC's positive share there grows with it. The 3.3u
   pair is kept, and at trim code 3 the worst case was -66.9 dBc at fast, -40 C, +0.1 V against
   the -68 dBc cell budget. The row stayed on the pending list until R_c went to three segments
   (section 7), which gives -69.0 dBc at slow, -40 C, +0.1 V as the worst case (cell bench,
   extracted gm_cell, every corner at both temperature ends).

HD3 over mismatch and at 2 Vpp
   With four R_c segments the worst of 10 mismatch samples read -53.7 dBc at typical and HD3 at
   2 Vpp -45.8 dBc at slow. Both came from the CSC devices running close to saturation at Vds_c
   0.35 V, where the cell's a3 grows steeply with Vds_c and the replica's VBN and VBTAIL
   references move Vds_c in every cell alike. R_c went to three segments (Vds_c near 0.26 V) and
   both banks were scaled with G. Section 7 gives the study and the figures.

Bank fault after the bank scaling
   The planted bank-wiring patch carried the old bank sizes as context, so after the scaling it
   no longer applied and signoff reported the fault as an error rather than a catch. The patch was
   written again on the scaled lines, and model_cutoff catches it at 396.5 to 400.3 %.

Model run away beyond its fit
   With the model fitted from the sweep that started in the collapsed state (section 7), the
   model diverged at 4 Vpp at slow and fast and ``make linearity`` stopped on a nan. The records
   now print such points as diverged and leave them out of the worst points, and with the sweep
   mended no point diverges.

Narrow units
   The drawn cell splits each VSC and CSC device into two units for the common centroid. The
   extracted cell's G came out 2.0 to 2.4% above the ideal-drain twin at every corner, while
   the schematic read -0.1%. Splitting the schematic the same way moved its G by 2.1%, so the
   cause is the narrower units, not the wiring. The schematic, the twin and the pre-study now
   carry the units (two of w 2.48u for the VSC, two of w 1.65u for the CSC).

Common-mode loops after the larger sinks
   The sinks went to 4u by 16u for their flicker noise, which put six times the gate area on
   each CMFB output. The X loop fell to 51 degrees at typical. The controlled part went back to
   two units per side (40% of each sink), the grounded caps on X went to 50u square and those on
   Y to 40u, and the CMFB compensation capacitor went from 45u to 60u square. The worst margin
   is now 60.2 degrees (fast, high range, full run).

Cutoff trim
   With equal binary legs on a common base the cutoff steps are nearly equal in kHz, so the step
   is largest at the lowest code (4.75% from code 0 to code 1 at the first cut). The span row
   asks for 12% both ways and the step row for at most 4%. Three attempts are recorded.

   1. Base of 44 fingers with legs of 2, 4 and 8, code 4 committed: step 4.75%, span 12.1%.
   2. The same legs with the integrating capacitors scaled so that code 3 lands on 50 kHz:
      span 12.3% down and 16.5% up, step 4.67%. Kept.
   3. A bit that removes fingers from the input diode, so that it multiplies the current
      instead of adding to it, with legs on the output. A search over every finger count up to
      160 input and 120 output fingers, with the cutoff following the current to the power 1.046
      as measured, finds at best a 3.95% step with an 11.8% span. Not built.

   Seven steps that reach 12% both ways from an inner code need every step between 3.85 and
   4.0%, which additive legs cannot give, so the step row stays on the pending list with 4.67%.

High range off centre
   The high range sat at 189 kHz where the low range sat at 50 kHz, because the grounded
   capacitance at X and Y and the gate and wiring capacitance of the cells do not switch with
   RANGE. The fixed unit of each bank is now smaller than a switched unit by that capacitance
   (cap_bank parameters wf and lf), so the ratio is 4.0 with parasitics. At trim code 3 the
   extracted filter gives 49.9 and 200.5 kHz at typical.

Output offset under mismatch
   Over 20 fixed-seed samples in each range the differential output offset reached 16.2 mV in
   the full run against the project row of 10 mV (standard deviation 7.8 mV). A triode device's
   current is about 2.3 V times its gm, so a 0.3% beta mismatch is already 7 mV at the input,
   and the sinks and the boosters (through the triode channel conductance) add to it. Three
   attempts are recorded, on the schematic over the same 20 samples: four times the VSC area
   (standard deviation 7.1 mV), four times the sink area (6.2 mV) and four times the sink and
   booster area (5.6 mV, worst 10.0 mV). No group dominates, the VSC length is held by its a3
   sign change, and four times the sink gate area would load the CMFB outputs past their margin,
   so none is kept and the row stays on the pending list.

Noise bench on the drawn filter
   The extracted netlist numbers its devices, so the noise shares of the drawn filter read as
   one group. The specification takes noise on the schematic, so the noise bench now runs the
   filter on schematic cells (benches/filter_schematic.spice, generated by make from the cells),
   with its own nodesets.

Stale twin sizes in the cell bench
   After the 1.5 scaling the cell bench's ideal-drain twin still carried the old VSC and CSC
   sizes, and cell_g_error read 42 to 46% at slow, a bench fault that looked like a broken cell.
   The twin, the common-source copy and the CMFB diode of the fixture were set to the cell's
   sizes. They are typed twice, in the cell and in the bench, so a size change must touch both.

Planted CMFB fault read as a crash
   With the compensation capacitor cut tenfold (6u square) the common-mode step never settled and
   one loop gain stayed below 0 dB, so the cmfb post exited with an error and signoff counted no
   catch. The post now reports an unsettled step as settling over the whole 20 us window, which
   fails its row, and the planted fault draws the capacitor at a quarter of its area (30u
   square), which leaves 40 to 50 degrees at every corner against 55, so cmfb_pm catches it.

Nodesets on extracted node names
   Once gm_cell ran extracted, nodesets written for the schematic named nodes that no longer
   existed, ngspice reported them and every filter run was voided. ``make nodesets`` now starts
   from empty files and writes one file per netlist, the schematic one first.

Supply rejection
   The worst of 20 samples is 45.3 dB in the high range against the stretch row's 50 dB (the
   binding row asks for 40 dB). In that sample (number 14) the AVDD-to-differential gain at 1 MHz
   is -39.7 dB at X, -45.4 dB at Y and -45.5 dB at the output, so the buffers add nothing and
   the path is a common-mode to differential conversion at X, carried to Y by GI. The common
   mode of X follows AVDD within 0.7 dB at 1 MHz, and the mismatch of the three cells that load
   X turns it into a differential current. The grounded capacitors on X and Y are not part of
   it: moving their bottom plates to AVDD left the figure unchanged to five digits. A smaller
   conversion needs better matched cells, the same area that the offset row asks for, so the
   stretch row is left missed.

Operating points by transient stepping
   The cell, cmfb, startup and hd3_csc benches reached their operating points through ngspice's
   transient fallback, which took 1 to 2 minutes of each run at typical, and the fallback
   stops short of DC. In the cmfb bench X sat 8.5 mV off VCM (0.42 mV by Newton) and the first
   15 us of the step run went into settling. The CSC-only twin came out with X 166 mV above and Y
   458 mV below its VCM and the Y CMFB output at 34 mV, a state that it left within 50 us of
   transient. ``make nodesets`` now writes nodesets for each of these benches from the bench's
   own operating point at typical and slow: the filter's under the core's names for the cmfb
   bench, the cell bench's, and the twin's, which is seeded with the filter's levels because
   Newton does not find it from nothing. A bench whose first run falls back is run again on the
   nodesets just written and must then converge by Newton, and an operating point with X or Y
   more than 50 mV off its VCM is refused as latched. The nodes inside the kit's cap_cmim and
   rppd are left out, because signoff renames a drawn cell's inner nets and cannot reach them.
   The filter and cell benches get one file for the drawn gm_cell and one for the schematic, and
   ``make mismatch-groups`` puts the schematic ones in place, because a nodeset on a drawn net
   voids a run on the schematic with a syntax error.

Forcing currents at zero supply
   The startup bench forced its wrong states with 20 uA into X and Y from time zero, where the
   supply is still at 0 V, so the forced runs' operating points fell back to transient stepping.
   The forcing now rises over the first microsecond, and the bench has no nodesets: at zero
   supply Newton converges without them, where the old X and Y nodesets needed gmin stepping.

Nodesets of the nodes that follow VCM
   The hd3 run at slow, mismatch sample 10 still fell back. The generator wrote every node below
   1.2 V as an absolute level averaged over typical and slow, but VCM lies a diode and rppd drop
   below AVDD (1.40 V at typical, 1.11 V at slow), so VCM, X, Y, the CMFB reference and the CSC
   sink sources were set about 0.15 V off at both corners. Sample 10 moves the CSC lines of all
   four cells 0.14 V lower again, and Newton, gmin stepping and source stepping failed. A node is
   now written below the supply where its drop from the supply varies less between the corners
   than its level does. The hd3 bench's deck, cut to its operating point, then converges by
   Newton at samples 1 to 10 of every corner and at both temperature ends of every corner, where
   samples 6 and 7 at slow had needed gmin stepping. Run alone, the deck that signoff writes for
   sample 10 at slow takes 90 s against 204 s, with HD3 at -62.31 dBc both ways.

4. Crossing runs
================

``make crossings`` runs each block's shortest bench once at the crossings of the specification's
ranges: gm_cell on the cell bench, cmfb_dda on cmfb, vds_replica on vds_loop, bias on startup,
cap_bank on ac and sf_buffer on hd3. It uses benches/crossings.toml, which adds two corners with
the passives swapped against the transistors (ff with wcs passives at 3.6 V, 105 C, and ss with
bcs passives at 3.0 V, -40 C), and it writes every figure with the rows that name it to
build/crossings/table.rst. The runs are of the committed design with the extracted gm_cell and
the resized banks of section 6, at the low range and trim code 3 unless the condition says
otherwise. All 45 runs completed, in 6,658 s on two cores beside a CI run. The table below gives
the main figure of each bench at each condition. An earlier set on the previous banks gave the
same figures within 0.2 us in start-up, 0.002 dB in gain and 0.1 kHz in cutoff, and the same
digits elsewhere, since every crossing run is in the low range.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, 105 C
     - fast, -40 C
     - fast, 3.0 V, code 0
     - tt, +0.1 V
     - tt, -0.1 V
     - ff, passives wcs
     - ss, passives bcs
     - fast, 3.0 V, code 0, +0.1 V
   * - S headroom (V, at least 0.15)
     - 0.529
     - 0.399
     - 0.567
     - 0.36
     - 0.551
     - 0.507
     - 0.417
     - 0.472
   * - cell HD3 (dBc, at most -68)
     - -73.16
     - -72.13
     - -72.81
     - -68.95
     - -74.88
     - -72.54
     - -71.93
     - -70.85
   * - cell G error (%, within 2)
     - -0.312
     - -0.084
     - -0.182
     - -0.114
     - -0.161
     - -0.104
     - -0.223
     - -0.159
   * - drain HD3 (dBc, at most -70)
     - -93.67
     - -94.42
     - -106.3
     - -102.5
     - -105.4
     - -104.2
     - -124.2
     - -105.2
   * - CMFB margin (deg, at least 55)
     - 64.64
     - 61.61
     - 60.71
     - 63.15
     - 63.36
     - 63.68
     - 62.84
     - 60.62
   * - CM step settling (us, at most 10)
     - 8.87
     - 5.73
     - 5.75
     - 7.21
     - 7.21
     - 8.93
     - 5.71
     - 5.75
   * - Vds loop margin (deg, at least 55)
     - 66.83
     - 55.27
     - 71.95
     - n/a
     - n/a
     - 65.87
     - 56.07
     - n/a
   * - start-up (us, at most 100)
     - 16.94
     - 12.61
     - 12.37
     - 14.39
     - 14.53
     - 15.85
     - 13.64
     - 12.38
   * - wrong-state start-up (us, at most 100)
     - 44.09
     - 41.61
     - 44.34
     - 42.59
     - 41.92
     - 43.12
     - 41.33
     - 44.33
   * - function (dB, -1.5 to 0.5)
     - -0.07
     - -0.023
     - -0.04
     - 0.211
     - -0.267
     - -0.018
     - -0.038
     - 0.15
   * - passband gain (dB, -1 to 0.5)
     - -0.0769
     - -0.0375
     - -0.0617
     - 0.191
     - -0.286
     - -0.0417
     - -0.0529
     - 0.128
   * - passband peaking (dB, at most 0.1)
     - 0.0116
     - 0.0319
     - 0.0231
     - 0.0245
     - 0.0241
     - 0.0241
     - 0.024
     - 0.0234
   * - cutoff, low range (kHz)
     - 35.52
     - 68.5
     - 35.21
     - 49.8
     - 49.78
     - 40.54
     - 60.15
     - 35.22
   * - filter HD3 (dBc, at most -46)
     - -65.68
     - -64.41
     - -71.37
     - -67.76
     - -71.68
     - -71.28
     - -67.1
     - -69.87


Every row held at every condition where it applies, with three kinds of exception. The cutoff
leaves 42.5 to 57.5 kHz at every corner but typical, which its row allows (it is held at
typical and its spread is reported). The vds_loop bench holds the cell inputs at VCM, so the
input common mode does not reach it (n/a). At fast, 3.0 V and code 0 the replica's Vds_v reads
248.8 mV against the 250 mV lower bound of its operating-point row: that row is taken at the
committed code, and code 0 lowers Vds_v by design, so the row's bound was drawn too close for
this crossing and the row is left as it is. The thinnest margins are the Vds loops at fast,
-40 C (55.3 degrees) and at ss with bcs passives (56.1 degrees), and the cell's HD3 with the
input common mode 0.1 V high (-69.0 dBc at typical). Every operating point of these runs was
checked by the op rows of the small-signal benches, and the cmfb, vds_loop, startup and cell
benches still reached some of theirs through ngspice's transient fallback.


5. Drawn gm_cell
================

layout/gm_cell.tcl draws the core cell from the kit's Magic device generators and wires it by
hand. ``make layout`` builds build/gm_cell.mag and build/gm_cell.gds in about 1.3 s, and
doc/gm_cell_layout.png is drawn from that GDS by doc/plot_layout.py (``make layout-plot``).

The four conversion devices sit in common centroid. The VSC row reads feedforward device, dummy,
vp, vn, vn, vp, dummy, feedforward device in the AVDD well, and the CSC row below it reads dummy,
cp, cn, cn, cp, dummy in its own well on the common source, both about the same centre line.
Cascodes, boosters and sinks are matched by pair in rows of their own, with the sink units
alternating between the two sides, and every NMOS row lies between substrate tie rows.

The drawn cell's figures are given in the table below, from ``signoff run signoff/gm_cell.toml``
and from the project's rule check, ``python3 -m measure.layout_rules build/gm_cell.gds``, which
``make test`` runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area
     - 117.2 um by 140.2 um, 16,427 um² (three R_c segments, section 7)
   * - wiring capacitance, C-only extraction
     - 1,220 fF in all
   * - kit DRC, KLayout deck
     - 0 errors
   * - LVS
     - match
   * - LU.b, largest distance of an N+ point to a substrate tie
     - 4.8 um (at most 20 um)
   * - wide-metal spacing, Metal5 beside plates over 10 um
     - 0.600 um (at least 0.6 um)

The extracted wiring is larger than the estimates that the schematic carried: 42 to 44 fF on the
inputs, 64 to 69 fF on the outputs, 99 to 107 fF on the booster gates and 114 to 123 fF on the
triode drains, most of it from the Metal5 spines and Metal4 tracks over the devices. The filter
runs the extracted cell in every bench except two: the vds_loop bench opens the booster loops of
the schematic core with the drawn drain wiring added as lumped capacitance, and the noise bench
runs the schematic, as the specification asks. The planted layout fault
(tests/faults/sinks_substrate_tie.patch) moves the sinks' substrate ties 30 um aside, and the
kit's DRC reports LU.b on every sink NMOS.


6. Model
========

model/railquietfilter.sv is the real-number model of the filter. The model bench
(benches/model.py) fits its parameters at each corner from block runs on the same netlists as
the filter, the extracted gm_cell included, writes them into railquietfilter_params.svh in its
run folder, and runs the model in Icarus against the transistor filter's ac, hd3 and supply decks
at the same corner. The fits are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - G, a2, a3, a5 and a7 at each trim code
     - DC transfer of one gm_cell on the bias and replica, outputs held at VCM, fitted over
       +-1.2 V as the ratio of current to input
   * - cell lag
     - ac transconductance of the same cell, phase slope up to 1 MHz
   * - C1, C2 and node conductances, both ranges
     - ac admittance of X and of Y, each with every block that loads it, 25 kHz to 400 kHz
   * - supply currents into X and Y
     - AVDD at 1 MHz into the same node runs
   * - buffer gain, level shift and supply gain
     - the two source followers with their sampling loads

The figures of the fitted model are given in the table below, from ``signoff sim
signoff/railquietfilter.toml model`` of the committed sources (run R2 of the README), with the
transistor figures of the same runs (extracted gm_cell).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Model
     - Transistors
   * - cutoff, low range
     - tt, slow, fast
     - 49.87, 60.02, 41.16 kHz
     - 49.79, 59.87, 41.05 kHz
   * - cutoff, high range
     - tt, slow, fast
     - 199.21, 237.93, 165.19 kHz
     - 199.01, 238.73, 164.58 kHz
   * - HD3, 1 Vpp, 10 kHz, low range
     - tt, slow, fast
     - -69.85, -63.71, -70.93 dBc
     - -70.03, -64.26, -70.22 dBc
   * - supply rejection at 1 MHz, low range
     - tt, 5 samples
     - 65.9 to 79.4 dB
     - 68.5 to 74.3 dB
   * - supply rejection at 1 MHz, high range
     - tt, 5 samples
     - 50.4 to 59.6 dB
     - 52.1 to 61.2 dB

The mismatch of a sample is drawn anew in every deck, so the block runs and the whole filter of
one sample hold different draws. The model's supply rejection therefore agrees with the
transistors' in spread and not sample by sample.

Cells without their lag
   The first model took G from the DC transfer and C1 and C2 from the node admittance alone. Its
   cutoffs were 1.5% low in the low range and 4.8% low in the high range. The cells have an
   excess phase of about 41 ns (cascode and booster poles near 4 MHz), and in GI and GFB it
   raises the loop's Q and with it the -3 dB point, more so as the cutoff rises. Each cell of
   the model now has a first-order lag fitted from the cell's own ac run. GQ's lag appears in
   the X admittance as a capacitance of -G times the lag, so that amount is added back to C1.
   The worst cutoff error over the three corners fell to 0.31%, and is 0.37% in R2.

Cubic too short for large swings
   The first fit was a cubic over +-0.5 V, the input cell's swing at 1 Vpp output. It matched
   HD3 at 1 Vpp within 0.64 dB at every corner, but at 2 Vpp the model read 9 dB below the
   transistors, because the cell's transfer bends much faster beyond 0.75 V. A plain odd fit to
   the seventh order over +-1.2 V followed the large swings and lost 2.2 to 2.4 dB at 1 Vpp at
   slow and fast, because a least-squares fit of the current gives the small inputs little
   weight. The fit now takes the ratio of current to input, G (1 + a2 x + a3 x^2 + a5 x^4 +
   a7 x^6), over +-1.2 V, which holds every swing to the same relative error. HD3 at 1 Vpp is
   within 0.71 dB at every corner (R2), and the long records compare the larger
   swings with the transistors (railquietfilter linearity records, section 2).

Tone grid missing the crossing
   The model's cutoff is interpolated on tones from 0.6 to 1.6 times the fitted estimate. With
   the crossing below the grid, the interpolation ran between the reference tone and the first
   grid tone and returned a wrong figure without an error. The unit test with doubled
   capacitors showed it, and the measurement now fails when the crossing is outside the grid.

High range peaking
   The model fit showed C1 at 6.57 pF against C2 at 9.55 pF in the high range (C1/C2 of 0.69),
   where the low range has 20.35 and 37.57 pF (0.54). About 1.8 pF of cell gate, grounded and
   wiring capacitance at X does not switch with RANGE, and the fixed units had been sized to
   put the cutoff ratio at 4 without holding the ratio of C1 to C2. The transistor filter
   peaked by 0.49 dB at 95 kHz in the high range at typical (0.44 to 0.56 dB over the corners),
   which is not a Butterworth response, and the model gave the same 0.51 dB. From the model's
   equations with the fitted lag, a flat high range needs C1/C2 near 0.48. The fixed unit of the
   X bank was cut from 50.8 to 37 um square and its switched units raised from 55.2 to 58.7 um,
   and the Y bank moved from 72.6 and 78.8 um to 74.4 and 78.25 um, so the low range kept its
   capacitance. The node runs then gave 20.33 and 37.57 pF low and 4.75 and 9.94 pF high, and the
   transistor ac at typical gives 49.79 and 199.01 kHz with no peaking above 0.01 dB in the high
   range and 0.024 dB in the low range. The passband_peaking row holds it below 0.1 dB in both
   ranges at both temperature ends of every corner. The ac tables of the full run (R1) give
   0.032 dB at worst (fast, low range, -40 C) and 0.043 dB over the mismatch samples.

Trim bench G on one output
   The trim bench printed 8.55 uS at code 3, where the model's fit of the same cell gave 8.26
   uS. The bench took the slope of the current into OUTP alone between -10 and +10 mV, and the
   sweep's first point gets its operating point from ngspice's transient fallback. At that
   point the two output currents sum 8.3 nA below the sum at every later point, which Newton
   reaches by continuation, while the half-difference of the currents moves by 0.04%. The slope
   of OUTP alone carried that common-mode step as a 3.4% error, and the slope of OUTN alone read
   7.98 uS. The bench now sweeps from -20 mV, leaves the first point out, and takes the slope of
   the half-difference of the output currents, the G that the filter sees. It reads 8.26 uS at
   code 3 (``signoff sim signoff/railquietfilter.toml trim --corner tt``, extracted gm_cell).
   The cutoffs of the trim bench come from its own ac decks and did not move, nor did the trim
   rows.


7. Mismatch and swing
=====================

HD3 over mismatch was the filter's weakest figure. With four R_c segments the hd3_mismatch row
read -53.7 dBc worst of 10 samples at typical against -70.0 dBc without mismatch, and HD3 at 2 Vpp
read -45.8 dBc at slow. Both came from the same cause, the CSC devices running too close to the
edge of triode, and one change of R_c mended both.

Mechanism
---------

``python3 benches/mismatch.py groups hd3 GROUP ...`` (``make mismatch-groups`` runs every group)
copies the project into build/mismatch, puts ``mm_ok=0`` on every device outside one group, and
runs the hd3 bench on the schematic filter at typical, low range, 1 Vpp, over samples 1 to 10.
An instance with ``mm_ok=0`` takes no random number, so the devices after it in the netlist get
other draws than in the run with every device. The groups are therefore independent samples of
their own mismatch, except bias and the replica, which come first in the netlist and keep the
draws of the whole run. The runs on the design with four R_c segments gave the figures in the
table below (schematic, nominal HD3 -70.0 dBc).

.. list-table:: Filter HD3 over 10 samples with mismatch on one group, four R_c segments
   :header-rows: 1

   * - Group with mismatch
     - Worst HD3 (dBc)
     - Samples 1 to 10 (dBc)
   * - every device
     - -52.6
     - -64.0 -74.4 -77.6 -62.4 -72.4 -65.8 -70.2 -68.3 -67.0 -52.6
   * - VSC units
     - -70.0
     - -70.0 to -70.1 in every sample
   * - CSC units
     - -70.0
     - -70.0 to -70.1 in every sample
   * - CSC tail
     - -69.5
     - -70.4 to -69.5
   * - CSC booster source line (IREFC copy, R_c, diode and its sinks)
     - -67.9
     - -68.6 -67.9 -69.5 -71.4 -69.1 -69.8 -70.9 -71.5 -71.0 -71.0
   * - boosters, their loads and pole capacitors
     - -69.6
     - -70.5 to -69.6
   * - regulated cascodes
     - -70.0
     - -70.1 to -70.0
   * - output sinks and feedforward diode
     - -70.0
     - -70.1 to -70.0
   * - feedforward pair
     - -70.1
     - -70.1 in every sample
   * - CMFB amplifiers
     - -70.0
     - -70.1 to -70.0
   * - Vds replica
     - -62.0
     - -66.4 -74.5 -66.6 -69.8 -74.0 -70.3 -62.0 -72.4 -66.1 -75.3
   * - bias, banks, buffers and node capacitors
     - -69.7
     - -70.7 to -69.7
   * - bias and replica, with the draws of the run with every device
     - -54.0
     - -62.5 -75.8 -76.3 -63.4 -70.9 -67.7 -71.4 -70.1 -66.9 -54.0
   * - bias alone, with the draws of the run with every device
     - -69.7
     - -70.7 to -69.7

The groups inside each cell unbalance its two halves, and the VSC group raised the filter's HD2
to between -88 and -100 dBc, yet none of them moved HD3 by more than 2 dB. The replica alone
moved it by up to 8 dB, and with the draws of the whole run the bias and the replica give every
sample of that run within 1.6 dB (sample 10 at -54.0 against -52.6 dBc). The loss is therefore
the cell's own a3 moving, in all four cells alike, through the bias lines that the replica sets.
Even-order terms of mismatched halves meeting in the two-integrator loop play no measurable part.

``python3 benches/mismatch.py groups cell GROUP ...`` ran the cell bench the same way (schematic
gm_cell with its own bias and replica, input common mode on VCM), which gave the cell's a3 over
a1 in the table below. The cell's nominal a3 over a1 was -0.0040 /V².

.. list-table:: Cell a3 over a1 over 10 samples, mismatch in parts of the replica, four R_c segments
   :header-rows: 1

   * - Group with mismatch
     - Mean (1/V²)
     - Sigma (1/V²)
     - Worst (1/V²)
   * - bias and replica, with the draws of the run with every device
     - -0.0068
     - 0.0091
     - -0.0325
   * - replica's tail copies, VBTAIL, VBLD and VBN diodes
     - -0.0044
     - 0.0013
     - -0.0072
   * - replica's VBNC units, IREFC diode and VDREF sink
     - -0.0040
     - 0.0002
     - -0.0044
   * - replica's VSBV follower
     - -0.0040
     - 0.00004
     - -0.0040
   * - replica triode with its cascode, booster and load
     - -0.0040
     - 0.00002
     - -0.0040
   * - replica's trim mirror and legs
     - -0.0040
     - 0.00001
     - -0.0040
   * - replica's R_v
     - -0.0040
     - 0.00001
     - -0.0040

The operating points of those runs show the path. R_c carries the current of the cell's VBNC
unit and its four VBN units, so Vds_c follows the VBN diode of the replica and the VBTAIL unit
that feeds it, and the same sinks draw from S what the IREFC copy does not supply, so the pair
current falls as Vds_c rises. The cell's a3 grew steeply with Vds_c, as the samples of the bias
and replica group in the table below show, because the CSC device on the rising side of the
gate swing came close to saturation. Vds_v stayed between 306 and 322 mV in every sample.

.. list-table:: Cell operating point and a3 in samples of the bias and replica group, four R_c segments
   :header-rows: 1

   * - Sample
     - Vds_c (mV)
     - CSC pair current (uA)
     - a3 over a1 (1/V²)
   * - 3
     - 313
     - 3.31
     - -0.0022
   * - 2
     - 318
     - 3.35
     - -0.0025
   * - nominal
     - 341
     - 3.05
     - -0.0040
   * - 1
     - 355
     - 2.78
     - -0.0055
   * - 4
     - 364
     - 2.92
     - -0.0051
   * - 10
     - 394
     - 2.67
     - -0.0325

Fix
---

Two fixes were open: four times the area of the VBN and VBTAIL references (about 6 dB off the
spread, with a cell layout change for the VBN units) or more triode margin for the CSC, which
takes the steep part of the curve away. The second was taken, because the swing study below
pointed to the same margin. R_c went from four to three rppd segments, which puts Vds_c near 0.26
V. G fell by 4.2% and both capacitor banks were scaled by the same factor, so trim code 3 still
gives 49.8 and 199.2 kHz at typical (ac bench, ``signoff sim ... ac --corner tt``, extracted
gm_cell). With the same draws, the cell's a3 over a1 over samples 1 to 10 (cell bench, bias and
replica group) is now -0.0015 mean and 0.0013 sigma, worst -0.0044, and with mismatch on every
device of the cell bench -0.0017 mean, 0.0015 sigma, worst -0.0049.

The filter's figures after the change are in the table below, from ``signoff sim
signoff/railquietfilter.toml hd3`` with the extracted gm_cell (mismatch at slow and fast from
``--corner slow --samples 10`` and ``--corner fast --samples 10``). Each replaces the figure
with four R_c segments in the second column.

.. list-table:: Filter HD3 with three R_c segments, extracted gm_cell, low range, 10 kHz
   :header-rows: 1

   * - Figure
     - Four segments (dBc)
     - Three segments (dBc)
   * - 1 Vpp, typical, slow, fast
     - -70.0, -64.3, -70.2
     - -80.9, -75.1, -80.7
   * - 1 Vpp, worst of both temperature ends
     - -64.3 (slow, -40 C)
     - -66.1 (slow, 105 C)
   * - 1 Vpp, worst of 10 samples, typical
     - -53.7
     - -68.9
   * - 1 Vpp, worst of 10 samples, slow
     - not run
     - -62.3
   * - 1 Vpp, worst of 10 samples, fast
     - not run
     - -69.7
   * - 2 Vpp, typical, slow, fast
     - -49.0, -45.8, -51.6
     - -62.9, -57.3, -64.1
   * - 3 Vpp, typical, slow, fast
     - -37.1, -33.1, -38.9
     - -46.0, -37.4, -49.5

The G error of the drawn cell is -0.33% at worst, the cell's HD3 row (cell_hd3) is met with
-69.0 dBc at slow, -40 C, input common mode +0.1 V, the S headroom keeps 0.21 V there against
the 0.15 V of its row, and the noise at slow, 105 C rose from 120.1 to 125.6 uVrms (full run of
``.ci/run``, schematic for the noise). The CSC-only twin of the hd3_csc bench keeps its own four
segments, and the improvement over it is 27.5 dB. Two side effects were found in the same run.
One mismatch sample of the hd3 bench (slow, sample 10) reaches its operating point through
ngspice's transient fallback, and its 1.014 Vpp output with -80.7 dBc of HD2 shows the working
state. The model's HD3 first read 6.4 dB above the transistors at slow and 3.1 dB at fast. The
model bench swept the cell's DC transfer from -1.2 to +1.2 V, and at slow and fast the first
points, down to -1.12 V and -1.08 V, lay in a second state with the common source S collapsed,
which a sweep from the working point never reaches. The bench now sweeps from zero input up and
down and joins the two halves, and the model reads within 0.84 dB of the transistors at every
corner (``signoff sim signoff/railquietfilter.toml model``).

Swing
-----

At 2 Vpp the filter is limited by GIN and GFB, the two cells that see the largest input. X swings
about a quarter of Y, so GIN (on the input) and GFB (on Y) see 1.0 V differential peak and GQ and
GI about 0.25 V. A diagnostic copy of the hd3 bench that replaced one cell at a time by a linear
G (kept out of the project, because it uses ideal controlled sources) gave -42.9 dBc with GIN or
GFB linear and -45.8 dBc with GQ or GI linear at slow, 2 Vpp, against -45.8 dBc for the whole
filter, and -75.0 dBc with all four linear, which is what the CMFB amplifiers and the buffers
leave. GIN and GFB partly cancel, because the filter's gain is the ratio of the two.

With four segments the CSC device on the rising-gate side of GIN and GFB left triode at the
2 Vpp peaks: at slow its Vdsat fell to 0.156 V against a Vds_c of 0.350 V (schematic, hd3 bench
with probes, 2 Vpp). The cell's DC transfer to 1.0 V differential input gave -43.4 dBc at slow,
almost all of it from the CSC pair, and the drain motion added -72.7 dBc at most. Three
segments keep the CSC in triode over that swing. A tail 1.5 times wider (-56.7 dBc cell HD3 at
slow, 1.0 V) left 0.108 V of S headroom with the input common mode 0.1 V high, against the 0.15 V
of the cell_s_headroom row, and CSC units of 1.2u left 0.147 V, so neither was kept.

With three segments a copy of the hd3 bench that prints every device's Vds and Vdsat over the
last period (schematic gm_cell, kept out of the project with its scripts) gave the margins in the
table below, the worst cell named first. The margin is Vds less Vdsat for the triode devices and
the reverse sense for the others, so a negative figure means the device has left its region.

.. list-table:: Worst margin at the output peaks, three R_c segments, schematic
   :header-rows: 1

   * - Device
     - 2 Vpp, tt / slow / fast (mV)
     - 3 Vpp, tt / slow / fast (mV)
   * - CSC device, GIN
     - +18 / -34 / +58
     - -117 / -174 / -71
   * - VSC device, GFB
     - +158 / +49 / +283
     - +7 / -113 / +136
   * - VSC booster, GIN
     - +82 / +1 / +167
     - +63 / -17 / +148
   * - CMFB sink, GI
     - +461 / +181 / +724
     - +228 / -16 / +478
   * - buffer current source
     - +388 / +297 / +503
     - +124 / +15 / +246

The CSC of GIN and GFB still leaves triode first, but at 2 Vpp only at slow and for 16% of the
period, and the cell's DC transfer at 1.0 V differential input now gives -62.1, -55.5 and -64.1
dBc at typical, slow and fast. At 3 Vpp (1.5 V into GIN) the cell gives -45.2, -36.0 and -49.5
dBc, within 1.4 dB of the filter at every corner, and the drain motion stays 27 dB below that.
At typical and fast the CSC part still leads. At slow the VSC part leads (-40.8 dBc at 1.5 V),
because its a3 changes sign near 0.9 V and then adds to the CSC's, and beyond about 1.1 V the
VSC device on the weak side leaves triode. Lowering Vds_c further cannot mend that, since the CSC
at slow would need less than 0.09 V, and the VSC's Vds_v is held by its a3 sign change. The
usable swing is therefore 2 Vpp at every corner (hd3_2vpp row). At 3 Vpp the filter reads -46.0
dBc at typical and -49.5 dBc at fast, but -37.4 dBc at slow.

HD3 over 100 samples
--------------------

``make mismatch`` runs the hd3 bench over 100 fixed-seed samples at slow and at fast and writes
the table below. It takes about 40 minutes on 8 cores when nothing else runs, so CI runs 10
samples at each corner.

.. mismatch distribution begin

``make mismatch`` ran the hd3 bench on the filter with the extracted gm_cell, low range, 1 Vpp, 10
kHz, over samples 1 to 100 at the slow corner (-40 C) and the fast corner (105 C) (74 minutes on 6
cores). Mean and sigma are taken over the third harmonic's amplitude relative to the fundamental and
given in dBc, and the 3-sigma estimate is that mean plus three sigma. Every sample is counted,
failures too. The table below gives the distribution.

.. list-table:: HD3 over 100 mismatch samples
   :header-rows: 1

   * - Corner
     - Samples
     - Worst (dBc)
     - Mean (dBc)
     - Sigma (dBc)
     - Mean + 3 sigma (dBc)
     - Over -46 dBc
   * - slow
     - 100
     - -60.9
     - -73.3
     - -77.4
     - -64.1
     - 0
   * - fast
     - 100
     - -69.2
     - -78.7
     - -84.4
     - -70.6
     - 0


.. mismatch distribution end

Every one of the 200 runs completed and none came near the -46 dBc limit. The worst, -60.9 dBc at
slow, lies 1.4 dB above the worst of the 10 samples that CI runs there (-62.3 dBc, sample 10).
Five slow samples reached their operating point through ngspice's transient fallback, and every
sample's output lies between 1.003 and 1.033 Vpp, so none sat in a latched state. The 3-sigma
estimate at slow, -64.1 dBc, leaves 18 dB to the limit.
