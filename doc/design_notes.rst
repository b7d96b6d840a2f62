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
   operating points by the transient fallback, and now have nodesets of their own (below). The
   small-signal benches print their operating point (the common mode of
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
   startup bench at every corner, from the supply ramp and from both wrong states. The margin
   past a full turn passed its row, and the replica loop now has a step check of its own (next
   entry).

Wrapped margin of the replica loop
   At the fast corner the vds_loop bench printed 427.5 degrees for the replica loop, and
   vds_loop_pm (at least 55 degrees) passed on it. A margin of 390 degrees, which is 30 degrees,
   would have passed as well. The margin was 180 degrees plus the loop's phase unwrapped from
   100 Hz, and the replica's opened loop has a right-half-plane pole, so at fast its phase
   already stands at +168 degrees at 100 Hz (89 dB of gain) and meets the 2.24 MHz crossing a
   full turn above the usual range. Every margin is now reduced into (-180, 180] degrees, so
   427.5 reads 67.5.

   A margin read at the crossing does not show whether a loop with an open-loop pole in the
   right half-plane is stable, so the replica loop also gets a closed-loop check at every corner.
   In a transient of the vds_loop bench with every loop closed, the series source at the
   replica's booster gate steps by 1 mV with a 10 ns edge, which moves the booster's reference.
   The overshoot of the replica drain gives the damping ratio and the phase margin of the
   second-order loop with the same overshoot, and the project row vds_loop_step_pm holds that
   margin to the same 55 degrees. The table below gives the figures of ``signoff sim
   signoff/railquietfilter.toml vds_loop --corner CORNER`` with the nodesets of the next entry
   (schematic replica and cell core, extracted gm_cell loads).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Replica margin, unwrapped (deg)
        - Replica margin, reduced (deg)
        - Worst loop (deg)
        - Step overshoot (%)
        - Damping ratio
        - Step margin (deg)
      * - tt
        - 65.8
        - 65.8
        - 65.8
        - 12.04
        - 0.559
        - 56.3
      * - slow
        - 64.5
        - 64.5
        - 60.6 (CSC)
        - 6.73
        - 0.652
        - 62.4
      * - fast
        - 427.5
        - 67.5
        - 67.5
        - 19.08
        - 0.466
        - 49.0

   At fast the step margin of 49.0 degrees misses vds_loop_step_pm, and the row is not on the
   pending list. The drain covers 95% of the step within 0.2 us, and the overshoot is a second
   swing that peaks 0.84 us after the step, while VBLD and VSBV move. Diagnostic ngspice runs of
   the fast run deck held one line at a time with an added 1 uF capacitor, which is not part of
   the design: the overshoot fell to 3.0% with VBLD held and rose to 36.6% with VSBV held and
   26.0% with VBTAIL held. The swing therefore comes through VBLD, the booster loads' line in the
   self-biased current loop. The cause and the repair are given under Replica step at the fast
   corner below. The CSC booster loop also starts near -180 degrees at 100 Hz with 12 to 30 dB of
   gain, which points to a right-half-plane pole of its opened loop (through the common source and
   VSBC). Its margin did not wrap, and it has no step check.

Transient operating point in the vds_loop bench
   From the default start Newton failed in the vds_loop bench, and at typical and slow gmin and
   source stepping failed as well, so its op and each of its ten ac analyses began from ngspice's
   transient fallback, and a run took 198 s at typical and 207 s at slow (104 s at fast, where
   source stepping converged). The fallback's point is no DC solution. At typical, Newton's point
   has VCM 32 mV higher and the high-impedance outputs of the cell under test 0.77 V higher, and
   the CSC loop's margin is 66.2 degrees there against 92.7 from the fallback's point. At slow the
   replica step read 12.4% overshoot (55.9 degrees) from the fallback's point against 6.7% (62.4
   degrees) from Newton's. ``make vds-loop-nodesets`` (benches/vds_loop_nodesets.py) now writes a
   nodeset for each node of the bench from its operating points at typical, slow and fast, picked
   in the file by the corner's supply. It leaves out the nets that the extractor numbers in the
   drawn loads, because a nodeset on a net that is gone voids the run. Newton then converges
   directly at every corner, with no gmin, source stepping or transient messages in the run logs,
   and a run takes 20 s.

Replica step at the fast corner
   The replica's 1 mV step overshot by 19.1% at fast (49.0 degrees against the 55 of
   vds_loop_step_pm), and a rerun of the unchanged sources gave 18.96% (49.2 degrees). The
   replica current acts on the drain through two lines in opposite directions. Through VBTAIL and
   the fold sources of the booster line it moves VSBV, and through VBLD it moves the load current
   and so the Vgs of the booster. At DC the two cancel, which is why the drain tracks VDREF (after
   the step at fast VSBV falls by 244 uV and the booster Vgs rises by as much). In time they did
   not. The VBLD diode (3.5 uS at fast) drives the booster loads of every cell, about 2.5 pF, and
   takes about 0.7 us, while VBTAIL on its 20 um capacitor took 0.1 us. Until VBLD caught up, the
   fold sources alone moved VSBV, which is positive feedback on the drain. That gave the second
   swing of the step and the right-half-plane pole of the opened loop. Holding VBLD removed the
   swing only because it removed the opposing line as well.

   The VBTAIL capacitor is now four cap_cmim units of 30 um square (5.4 pF at typical), which
   paces VBTAIL to VBLD. A capacitor moves no DC level, and Vds_v, VSBV, VBLD, VBTAIL and VBN are
   unchanged to the printed digits. The opened replica loop has lost its right-half-plane pole
   (-94.5 degrees at 100 Hz at fast, +126 before). Other capacitors were tried in bare ngspice
   runs of the fast run deck with the replica core replaced: a larger VBLD capacitor made the
   overshoot worse (31.9% with 40 um square), and larger capacitors on the booster gate or on
   RDIODE left it unchanged. The follower loop loses margin as VBTAIL slows, so the size was taken
   where the step margin and the follower's margin are about equal at fast (62.3 and 62.3 degrees
   with three 30 um units added to the 20 um one, 64.1 and 61.4 with four 30 um units).

   The table below gives the figures of ``signoff sim signoff/railquietfilter.toml vds_loop
   --corner CORNER`` before and after the change (schematic replica and cell core, extracted
   gm_cell loads). Newton converged directly in every run, so the nodesets were kept.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Step overshoot before (%)
        - Step margin before (deg)
        - Step overshoot after (%)
        - Step margin after (deg)
        - Replica loop after (deg)
        - Follower loop after (deg)
        - Worst loop after (deg)
      * - tt
        - 11.98
        - 56.4
        - 3.03
        - 67.4
        - 63.4
        - 63.8
        - 63.4 (replica)
      * - slow
        - 6.70
        - 62.5
        - 1.79
        - 69.4
        - 62.6
        - 67.1
        - 60.6 (CSC)
      * - fast
        - 18.96
        - 49.2
        - 5.40
        - 64.1
        - 64.7
        - 61.4
        - 61.4 (follower)

   The follower loop fell from 75.3, 74.6 and 76.9 degrees at typical, slow and fast. At typical
   the CSC loop gain now dips just below 0 dB near 1.36 MHz before its last crossing at 2.72 MHz,
   so the bench prints 95.3 degrees at that first crossing. The margin at the last crossing is
   66.0 degrees, as before, and every crossing of every loop keeps at least 60.6 degrees at every
   corner. The startup bench at fast settles in 11.2 us (11.5 to 11.6 before) and leaves the
   wrong states in 43.2 to 43.4 us (43.3 to 43.4 before), with the tone gain unchanged (-0.016
   and -0.043 dB). The ac bench at typical with ``--samples 0`` gives the same cutoffs, 50.118
   and 200.44 kHz, and the same spread over both temperature ends (39.257 to 63.455 kHz and
   157.35 to 253.59 kHz).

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

CSC-only twin on four R_c segments
   When gm_cell's R_c went to three segments, the CSC-only twin of the hd3_csc bench kept four, so
   hd3_gain_over_csc compared the filter at Vds_c near 0.26 V with a twin near 0.35 V and read
   27.5 dB. The twin now carries the cell's three segments, and ``make netlists`` stops when the
   twin's CSC booster source line (IREFC copy, R_c, diode and sinks) differs from the cell's. The
   hd3_csc bench runs an ac analysis of both filters, and the project row csc_only_cutoff holds
   the twin's cutoff within 2% of the filter's, which is the check of equal G. A CSC width of
   25.6u gives 49.892 kHz against the filter's 49.768 kHz (+0.25%), the twin then reads -53.81
   dBc, and the improvement is 27.04 dB at typical (``signoff sim signoff/railquietfilter.toml
   hd3_csc --corner tt``, extracted gm_cell, twin on schematic, with nodesets of both filters'
   working states, kept out of the project). The bench's transient was cut from 800 to 500 us,
   which is 100 us of settling and the four periods that the post takes, and the improvement
   read 27.036 dB both ways in that run.

Twin latched in the hd3_csc operating point
   Without nodesets of its own, the twin's operating point comes from ngspice's transient
   fallback and lies in the latched common-mode state, with X at 1.60 V, Y at 0.73 V and its Y
   CMFB output at 7 mV. The ac analysis around that point put the twin's cutoff 15.4% above the
   filter's at 25.6u and 54% below it at 22.2u. The transient leaves the latched state within
   60 us (at 300 us X and Y sit on VCM within 0.4 mV), so the HD3 figures did not move (27.04 dB
   with and without the nodesets). The filter's own cutoff read 49.889 kHz from the fallback
   point and 49.768 kHz with nodesets, which is the ac bench's figure. The hd3_csc bench needs
   nodesets of the twin's working state for csc_only_cutoff to be judged on the working state.

Twin after the wider sinks
   Once the cell's sinks went to w 8u and the CMFB amplifier's units to their W/L, the twin's
   controlled sinks of w 4u no longer matched the amplifier's balance unit, and ``make
   nodesets`` found the twin's operating point by transient stepping at both corners, latched at
   typical with X at 2.34 V and Y at 0.05 V, where csc_only_cutoff read +27.6%. The twin's
   controlled units went to the cell's w 8u, and Newton then converged at typical from the
   filter's seeds. At slow the fallback still stops in the latched state, so the twin's
   nodesets are taken at typical alone, where its two rows run.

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
   so none is kept and the row stays on the pending list. With the sinks at w 8u (section 7)
   the worst of 40 samples reads 15.4 mV with 10 outside (full run of ``.ci/run``).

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

Sinks at the hot, slow corner
   At slow, 105 C the 2 Vpp row read -39.2 dBc against -57.3 dBc at slow, -40 C. The controlled
   sink units of GI left saturation at the troughs of Y, 59 mV beyond the edge for 16% of the
   period, and GI's feedforward copies 43 mV beyond (``make margins``). Two causes met there.
   The VCM diode (w 2u, l 8u at 5 uA) ran far above its temperature-independent density, so
   AVDD less VCM rose by 0.19 V from -40 to 105 C and VCM, with X and Y, fell to 0.918 V. The
   sinks' Vdsat rose with temperature to 0.48 V, so a Y trough at 0.43 V left them no room.
   The sink units went to w 8u, which lowers their Vdsat by 0.12 V and leaves their flicker
   current unchanged. A VCM diode with half the drift was tried with them and gave more margin
   at slow, 105 C, but it took the VSC's a3 sign change down to Vds_v at fast, 105 C, so the
   VCM reference was kept as it was. Section 7 gives the attempts and the margins before and
   after.

CMFB margin after the wider sinks
   Twice the sink width doubled the gate capacitance on each CMFB output and raised the sinks'
   gm by 1.4, and cmfb_pm fell from 60.7 to 54.7 degrees (X loop, fast, high range, ``signoff
   sim signoff/railquietfilter.toml cmfb``). The DDA's diode and load units went to w 4u, l 8u,
   the W/L of the new sink unit, which keeps the DDA's balance on a sink unit's gate voltage and
   lowers its gain above the compensation zero. A longer degeneration rppd (280u) alone gave
   55.5 degrees and was not kept.

Tuned-mode routing net named as a port
   In the first tune_sc the OR of BLANK and HOLD was a net named hold. ngspice reads names
   without case, so it was the HOLD port itself, the dummy route never closed and the
   tune_blocks_sc bench read 2.4 kOhm on it at typical. The internal nets were renamed, and the
   dummy route reads 0.89 kOhm.

Plate capacitance of C_R
   With C_R's switches at w 6u (NMOS) and 3u (PMOS) in two fingers, the junction and channel
   capacitance on each plate moved 0.50% more charge per period than C_R times VT at fast,
   105 C (tune_blocks_sc). The switches and their dummies were halved, which gives 0.34% there
   and at most 0.36% over the corners and temperature ends, with at most 1.48 kOhm per switch
   and at least 15 time constants in each phase.

Tuned current into TSUM
   A degenerated PMOS with its gate on VTUNE and its drain on TSUM, which sits about 0.75 V below
   AVDD, is in triode when VTUNE is near AVDD - 1.9 V. Its current stopped rising at 4.0 uA
   and reached only 1.0 times the committed current at VTUNE 0.5 V lower (tune_blocks_replica,
   typical). Its drain now goes to VBNC below the common cascode, where it stays in saturation.

Tuned current range at 105 C
   The tuned PMOS (w 1u, l 3u on 56 kOhm) gives 4.03 uA at VTUNE = AVDD - 1.9 V at typical,
   27 C, and 0.44 to 1.68 times the committed 4.0 uA over VTUNE within 0.5 V of that point.
   At 105 C the centre current falls to 3.75 uA (typical) and 3.30 uA (slow), and the upper
   end reaches only 1.54 and 1.38 times 4.0 uA against 1.6 (tune_blocks_replica). With the
   gate 1.9 V below AVDD the device runs near 0.9 V of overdrive, so 0.5 V of VTUNE moves
   its current by at most about two. One segment of rppd with l 4u gave 1.56 at slow, 105 C,
   but 4.46 uA at the typical centre, and was not kept. The miss is open. A VTUNE centre
   nearer AVDD, or a wider VTUNE range at the hot end, would close it.

Bias block operating point in the block benches
   The bias block alone does not converge in Newton from the default start, and after the
   transient fallback of the first operating point the next one failed with timestep too
   small. The tuned-mode block benches set a 1 TOhm rshunt on every node. Most of their
   operating points then converge by gmin stepping, but the first two of tune_blocks_sc at
   fast, 105 C and one point of the VTUNE sweep at typical still fall back to the transient
   operating point. These benches have no nodesets yet.

tune_amp sinks in triode
   The first cut of the tuned mode's integrator had its folding sinks at w 6u, l 4u and 8u
   with 0.2 V across them, which left them in triode at 3 uA. The output conductance came from
   the folding node and the DC gain was 55.7 dB at typical (``signoff sim
   signoff/railquietfilter.toml tune_blocks_amp``). The sinks went to w 60u, l 8u in weak
   inversion with 0.25 V across them, and the cascodes to l 8u, which gives 60.1 to 75.3 dB
   from AVDD less 2.5 V to AVDD less 1.2 V at every corner and both temperature ends. The
   lowest is the top of the range at fast, 105 C.

tune_amp gm/C_INT and the ripple filter
   The ripple filter's input (540 kOhm into 12 pF) is not light against C_INT at the loop's
   frequencies, so below about 25 kHz the filter's 16 pF add to the 20 pF of C_INT. The bench
   prints gm/C_INT at 200 kHz, where only C_INT integrates, and gm over the whole capacitance
   at 1 kHz for the loop's design.

tune_amp hold drift and power-down current at -40 C (open)
   At -40 C the transient's starting point with EN low shows 1.3 to 2.6 uA of supply current
   and VTUNE 0.9 to 2.8 mV off VCM, while 27 C and 105 C give under 0.5 nA and no error. In
   the same runs VTUNE drifts by -1.2 to -2.1 mV in 1 ms of HOLD at -40 C, against at most
   0.30 mV at 105 C. The cause is not found yet. Power-down current is specified at 27 C and the
   hold drift at fast, 105 C, where both are met.

clk_watch with TCLK stopped while PH1 is high (open)
   clk_watch's ramp is reset by PH1's level through xmrst. tune_ctrl holds PH1 high for three
   TCLK periods in eight, and a TCLK stop in one of them leaves PH1 high, so the ramp stays at
   AVSS, HOLD and CLKLOST never rise, READY stays high and the master keeps feeding M. The
   tune_logic bench stops TCLK with PH1 low only. No fix is built yet; one would reset the ramp
   on PH1's edges instead of its level (pending tuned_clock_stop).

vt_ref settling
   The first cut drove VTP and VTN with two-stage Miller amplifiers (2 uA input stage, 5 uA
   class-A output stage, 0.2 pF and 5 kOhm compensation). When C_R and the chopped master
   gates are switched in at the start of PH1, each output steps by about 0.15 V, the input
   stage slews and the output rings, and VT at the end of PH1 was 10 to 120 mV off. With
   0.5 pF of compensation and 1 uA in the input stage the error was still 79 mV at typical. The
   output stage's gm at 5 uA put its pole below the loop's crossover with C_R behind 1.5 kOhm
   on each output.

   What the loop needs is that C_R, which keeps VTP - VTN from the end of PH1, and the master,
   which sees VTP - VTN in counts 3 to 7, get the same value. The bench's settle_error_mv is
   therefore VT at the end of PH1 less its mean over counts 3 to 7 of the same period, worst
   over the last five of ten periods, and the target is 0.3 mV. The absolute VT and a common
   mode within 30 mV of VCM (VTP + VTN - 2 VCM, cm_error_mv) do not enter the tuned cutoff.

   Three steps led to the fix. Their figures are from ngspice runs of the same deck at typical,
   27 C, unless a corner is named. A flipped voltage follower on each output (2 uA follower,
   shunt device at 2 uA idle) overshot by 0.1 to 0.2 V, because the shunt's gate is pulled hard
   by the follower and released only by its 2 uA bias, and the overshoot then decayed at the 4
   uA of the opposite current source (15 mV error, ``signoff sim`` at typical). A Miller
   capacitor from the output to the shunt's gate made it worse (77 mV). Class-AB source
   followers (an NMOS and a PMOS follower in series on each output, their gates set by diodes
   of the same devices on the ends of the rppd string) settle without overshoot, and the device
   that C_R turns on conducts far above its idle current until it has settled. Their gates need
   3 pF to AVDD each, since the step at the start of PH1 couples into them and the diodes
   rectify it. The resulting charge drains through the 155 kOhm string with a time constant
   near the period, which left 0.93 mV with 1 pF. The PMOS followers' wells went from the
   outputs to the resistor ends, which sit at the same DC level. That cut the coupling into the
   gates and took slow, 105 C from 0.25 mV to 0.03 mV. With 2 pF per gate the worst case was
   0.23 mV at fast, -40 C, and 3 pF were kept (four cap_cmim of 45 um by 45 um).

   The string runs between current sources, and the first centring (a PMOS pair holding the
   string's middle at VCM) took the mismatch of the PMOS sources and NMOS sinks through one
   rppd. NMOS copies about 9% above their diode at fast put VTP + VTN 44 mV below 2 VCM. The
   pair now compares the middle with VCM and returns its difference current in equal halves to
   both ends of the string, and the NMOS bias copy is cascoded on VCM to give it the Vsd of the
   other PMOS sources. The sink under the VTN follower's gate has the least room, 0.20 V
   against a saturation voltage of 0.10 to 0.15 V at slow.

   The bench also had C_R floating at the operating point (PH1 and PH2 both low), so every
   operating point fell back to transient stepping, including the first cut's, and its DC
   figures were not reliable. PH2 is now held high until the first period.

   The table below gives the figures of ``signoff sim signoff/railquietfilter.toml
   tune_blocks_vt --corner tt,slow,fast --at temp=-40,27,105 -j 2`` on the schematic, where
   every operating point converged by Newton. The current at typical, 27 C is inside the
   20 uA of the power budget. Power-down current is specified at 27 C.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Temperature (C)
        - VT (mV)
        - VTP + VTN - 2 VCM (mV)
        - Settling error (mV)
        - Current (uA)
        - Power-down current (nA)
      * - tt
        - -40
        - 301.0
        - -7.6
        - 0.076
        - 19.18
        - 0.00843
      * - tt
        - 27
        - 303.9
        - -6.8
        - 0.072
        - 18.95
        - 0.0636
      * - tt
        - 105
        - 308.6
        - -6.7
        - 0.043
        - 18.78
        - 2.41
      * - slow
        - -40
        - 322.1
        - 8.1
        - 0.066
        - 18.84
        - 0.000123
      * - slow
        - 27
        - 326.8
        - 8.3
        - 0.051
        - 18.65
        - 0.00276
      * - slow
        - 105
        - 333.4
        - 7.8
        - 0.031
        - 18.52
        - 1.05
      * - fast
        - -40
        - 275.5
        - -18.5
        - 0.098
        - 19.47
        - 0.574
      * - fast
        - 27
        - 277.1
        - -17.2
        - 0.093
        - 19.21
        - 1.52
      * - fast
        - 105
        - 280.5
        - -16.5
        - 0.083
        - 19.01
        - 8.5

   Mismatch samples of this bench were not run.

Controller analysis run twice
   The first tune_logic deck held a ``.tran`` line beside the ``tran`` of its control section,
   so ngspice ran the analysis twice in batch mode. Icarus cannot start again inside d_cosim:
   the second analysis printed "This VVP simulation has already run and can not be reused",
   warned of mismatched input and output counts (6/0) and then hung until it was stopped. The
   deck now runs its transient from the control section alone.

One controller in each run
   A second controller in the same run, built with a short READY count so that READY would rise
   within the transient, failed the same way, because ivlng holds one Icarus simulation in each
   ngspice process. The READY check is therefore a variant of the one deck: ``ready_count = 8``
   selects through ``.if`` a build of tune_ctrl whose count is 8 periods, and the count of 512
   periods is checked in Icarus by ``make logic``.

Comparisons in a control section
   In an ngspice control section ``>`` redirects the output of the line, so the first ``let``
   that picked the worst level_up delay failed with a syntax error. The bench compares with
   ``gt`` and ``le``.

Off tuned blocks and Newton
   With the tuned mode's blocks off, the master's drains and the switched capacitor's plates had
   no DC path but junction leakage, and Newton met a singular matrix. ``rshunt`` of 1 TOhm cured
   it at 27 C, but at 105 C Newton still failed while level_down sat on DVDD, and 100 GOhm
   converges. Set for every bench, it made the model's and the trim search's cell decks, which
   reach their operating point by gmin stepping, stop with the CSC pairs off (G 13 % low, the
   model's cutoff 19.9 % off in the first CI run of the tuned mode). It is now set only in the
   tuned benches (benches/tuned_mode.spice), whose whole top level needs it, and the static
   benches run without it on the static top level, which has no floating node.

CSC sections off after a fallback
   The first nodesets of the whole design came from ngspice's transient fallback, which stopped
   with every CSC pair off (S near 1.65 V at tt, the cutoff 14 % low). A supply ramp never
   reaches that state. The core keeps the levels of the earlier design's nodesets, and only the
   tuned mode's new nodes were taken from the new run (benches/nodesets*.spice say so).

Controller in a second analysis
   The static benches run two or more analyses (op and ac, ac twice and a transient). ivlng runs
   Icarus once in an ngspice process, so the second analysis warned of mismatched port counts
   and left the controller's outputs undefined. The static benches take a static top level
   (benches/static_top.py) with the controller at its reset levels.

Static runs 1.85 times slower
   tune_core's 330 devices, off in the static mode, made every static transient 1.85 times
   slower, which would have taken CI to about 215 CPU-minutes. The static top level holds
   tune_core as its port levels and estimated loads (design notes section 10.2).

Integrator preset on VCM
   tune_amp first preset its integrator and ripple filter (36 pF on AVDD) to VCM while EN was
   low, through about 1 MOhm switches. At power-up those capacitors follow AVDD up and the
   presets then drew about 2 uA out of VCM for some 100 us, and the filter's start-up grew from
   20.3 to 92.1 to 95.9 us (first CI run of the tuned mode, against the 100 us limit). The
   presets are gone: VINT and the filter rest on their capacitors while EN is low, and the loop
   starts from there.

Mixed operating point with the controller
   With the controller in d_cosim the whole top level's operating point did not converge by
   Newton, and gmin stepping stopped with every CSC pair off. The tuned benches set each cell's
   CSC nodes at time zero with ``.ic`` (section 10.2).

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

In CI the model bench runs at tt, slow and fast for the model_cutoff row alone, and it fits the
model and compares the cutoffs of both ranges with the transistor filter's. The model's HD3 and
supply rejection have no limit, and they cost a transistor transient at each corner and five more
fits with mismatch, so ``make model-figures`` takes them outside CI. It runs the model_figures
bench (benches/model.py figures, which adds the transistor filter's hd3 and supply decks) through
``signoff sim`` at the three corners and over five mismatch samples at tt, and writes the tables
between the markers below, failed runs included.

.. model figures begin

The tables below hold the figures of run R2 of the README, made when the model bench still took them
in CI, with the extracted gm_cell. ``make model-figures`` has not run since, and its tables will
replace these. The first gives the cutoffs and HD3 at 1 Vpp, 10 kHz, low range, and the second the
supply rejection at 1 MHz of each sample.

.. list-table:: Model against the transistors at each corner
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - cutoff, low range, model (kHz)
     - 49.86
     - 59.66
     - 41.23
   * - cutoff, low range, transistors (kHz)
     - 49.77
     - 59.74
     - 41.11
   * - cutoff, high range, model (kHz)
     - 199.43
     - 237.58
     - 165.72
   * - cutoff, high range, transistors (kHz)
     - 199.16
     - 238.51
     - 165.01
   * - cutoff error, worse range (%)
     - 0.18
     - 0.39
     - 0.43
   * - HD3, model (dBc)
     - -81.69
     - -75.75
     - -81.47
   * - HD3, transistors (dBc)
     - -80.85
     - -75.08
     - -80.72
   * - HD3, model less transistors (dB)
     - -0.84
     - -0.67
     - -0.75

.. list-table:: Supply rejection at 1 MHz, tt, mismatch samples
   :header-rows: 1

   * - Sample
     - Model, low range (dB)
     - Transistors, low range (dB)
     - Model, high range (dB)
     - Transistors, high range (dB)
   * - 1
     - 67.5
     - 64.6
     - 52.7
     - 49.7
   * - 2
     - 76.0
     - 63.6
     - 57.2
     - 48.0
   * - 3
     - 71.6
     - 62.1
     - 56.1
     - 47.7
   * - 4
     - 72.5
     - 70.1
     - 55.7
     - 53.8
   * - 5
     - 77.6
     - 63.6
     - 64.7
     - 56.0
   * - worst
     - 67.5
     - 62.1
     - 52.7
     - 47.7

.. model figures end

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
   The worst cutoff error over the three corners fell to 0.31%, and is 0.43% in R2.

Cubic too short for large swings
   The first fit was a cubic over +-0.5 V, the input cell's swing at 1 Vpp output. It matched
   HD3 at 1 Vpp within 0.64 dB at every corner, but at 2 Vpp the model read 9 dB below the
   transistors, because the cell's transfer bends much faster beyond 0.75 V. A plain odd fit to
   the seventh order over +-1.2 V followed the large swings and lost 2.2 to 2.4 dB at 1 Vpp at
   slow and fast, because a least-squares fit of the current gives the small inputs little
   weight. The fit now takes the ratio of current to input, G (1 + a2 x + a3 x^2 + a5 x^4 +
   a7 x^6), over +-1.2 V, which holds every swing to the same relative error. HD3 at 1 Vpp is
   within 0.84 dB at every corner (R2), and the long records compare the larger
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
``.ci/run``, schematic for the noise). The CSC-only twin of the hd3_csc bench kept its own four
segments in that run, and the improvement over it read 27.5 dB (27.0 dB over a twin on three
segments, section 3). Two side effects were found in the same run.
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

Hot, slow corner
----------------

At slow, 105 C the filter read -39.2 dBc at 2 Vpp and -24.5 dBc at 3 Vpp, against -57.3 and -37.4
dBc at slow, -40 C, and X and Y sat at 0.918 V against 1.107 V (hd3 bench, extracted gm_cell).
``make margins`` (benches/margins.py) runs the hd3 bench on the schematic filter with Vds less
Vdsat of every MOS device saved, and names the device groups closest to the edge of their region.
On the design before the change (dbbc16e) it gave the table below at 2 Vpp. At slow, 105 C the
controlled sink units of GI (xgi.xmco) leave saturation first, ahead of every other device, and
its feedforward copies (xgi.xmfo) follow. Everywhere else the CSC devices of GIN and GFB
(xgin.xmc, xgfb.xmc) come first, as section 7 found with four R_c segments.

.. list-table:: Smallest device margins at 2 Vpp before the change, schematic
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Device group
     - Quiescent margin (mV)
     - Worst margin (mV)
     - Time outside (%)
     - Next group, worst margin (mV)
   * - tt
     - -40
     - xgin.xmc
     - 242
     - -42
     - 18
     - xgfb.xmc, -41
   * - tt
     - 105
     - xgin.xmc
     - 354
     - +77
     - 0
     - xgfb.xmc, +77
   * - slow
     - -40
     - xgin.xmc
     - 249
     - -34
     - 16
     - xgfb.xmc, -32
   * - slow
     - 105
     - xgi.xmco
     - 437
     - -59
     - 16
     - xgi.xmfo, -43
   * - fast
     - -40
     - xgin.xmc
     - 235
     - -52
     - 20
     - xgfb.xmc, -51
   * - fast
     - 105
     - xgin.xmc
     - 336
     - +58
     - 0
     - xgfb.xmc, +58

The sinks carry the cell's whole drain current on a Y node that swings 0.5 V each way at 2 Vpp.
Their Vdsat rises with temperature (0.48 V at slow, 105 C), and VCM fell with it, because the
VCM diode (w 2u, l 8u at 5 uA) ran far above its temperature-independent
density. AVDD less VCM rose from 1.812 to 1.996 V over -40 to 105 C at typical, against the 20 mV
that the bias block's comment expected. VCM cannot simply be raised, because the replica sets
the CSC pair's overdrive from AVDD less VCM. DC sweeps of the VCM line alone over temperature at
each corner and schematic hd3 runs with the margin probe at 2 Vpp, both run in copies outside the
project, gave the attempts below.

1. A temperature-independent diode (w 2u, l 2u) over six rppd segments held the drop flat within
   17 mV but spread it by 0.24 V over the corners, because rppd follows the wcs and bcs corners.
   Slow, 105 C improved to -54.3 dBc, but the lower drop at fast and typical took the CSC of GIN
   72 mV out of triode at fast, 105 C (-48.5 dBc) and gave -50.7 dBc at fast, -40 C. Not kept.
2. A diode of w 2u, l 3u over five segments gave -50.8 dBc at slow, 105 C with the sinks 33 mV and
   the CSC 40 mV inside their regions, and -53.6 dBc at fast, 105 C. Not kept.
3. Sink units of w 6u, 8u and 12u with the bias unchanged gave -47.8, -53.7 and -59.7 dBc at slow,
   105 C. The margins show why VCM alone cannot close it: at slow, 105 C the drop must lie between
   1.88 V (CSC within 30 mV of triode) and 1.99 V (sinks 30 mV inside saturation), a 0.11 V window.
4. Sink units of w 8u with a diode of w 2u, l 4u over four rppd segments (74 kOhm). The drop rose
   by 0.09 V from -40 to 105 C at typical (1.832 to 1.921 V), VCM at slow, 105 C rose by 48 mV,
   and 2 Vpp read -56.9 dBc at worst and -58.2 dBc at slow, 105 C (extracted gm_cell). The full
   run of ``.ci/run`` then failed the pre-study rows at fast, 105 C: with 0.09 V less drop the
   VSC overdrive fell to 1.29 V, the VSC pair's a3 changed sign at 0.30 V, on its Vds_v of 0.29 V
   (prestudy_vsc_a3_sign -1, prestudy_sign_change_margin 0.75 against 1.15). Not kept.

The sink units of w 8u (attempt 3) are kept with the VCM reference unchanged. The sink width
leaves their flicker current unchanged (it goes as the current over the square of the length).
The VCM drift is a real cause of the loss at slow, 105 C, but the VSC's a3 sign change at fast,
105 C needs the drop that the drift gives there, so the margin comes from the sinks alone.

The margins after the change are in the table that ``make margins`` writes below. At 2 Vpp the
sinks of GI keep 51 mV at slow, 105 C, and the VSC boosters of GIN and GFB come nearest there.
Every other point is as before the change.

.. margins begin

``make margins`` ran the hd3 bench on the schematic filter, low range, 10 kHz, at 2 and 3 Vpp
nominal drive, at every corner and both temperature ends (1 minutes), and saved Vds less Vdsat of
every MOS device but the bank switches over the last period. The margin is Vdsat less Vds for a
device in triode at the operating point and Vds less Vdsat for the others, so a negative margin
means the device left its region. The table below gives the 3 devices with the smallest margin at
each point, both sides and every unit of a device taken together (xgi.xmco is the controlled sink
units of GI).

.. list-table:: Smallest device margins at the output peaks
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Output (Vpp)
     - Device group
     - Quiescent margin (mV)
     - Worst margin (mV)
     - Time outside (%)
   * - tt
     - -40
     - 2.03
     - xgin.xmc
     - 242
     - -42
     - 18
   * - tt
     - -40
     - 2.03
     - xgfb.xmc
     - 242
     - -41
     - 18
   * - tt
     - -40
     - 2.03
     - xgin.xmf
     - 372
     - 62
     - 0
   * - tt
     - 105
     - 2.03
     - xgin.xmc
     - 354
     - 77
     - 0
   * - tt
     - 105
     - 2.03
     - xgfb.xmc
     - 354
     - 77
     - 0
   * - tt
     - 105
     - 2.03
     - xgin.xmbv
     - 153
     - 106
     - 0
   * - slow
     - -40
     - 2.03
     - xgin.xmc
     - 249
     - -34
     - 16
   * - slow
     - -40
     - 2.03
     - xgfb.xmc
     - 249
     - -32
     - 16
   * - slow
     - -40
     - 2.03
     - xgin.xmbv
     - 52
     - 1
     - 0
   * - slow
     - 105
     - 2.02
     - xgin.xmbv
     - 85
     - 37
     - 0
   * - slow
     - 105
     - 2.02
     - xgfb.xmbv
     - 85
     - 38
     - 0
   * - slow
     - 105
     - 2.02
     - xgi.xmco
     - 556
     - 51
     - 0
   * - fast
     - -40
     - 2.03
     - xgin.xmc
     - 235
     - -52
     - 20
   * - fast
     - -40
     - 2.03
     - xgfb.xmc
     - 235
     - -51
     - 20
   * - fast
     - -40
     - 2.03
     - xgin.xmf
     - 389
     - 77
     - 0
   * - fast
     - 105
     - 2.03
     - xgin.xmc
     - 336
     - 58
     - 0
   * - fast
     - 105
     - 2.03
     - xgfb.xmc
     - 336
     - 58
     - 0
   * - fast
     - 105
     - 2.03
     - xgin.xmbv
     - 213
     - 167
     - 0
   * - tt
     - -40
     - 3.03
     - xgfb.xmc
     - 242
     - -172
     - 31
   * - tt
     - -40
     - 3.03
     - xgin.xmc
     - 242
     - -171
     - 31
   * - tt
     - -40
     - 3.03
     - xgfb.xmf
     - 371
     - -121
     - 20
   * - tt
     - 105
     - 3.04
     - xgin.xmc
     - 354
     - -51
     - 17
   * - tt
     - 105
     - 3.04
     - xgfb.xmc
     - 354
     - -49
     - 16
   * - tt
     - 105
     - 3.04
     - xgin.xmbv
     - 153
     - 86
     - 0
   * - slow
     - -40
     - 3.03
     - xgin.xmc
     - 249
     - -174
     - 30
   * - slow
     - -40
     - 3.03
     - xgfb.xmc
     - 249
     - -171
     - 30
   * - slow
     - -40
     - 3.03
     - xgfb.xmf
     - 355
     - -111
     - 22
   * - slow
     - 105
     - 2.86
     - xgi.xmco
     - 556
     - -138
     - 23
   * - slow
     - 105
     - 2.86
     - xgi.xmfo
     - 562
     - -113
     - 23
   * - slow
     - 105
     - 2.86
     - xgin.xmc
     - 369
     - -33
     - 13
   * - fast
     - -40
     - 3.03
     - xgfb.xmc
     - 235
     - -163
     - 32
   * - fast
     - -40
     - 3.03
     - xgin.xmc
     - 235
     - -161
     - 32
   * - fast
     - -40
     - 3.03
     - xgfb.xmf
     - 389
     - -128
     - 19
   * - fast
     - 105
     - 3.05
     - xgin.xmc
     - 336
     - -71
     - 20
   * - fast
     - 105
     - 3.05
     - xgfb.xmc
     - 336
     - -69
     - 20
   * - fast
     - 105
     - 3.05
     - xgfb.xmv
     - 587
     - 136
     - 0


.. margins end

The table below gives the filter's HD3 before and after the change at every corner and
temperature end, from ``signoff sim signoff/railquietfilter.toml hd3 --samples 0`` on the design
before (dbbc16e with the present hd3 bench) and after, with the common modes at 2 Vpp after the
change. The hd3 bench was shortened to 300 us at the same time, and at typical its figure moved
by 0.001 dB (section 8).

.. list-table:: Filter HD3 before and after the change, extracted gm_cell, low range, 10 kHz
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - 1 Vpp, before / after (dBc)
     - 2 Vpp, before / after (dBc)
     - 3 Vpp, before / after (dBc)
     - X and Y at 2 Vpp (V)
     - Outputs at 2 Vpp (V)
   * - tt
     - -40
     - -78.4 / -78.4
     - -58.6 / -58.7
     - -37.7 / -37.8
     - 1.484
     - 2.340
   * - tt
     - 27
     - -80.9 / -80.9
     - -62.9 / -63.0
     - -46.0 / -46.1
     - 1.395
     - 2.200
   * - tt
     - 105
     - -82.2 / -82.7
     - -65.6 / -66.1
     - -50.5 / -51.7
     - 1.299
     - 2.029
   * - slow
     - -40
     - -75.1 / -75.1
     - -57.3 / -57.3
     - -37.4 / -37.6
     - 1.107
     - 2.020
   * - slow
     - 105
     - -66.1 / -76.3
     - -39.2 / -53.6
     - -24.5 / -28.5
     - 0.918
     - 1.703
   * - fast
     - -40
     - -77.5 / -77.4
     - -57.5 / -57.5
     - -37.0 / -37.1
     - 1.857
     - 2.658
   * - fast
     - 105
     - -80.7 / -80.7
     - -64.1 / -64.1
     - -49.5 / -49.6
     - 1.678
     - 2.353

2 Vpp now holds at every corner and both temperature ends, with 3.6 dB to the -50 dBc row at
slow, 105 C and 7.3 dB or more elsewhere (slow, -40 C, the CSC of GIN and GFB 34 mV out of triode
at the peaks). At slow, 105 C the VSC boosters of GIN and GFB (xgin.xmbv, 37 mV) and the sinks of
GI (51 mV) are now the devices nearest their edge. 1 Vpp there moved from -66.1 to -76.3 dBc. 3 Vpp
reads -51.7 to -28.5 dBc and is still worst at slow, 105 C, where the sinks leave saturation
again. The usable swing is therefore 2 Vpp at every corner and temperature end.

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
estimate at slow, -64.1 dBc, leaves 18 dB to the limit. This distribution is of the design before
the sinks went to w 8u (section 7, hot, slow corner), and ``make mismatch`` was not re-run on the
present design. CI's 10 samples at each corner cover the present one.

8. CI cost
==========

``.ci/run`` on a clean clone of the landed sources with an empty HOME, beside the shared folder
and alone on this 8-core machine, took 1,027 s of wall time (17 minutes 7 seconds) and 116.2
CPU-minutes of user time, against 1,715 to 2,790 s and 204 to 337 CPU-minutes for the tree at
dbbc16e on two hosts. The table below gives the minutes of simulation by bench from its run
folders (``../shared/tools/bench_minutes.py build/signoff/railquietfilter``), an estimate from
file times in which runs that shared the cores count their whole wall time, beside the figures of
the review's run at dbbc16e. The minutes add up to more than the CPU time, since eight runs share
the cores.

.. list-table:: Minutes of simulation by bench in one clean run of .ci/run
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
     - Runs and minutes at dbbc16e
   * - hd3
     - 57
     - 29.5
     - 45, 114
   * - startup
     - 6
     - 17.4
     - 6, 25
   * - model
     - 3
     - 11.3
     - 3 and 5 samples, 35
   * - fault bank_wiring: model
     - 3
     - 9.9
     - 3, 16
   * - fault small_cmfb_compensation: cmfb
     - 6
     - 6.7
     - 6, 31
   * - supply
     - 46
     - 5.7
     - 5
   * - ac
     - 58
     - 5.5
     - 5
   * - cmfb
     - 6
     - 3.2
     - 6, 22
   * - cell
     - 22
     - 2.6
     - 25, 37
   * - prestudy
     - 6
     - 2.3
     - under 3
   * - hd3_csc
     - 1
     - 2.3
     - 5
   * - trim
     - 1
     - 2.1
     - under 3
   * - power
     - 2
     - 1.2
     - under 3
   * - vds_loop
     - 3
     - 1.1
     - 3, 12
   * - noise
     - 4
     - 0.4
     - under 3
   * - total
     - 224
     - 101.2
     - 313

The cost came down by four levers, none of which drops a row with a limit, a corner, a temperature
end or a sample. Newton now reaches every operating point (section 3), which took 1 to 3 minutes
of transient stepping off each run of the cell, cmfb, startup, hd3_csc and vds_loop benches. The
hd3 bench runs 300 us with only its outputs and common modes saved (0.2 us steps, two periods
after 100 us of settling), where it ran 800 us with every node saved. On the same circuit at
typical its HD3 moved by 0.001 dB (-78.517 to -78.518 dBc), a tenth of its margin being 3.3 dB,
and one run took 17 s against 79 s. The startup bench runs 280, 130 and 130 us in place of 500,
200 and 200 us, and the cmfb step 25 us in place of 60 us, with figures unchanged to the printed
digit at typical. The model's figures without a limit, with five mismatch samples of the whole
model bench, moved to ``make model-figures``. The hd3 rows grew from 45 to 57 runs, as 2 Vpp and
3 Vpp now run at both temperature ends of every corner, and still cost a quarter of the minutes
they did. On a 2-core machine the same CPU time gives about an hour of wall time, inside CI's
120 minutes with room for the tuned benches.


9. Tuned-mode logic blocks
==========================

tune_ctrl divides TCLK by 8 into PH1, PH2, CHOP, BLANK and EN, and level_up brings each of them
to AVDD as a complementary pair. Each level_up output is one inversion of the latch node that
its input pair pulls down first, so OUT and OUTB overlap high at every edge and are never both
low. clk_watch charges a 26 um square cap_cmim with a tenth of a VBP unit (0.5 uA) and resets it with
each PH1, and its HOLD reaches tune_ctrl as CLKLOST through level_down, whose AVDD-level input
drives only hv NMOS gates.

The figures below are from ``signoff sim signoff/railquietfilter.toml tune_logic`` on the
schematic of every block, at each corner and at both temperature ends (``--at temp=-40,105``),
with the controller's RTL in d_cosim. Gaps and delays are taken at half of AVDD on the 300 fF
loads, and the trip time from the fall of the last PH1 before TCLK stops. The bench stops TCLK
with PH1 low; a stop with PH1 high never trips clk_watch (section 3, "clk_watch with TCLK stopped
while PH1 is high"). No run log holds a d_cosim warning of mismatched port counts.

.. list-table:: tune_logic at each corner and temperature end, schematic
   :header-rows: 1

   * - Corner
     - PH1 to PH2 (ns)
     - PH2 to PH1 (ns)
     - level_up delay (ns)
     - HOLD trip (us)
     - HOLD release (ns)
     - static AVDD current (nA)
     - running AVDD current (uA)
   * - tt, 27 C
     - 123.2
     - 122.5
     - 2.02
     - 2.72
     - 15.9
     - 0.010
     - 8.86
   * - tt, -40 C
     - 123.9
     - 122.9
     - 1.72
     - 2.68
     - 13.3
     - 0.001
     - 8.85
   * - tt, 105 C
     - 123.2
     - 123.1
     - 2.41
     - 2.75
     - 19.4
     - 0.84
     - 8.90
   * - slow, -40 C
     - 123.8
     - 123.3
     - 2.38
     - 2.79
     - 16.6
     - 0.000
     - 8.01
   * - slow, 105 C
     - 122.8
     - 122.2
     - 3.21
     - 2.83
     - 24.0
     - 0.22
     - 8.05
   * - fast, -40 C
     - 123.6
     - 123.7
     - 1.38
     - 2.54
     - 11.1
     - 0.045
     - 9.73
   * - fast, 105 C
     - 123.6
     - 123.7
     - 1.94
     - 2.63
     - 16.0
     - 3.84
     - 9.81

In every run the PH1 period is 999.3 to 1001 ns, the CHOP period 1999 to 2000 ns and BLANK
374.3 to 377.6 ns after each CHOP edge, within the 1 ns step of the transient. HOLD stays below
50 uV while PH1 runs. The running current is almost all the charging of the 300 fF loads, and
clk_watch alone draws 0.53 to 0.57 uA while PH1 runs and 0.81 to 1.81 uA on average over the
9 us after TCLK stops, which holds its threshold crossing. The running current of the five
shifters is above the 5 uA of the power budget (architecture, section 11) because every output
is loaded with 300 fF here. The gates of tune_sc, tune_amp and vt_ref will set the real load.

READY needs 512 periods, which the Icarus self-check (``make logic``) counts exactly, together
with the phases, the clears by PD_N, PGOOD and CLKLOST and the unknown outputs after reset. In
ngspice the deck's variant ``--at ready_count=8`` runs a build with an 8-period count, in which
READY falls 2.38 ns (tt, slow) and 2.40 ns (fast) after CLKLOST rises, and rises again after
the restart.

10. Tuned mode
==============

10.1 As built
-------------

The tuned mode is built at transistor level as architecture section 11 plans it, and its analog
part sits in tune_core (cells/tune_core.spice): the master (a fifth drawn gm_cell on the filter's
lines, its gate lines cut by tune_gate in the static mode), a third cmfb_dda on the node pair M,
vt_ref, tune_sc, tune_amp, clk_watch, five level_up and one level_down. tune_ctrl
(rtl/tune_ctrl.sv) runs as its RTL in d_cosim with Icarus. In the tuned mode VTUNE sets the
replica's reference current through a degenerated PMOS into VBNC, in place of the trim base and
legs. PD_N and PGOOD are tied inactive at the top level until the power-down block exists.

The block benches give the figures below, each on the schematic at every corner and both
temperature ends (section 3 holds the failures met on the way, section 9 the logic blocks).

.. list-table:: Tuned-mode blocks, block benches, schematic
   :header-rows: 1

   * - Block
     - Bench
     - Figure, worst over the corners and ends
   * - tune_sc
     - tune_blocks_sc
     - switches at most 1.48 kOhm, C_R 4.70 to 5.74 pF (5.22 pF at tt), 15 to 27 time constants
       in a 375 ns phase, charge error at most 0.36 %, no output left floating
   * - vt_ref
     - tune_blocks_vt
     - VT 275 to 333 mV, VT at the end of PH1 within 0.098 mV of its value in the master's window,
       common mode within 18.5 mV of VCM, 18.5 to 19.5 uA
   * - tune_amp
     - tune_blocks_amp
     - gm/C_INT 1.15e5 to 1.80e5 per second, ripple filter 49.8 dB down at 500 kHz and 62.2 dB at
       1 MHz, offset at most 0.054 mV, DC gain at least 60.1 dB, VTUNE held to 0.30 mV in 1 ms at
       fast, 105 C, 9.3 to 9.5 uA
   * - vds_replica, tuned input
     - tune_blocks_replica
     - 4.03 uA at VTUNE = AVDD - 1.9 V at tt (committed code 4.0 uA), 5.0 uA/V, 0.37 to 0.55
       and 1.38 to 2.07 times 4.0 uA at VTUNE 0.5 V above and below that point
   * - level_up, level_down, clk_watch, tune_ctrl
     - tune_logic
     - section 9: phases one TCLK apart, level_up within 3.21 ns, HOLD 2.54 to 2.83 us after the
       last PH1 when TCLK stops with PH1 low (never with PH1 high), READY 2.4 ns after CLKLOST

From these figures the loop was sized on paper: the master's charge against C_R makes the
differential voltage of M move 3 mV for 1 % of G, M's own pole lies near 160 kHz (10.1 pF a side
against the switched C_R), and tune_amp with its ripple filter gives a unity gain near 5 kHz with
about 65 degrees of margin. These are estimates from the block figures, not a loop run.

The tuned range misses at 105 C (section 3, "tuned current range"): 1.54 times 4.0 uA at tt and
1.38 at slow with VTUNE 0.5 V below the centre, against the 1.6 planned. tune_amp's integrator
reaches 0.6 V below the centre, which covers 1.41 times at slow, 105 C only if the cells' G
follows the current in proportion. This is not run yet.

10.2 Static mode with the tuned blocks
--------------------------------------

Every specification row is taken in the static mode. The static benches run
benches/static_top.spice, which benches/static_top.py writes from the top level and the filter
core: the controller stands in its reset state behind the cells' 1 kOhm drive, and tune_core
stands as a stub with its port levels (EN low, VTUNE resting near AVDD, CLKLOST low) and its
estimated loads on VCM and the lines, under tune_core's own name, so that the static benches run
the real filter_core and a patch to it reaches them. Two measurements set this:

- ivlng runs Icarus once in an ngspice process. A second analysis in the same run (the ac
  bench's op and ac, say) prints a d_cosim warning of mismatched input and output counts, and
  the controller's outputs are then undefined.
- tune_core's 330 devices made a static run 1.85 times slower (a 40 us hd3 transient at tt took
  3.4 s of analysis against 1.86 s without them), which would have taken CI from about 116 to
  about 215 CPU-minutes.

With the controller in d_cosim the mixed operating point of the whole top level does not
converge by Newton: gmin stepping completes instead and stops with every CSC pair off (S of each
cell near 1.62 V at tt, against 2.94 V in the working state), and the three-tone cutoffs of that
state read 42.71 and 168.60 kHz. With the controller as its reset levels the same netlist
converges by Newton to the working state, and a supply ramp reaches it too. The tuned benches
therefore hold each filter cell's CSC nodes (S, T, both drains, both cascode gates and the
booster source line) at their working levels at time zero with ``.ic``
(benches/tuned_ic.spice), as the nodesets do in the static benches.

tune_amp has no preset on VCM (section 3, "Integrator preset on VCM"). The static top level
stands for the whole one: the
tuned_method transient at tt (three tones a range) gave 49.707 and 198.511 kHz on the static top
and 49.700 and 198.484 kHz on the whole top with tune_core and the controller at its reset
levels, -0.014 % in both ranges, and passband gains within 0.00001 (plain ngspice runs of the
bench's run.sp with the top swapped, outside signoff). With the static top the static figures at tt are
unchanged: cutoffs 49.697 and 198.718 kHz (49.699 and 198.73 before), passband -0.0512 dB,
cmfb_pm 61.557 degrees, vds_loop_pm 63.53 and vds_loop_step_pm 67.29 degrees (signoff sim at tt
on 8367c2f, schematic of the static blocks, extracted gm_cell).

The tuned_method bench takes the tuned bench's cutoff from three tones in transient (12.5, 50
and 62.5 kHz in the low range, 50, 200 and 250 kHz in the high range, an 80 us window each, the
inverse squared gain fitted as a quadratic in the squared frequency) in the static mode and
compares it with the ac cutoff of the same run: +0.020 % in the low range and -0.103 % in the
high range at tt (rows tuned_method_low and tuned_method_high, at most 0.3 %).

10.3 Cost of a tuned transient
------------------------------

A tuned transient of the whole top level costs far more than architecture section 11 assumed
(6 to 9 CPU-minutes a simulated millisecond, 0.4 to 0.5 CPU-seconds a microsecond). Measured on
this design at tt, with one ngspice thread:

- A 20 us run from power-up took 440 s for 17,074 accepted time points, 7.3 ms of device
  evaluation an iteration, against 4.8 ms in the static filter.
- Points gather after the TCLK edges that switch a phase: about 110 to 230 points in each
  125 ns slot where PH1 or PH2 rises (the charge moving between C_R, vt_ref and M), and about 40
  in a quiet slot (the TCLK edges themselves and the digital event).
- ngspice lowers trtol to 1 when XSPICE devices are present. ``.options xtrtol=7`` (its usual
  value) halved the points, and slower clock and bridge edges changed nothing.
- With xtrtol=7 a run from the static operating point advanced 23 to 40 CPU-seconds a simulated
  microsecond.

At that rate the tuned bench (220 us at each of seven points) takes about 1.5 to 2.5 CPU-hours a
point, the lock bench (640 us) 4 to 7 hours, and the whole plan of section 11 several CPU-days.
CI therefore runs none of the tuned transients, and ``make tuned`` (benches/tuned_record.py) and
``make tuned-start`` (benches/tuned_start.py) hold them outside CI. Neither was run in this
landing, so benches/tuned_start.spice still holds one placeholder start value, and every tuned
row stands on signoff/pending with this reason.

10.4 First runs of the loop
---------------------------

One lock run was made at tt, outside CI: the tuned_lock deck (power-up over 10 us with TUNE high,
the controller out of reset at 12 us, a 50 kHz tone of 0.2 Vpp) cut to 90 us and run as a plain
ngspice run of its run.sp, with VTUNE, M, EN, S of a filter cell and of the master, Vds_v, VCM
and the AVDD current saved. It took 2,965 s of analysis for 65,196 time points. The table gives
its levels.

.. list-table:: First lock run, tt, schematic blocks with the extracted gm_cell
   :header-rows: 1

   * - Time (us)
     - VTUNE (V)
     - M, differential (mV)
     - Vds_v (mV)
     - VCM (V)
   * - 12, EN rises
     - 2.294
     - 0
     - 308
     - 1.829
   * - 15
     - 2.385
     - -14
     - 26
     - 1.317
   * - 30
     - 2.491
     - -270
     - 11
     - 1.486
   * - 50
     - 2.147
     - -257
     - 69
     - 1.283
   * - 70
     - 1.788
     - -189
     - 171
     - 1.655
   * - 89
     - 1.564
     - -126
     - 249
     - 1.340

The loop acts in the right sense: M goes negative while the master's charge falls short of
C_R's, and the integrator drives VTUNE down at about 17 mV/us, so that Vds_v climbs back towards
the 310 mV of lock. It has not locked by 90 us, and two faults show, both open on
signoff/pending:

- Without a preset the integrator rests near AVDD - 1 V, where the tuned current is nearly zero,
  so when EN rises Vds_v falls from 308 to 11 mV and the filter stops until the loop has slewed.
  The loop needs a start point near lock that does not load VCM.
- The dummy pair sits on VCM and takes the master's common-mode current while BLANK or HOLD parks
  it. With the master's G near zero that current is large, and VCM swung between 1.28 and 1.85 V.

The run's tone windows (20 us each) read natural frequencies of 10 to 59 kHz, because the filter
was not settled in any of them.

One short tuned run was made. benches/tuned_power.sp (``signoff sim ... tuned_power --corner
tt``, 8 us of the whole top level with TUNE high from the start and the controller leaving reset at
0.3 us) read 577.7 uA from AVDD, 1.906 mW, averaged over four f_SC periods from 4 us, with EN at
3.2997 V. That is below the static mode's 1.98 mW although tune_core adds its currents, and it was
taken before the loop had settled, so it is recorded and not yet explained, and no row is set on
it.

The clean CI run of this landing (R6, ``.ci/run`` on a fresh clone with an empty HOME, while one
tuned run shared the machine) took 1,111 s and 114.4 CPU-minutes of user time, with the static
benches on the static top level and no tuned transient.

.. tuned record begin

``make tuned`` has not been run.

.. tuned record end
