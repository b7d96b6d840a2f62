.. ==========================================================================
.. design_review.rst  faults found in the plan, their fixes and their tests
.. ==========================================================================

==========================================
railquietfilter design review findings
==========================================

1. Findings
===========

The plan was read against the specification before the first circuit, and each fault below was
worked through a concrete case at the corner where it bites. The table gives the failing case, its
severity, the fix that the design carries and the test or run that covers it. Findings R1 to R10
come from the first round, and D1 from a second reading of the operating point. Their figures are
estimates worked from the plan, not simulation results. Findings T1 to T10 come from a review of
the filter at typical, of its first corner runs and of the model's fit, and their figures are simulation results.
Findings R16 to R19 come from a review of the measured design at dbbc16e, and U1 to U4 were met
while mending them. Their figures are simulation results too. Findings R11 to R15 come from the
review of the tuned mode's plan, and their fixes are built, but the tuned transients that cover
them at the filter level have not run (design notes section 10.3), so each names the block bench
that covers its part so far.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - One cascode on a drain shared by both pairs lets the CSC's Vds ride on its common source,
       which moves with the square of the input. The CSC's a3 then takes the VSC's sign, and the
       cell gains only about 4.5 dB over a CSC-only cell.
     - Separate drains and regulated cascodes for the two pairs. The CSC drains are held at the
       common source minus a trimmed rppd drop.
     - prestudy bench (a3 of each whole pair at every corner and both temperature ends, and the
       CSC with fixed drains for contrast), cell bench, hd3_csc row
   * - R2
     - high
     - A plain common-gate cascode leaves about 4 kOhm at the triode drain. The drain then moves
       by 13 mV at full swing, which sets the cell's HD3 near -45 to -53 dBc in both filters.
     - One NMOS booster per drain regulates the cascode, so the drain moves by less than 1 kOhm
       times the signal current up to 100 kHz.
     - cell bench against its ideal-drain twin, vds_loop_pm row, hd3 row
   * - R3
     - high
     - With the VSC sources on AVDD every cell passes common mode, so the loop X to Y to X is
       regenerative. It has a right-half-plane pole near 2 MHz, and a CMFB with little range can
       latch X high and Y low at power-up.
     - A feedforward copy of the VSC pair is mirrored into both sinks and cancels the VSC's
       common-mode gm. About 1 pF grounded per side on X and Y, and each CMFB controls at least
       35% of its sinks.
     - cmfb_pm row, common-mode step as project figures, startup bench from both wrong states
   * - R4
     - high
     - At Vds_v = 0.5 V the VSC sits at Vds/Vov = 0.40, where its a3 changes sign, and over corners
       and trim codes the ratio spans 0.26 to 0.74, so the VSC can take the CSC's sign at slow and
       cold.
     - Vds_v = 0.30 V at the nominal code, chosen from the pre-study. At each corner's own VCM the
       sign change lies at 0.49 to 0.64 V, at least 1.22 times the largest Vds_v (finding T2).
     - prestudy rows (a3 signs, sign-change margin) at every corner and both temperature ends,
       hd3 row at every corner, crossing runs
   * - R5
     - high
     - Fixed sink parts copied only from a VSC-type replica leave the CMFB to carry the CSC's
       share. At ff and -40 C the fixed part exceeds the cell current and the CMFB rails.
     - The fixed sink parts come from the cell's own feedforward pair and from a copy of the CSC
       tail. The CMFB keeps at least 35% of each sink.
     - cutoff spread rows at both temperature ends, crossing runs
   * - R6
     - medium
     - With a fixed tail and a floating CSC Vds the tail keeps only 0.11 to 0.19 V at fast, 105 C
       and the lowest code, and G follows the trim at only 0.76 of the Vds step.
     - Both Vds references come from one trimmed current and one rppd unit, the CSC's held by its
       boosters.
     - trim bench (G and cutoff at each code), crossing run at fast, hot, lowest code, input
       common mode 0.1 V high
   * - R7
     - medium
     - The HD3 budget did not close: a -60 dBc target over a -54 dBc CSC-only filter is exactly the
       6 dB limit.
     - Cell residual -68 dBc, drain motion -70 dBc, buffer -85 dBc, CMFB and bias -80 dBc, typical
       target -62 dBc.
     - cell bench, hd3 and hd3_csc rows
   * - R8
     - medium
     - Flicker noise of the cascodes and sinks alone approaches the noise limit between 1 and
       50 kHz.
     - Cascodes at L of at least 4 um, long or degenerated sinks, large booster devices.
     - noise row at slow, 105 C
   * - R9
     - medium
     - A model whose C1 and C2 come from the banks alone misses about 0.22 pF at X, so its
       high-range cutoff is 5.5% off.
     - C1 and C2 are fitted from ac runs of each integrator node with every block that loads it,
       and each cell's lag from its own ac run, which the node runs alone did not hold.
     - model_cutoff row at every corner, both ranges, planted fault bank_wiring
   * - R10
     - medium
     - An input common mode 0.1 V off VCM moved G by about 6% through the floating CSC Vds, which
       put the passband gain at its +0.5 dB limit.
     - With both Vds held, G no longer follows the common source.
     - passband_gain row, crossing run at input common mode plus and minus 0.1 V
   * - D1
     - high
     - With a constant tail current and a fixed Vds_c, the CSC's overdrive must grow as mobility
       falls. At slow, 3.0 V and 105 C the common source S then reaches about 2.95 V, and with the
       input common mode 0.1 V high the tail leaves saturation and the cancellation is lost.
     - The tail is mirrored from a replica triode device with its gate on VCM and its drain held
       at the trimmed Vds_v. The tail current then falls with mobility, so the CSC's overdrive no
       longer grows with temperature, and the tail follows the trim.
     - cell bench rows cell_s_headroom, cell_csc_current_bias and cell_hd3 at every corner and
       both temperature ends, with the input common mode on VCM and 0.1 V high
   * - T1
     - high
     - The noise at slow, 105 C was 234 uVrms against 150. About 60% came from the VSC drain
       regulation, whose load noise the booster turns into drain motion and the triode channel
       conductance, about three times gm, into output current.
     - Booster loads on a line of their own in strong inversion, boosters four times wider at twice
       the current, sinks at l 16u, G and C scaled by 1.5. 120 uVrms.
     - noise row, noise share rows at slow, 105 C
   * - T2
     - high
     - The pre-study put the VSC's a3 sign change at 0.24 V at slow, 105 C, below Vds_v.
     - The pre-study had held Vsg at 1.9 V. It now takes VCM from the bias block, whose diode drop
       grows with temperature, and the margin is at least 1.22.
     - prestudy rows at every corner and both temperature ends
   * - T3
     - medium
     - The first trim step was 4.75% against 4%, with equal binary legs on a base.
     - Code 3 committed, which gives a 12.3% span both ways. Steps of at most 4% with that span
       need steps of 3.85 to 4.0% at every code, which additive legs cannot give.
     - trim rows, step row on the pending list
   * - T4
     - medium
     - The high range sat at 189 kHz with the low range at 50 kHz, because the node capacitance
       does not switch with RANGE.
     - The fixed bank unit is smaller than a switched unit by the node capacitance. 49.9 and
       200.5 kHz at typical.
     - cutoff_low and cutoff_high rows
   * - T5
     - medium
     - Every filter bench found its operating point only by ngspice's transient fallback, which
       can land on the latched common-mode state.
     - Generated nodesets on every node, from which Newton converges in the ac and noise benches.
       The small-signal benches print their operating point.
     - op rows of the ac, supply, noise, cmfb and vds_loop benches at every corner
   * - T6
     - low
     - The worst supply rejection of 20 samples was 47.4 dB against the 50 dB stretch row.
     - The path is a common-mode to differential conversion at X by cell mismatch, carried to Y
       by GI. Not improved, as it needs the same area as the offset.
     - supply_rejection rows
   * - T7
     - high
     - The wider boosters of the noise repair cut the VSC and follower loop margins to about 30
       degrees.
     - Booster pole capacitors scaled with the booster gm.
     - vds_loop_pm row
   * - T8
     - high
     - The larger sinks loaded the CMFB outputs and cut the X loop to 51 degrees at typical.
     - Two controlled units per side, larger grounded caps on X and Y, larger CMFB compensation.
     - cmfb_pm row, planted fault small_cmfb_compensation
   * - T9
     - medium
     - The drawn cell's units, half as wide as the schematic devices, raised G by 2.1 to 2.4%
       against the ideal-drain twin.
     - The schematic and the twin carry the units.
     - cell_g_error row of signoff/gm_cell.toml on the extracted cell
   * - T10
     - medium
     - The model's node fits put C1/C2 at 0.69 in the high range against 0.54 in the low range,
       and the high range peaked by 0.49 dB at 95 kHz at typical, which is not a Butterworth
       response. The X capacitance that does not switch and the cells' 41 ns lag raise Q.
     - Both banks resized on the node fits, C1/C2 near 0.48 in the high range. Below 0.03 dB of
       peaking in both ranges at every corner.
     - passband_peaking row at both temperature ends of every corner, model_cutoff row
   * - R11
     - high
     - Chopping the master reverses its current at every CHOP edge, and with the cell's 41 ns lag
       the loop would settle with G 8.9 % high.
     - tune_ctrl holds BLANK for the 3 TCLK periods after each CHOP edge, and tune_sc parks the
       master on a dummy pair at VCM meanwhile, make-before-break. C_R is sized for the 5/8 duty.
     - tune_logic bench: BLANK 374 to 378 ns after each CHOP edge at every corner and both ends;
       tune_blocks_sc: no output left floating (worst overlap 0.38 ns). The tuned cutoff over
       the corners is not run (pending tuned_cutoff).
   * - R12
     - high
     - Minimum hv transmission gates around an 8.3 pF C_R settle to only 2.7 to 3.3 time
       constants in a 375 ns phase.
     - C_R of 5.22 pF, NMOS-led gates of at most 1.48 kOhm with half-size dummies, and vt_ref's
       class-AB followers (no loop to ring) that settle VT within 0.098 mV by the end of PH1.
     - tune_blocks_sc (15 to 27 time constants, charge error at most 0.36 %) and tune_blocks_vt
       at every corner and both ends, schematic. The tuned bench at slow is not run.
   * - R13
     - high
     - With TCLK stopped and TUNE high the master keeps feeding M and VTUNE runs to the end of its
       range, while tune_ctrl cannot notice.
     - clk_watch trips HOLD 2.54 to 2.83 us after the last PH1, but only when TCLK stops with PH1
       low; HOLD parks the master and opens tune_amp's input and the path from C_INT into the
       ripple filter, and READY is gated by the raw CLKLOST.
     - tune_logic, which stops TCLK with PH1 low (trip time, READY 2.4 ns after CLKLOST with the
       8-period build), and tune_blocks_amp (VTUNE held to 0.30 mV in 1 ms at fast, 105 C). A
       stop with PH1 high fails: PH1 holds clk_watch's ramp reset, HOLD never trips, the master
       keeps feeding M and READY stays high. tuned_clock_stop is not run (pending tuned_clock_stop).
   * - R14
     - high
     - PD and an AVDD ramp never reached tune_ctrl, so READY could stay high while the analog part
       is unbiased.
     - tune_ctrl takes PD_N and PGOOD through synchronisers as a synchronous clear. The pins wait
       for the power-down block and are tied inactive at the top level.
     - make logic (Icarus self-check of the clear). The power-down part is not built (pending
       power_down).
   * - R15
     - high
     - Tuned transients step at TCLK's edges, and 5 to 6 ms a corner would add 1.5 to 3
       CPU-hours to CI.
     - Measured far worse: 23 to 40 CPU-seconds a simulated microsecond. CI runs no tuned
       transient, the static benches run a static top level without tune_core so that CI keeps
       its budget, and ``make tuned`` and ``make tuned-start`` hold the long runs.
     - Design notes section 10.3 (measured cost) and CI's time in section 8
   * - R16
     - high
     - 2 Vpp gave -39.2 dBc at slow, 105 C (3 Vpp -24.5 dBc) against -57.3 dBc at slow, -40 C. VCM,
       with X and Y, fell to 0.918 V there, because its diode ran far above its temperature-
       independent density (AVDD less VCM rose by 0.19 V from -40 to 105 C). The controlled sinks
       and feedforward copies of GI left saturation at the troughs of Y by 59 and 43 mV. The 2 Vpp
       row ran each corner at its own temperature only.
     - Sink units at w 8u (Vdsat 0.12 V lower, flicker current unchanged). A VCM diode with half
       the drift gave more margin but moved the VSC's a3 sign change onto Vds_v at fast, 105 C,
       so the VCM reference stays, and its comment now gives its real drift.
     - hd3_2vpp and hd3_2vpp_temperature_ends rows, ``make margins`` (design notes section 7)
   * - R17
     - high
     - The replica loop's margin at fast printed 427.5 degrees, a phase unwrapped past a turn by a
       right-half-plane pole of the self-biased loop, and a wrapped 390 degrees would have passed
       the row too. Its closed-loop step, once measured, overshot by 19 % at fast (49 degrees
       equivalent), because VBTAIL moved VSBV in 0.1 us while VBLD, which cancels it at DC, took 0.7
       us.
     - Margins reduced into (-180, 180] degrees and taken at every 0 dB crossing. Closed-loop step
       of the replica loop at every corner, overshoot converted to a margin. VBTAIL decoupled with
       5.4 pF so it keeps pace with VBLD: 5.4 % overshoot and 64.1 degrees at fast, no right-half-
       plane pole.
     - vds_loop_pm and vds_loop_step_pm rows, unit tests of the reduction, the crossings and the
       conversion
   * - R18
     - medium
     - The CSC-only twin kept four R_c segments when the cell went to three, so hd3_gain_over_csc
       compared filters at different Vds_c.
     - The twin's CSC booster source line is checked against the cell's line by line in ``make
       netlists``, and the twin's cutoff is printed beside the filter's as the check of equal G.
     - hd3_gain_over_csc and csc_only_cutoff rows, csc-line check of ``make netlists``
   * - R19
     - high
     - ``.ci/run`` took 204 to 337 CPU-minutes. Five benches and one mismatch sample reached their
       operating point through ngspice's transient fallback, and the hd3 transient ran 800 us with
       every node saved.
     - Nodesets generated for the cell, cmfb, hd3_csc and vds_loop benches, the hd3 bench cut to 300
       us with only its nodes saved, shorter startup and cmfb transients, the model's figures
       without limits moved to ``make model-figures``. No limited row, corner, temperature end or
       sample was dropped.
     - CI's time and the table of minutes by bench (design notes section 8)
   * - U1
     - medium
     - On a fresh clone ``make sim`` failed without the layout, and after it stopped at the first
       bench with a missed pending row, so hd3, power, startup, cmfb and model never ran.
     - ``make sim`` builds the layout and netlists, runs every main bench at typical into its own
       folder and prints a miss instead of stopping.
     - ``make sim`` on a fresh clone before each landing
   * - U2
     - high
     - Twice the sink width doubled the gate load on each CMFB output and raised the sinks' gm by
       1.4, and cmfb_pm fell to 54.7 degrees at fast, high range.
     - CMFB diode and load units at the sink unit's W/L (w 4u, l 8u): 57.2 degrees at worst.
     - cmfb_pm row, planted fault small_cmfb_compensation
   * - U3
     - medium
     - Without nodesets the CSC-only twin's operating point was its latched common-mode state, and
       the ac analysis around it read the twin's cutoff 15 % high.
     - Nodesets of the hd3_csc bench taken from both filters' working state.
     - csc_only_cutoff row
   * - U4
     - low
     - The loop gain of the cell's CSC booster (vds_loop bench) grazes 0 dB twice at typical once
       VBTAIL is decoupled, and the margin at the first crossing read 95 degrees against 66 at the
       last.
     - The margin is taken at every crossing and the worst is kept.
     - vds_loop_pm row, unit test of a loop gain with three crossings
