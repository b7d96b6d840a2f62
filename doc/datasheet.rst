.. ==========================================================================
.. datasheet.rst  railquietfilter anti-alias filter datasheet
.. ==========================================================================

===========================
railquietfilter datasheet
===========================

1. Description
==============

railquietfilter is a fully differential second-order Butterworth low-pass filter for the input of
a SAR ADC on IHP SG13G2. Its cutoff is 50 kHz or 200 kHz, selected by the RANGE pin, and a 3-bit
static trim code scales it in steps of about 4%. It runs from one analog supply of 3.0 to 3.6 V
over -40 to 105 C, draws 1.98 mW at typical, and holds its third harmonic at or below -75 dBc at
1 Vpp differential output at every corner and both temperature ends, at or below -65 dBc over
mismatch, and at or below -53 dBc at 2 Vpp, its usable swing (section 4.6). The filter has no
clock.

Each of the four transconductors is linearised by third-order cancellation between two triode
PMOS pairs in parallel, one voltage-biased with its sources on AVDD (VSC) and one current-biased
on a tail (CSC). Their mobility-reduction terms curve in opposite directions, following the paper
on third-order cancellation in triode transconductors, section 2. Every drain of both pairs is
held by a regulated cascode, so the triode Vds stays fixed while the signal swings.

The filter is a two-integrator loop of four equal gm_cell instances (GIN, GQ, GI and GFB) with
a CMFB amplifier on each integrator node pair and a PMOS source follower on each output.

::

                +-------+   X    +------+   Y    +--------+
     INP/INN -->|  GIN  |---+--->|  GI  |---+--->| buffer |--> OUTP/OUTN
                +-------+   |    +------+   |    +--------+
                     +------+-----+         |
                     |  GQ  | C1  |<--------+---- GFB (Y back to X)
                     +------+-----+         |
                  CMFB X senses X        C2, CMFB Y senses Y
     IBIAS --> bias --> VCM, buffer and CMFB biases
     TRIM[2:0] --> Vds replica --> Vds references of every gm_cell
     RANGE --> C1 and C2 banks, 4 units or 1 unit

With the transconductance G of each cell and the capacitance C1 at X and C2 at Y, the transfer
function is

.. math::

   H(s) = \frac{G^2}{s^2 C_1 C_2 + s G C_2 + G^2}, \qquad
   \omega_0 = \frac{G}{\sqrt{C_1 C_2}}, \qquad Q = \sqrt{C_1 / C_2}

so C2 = 2 C1 gives the Butterworth Q of 0.707, and equal cells give a DC gain of 1. RANGE
switches both banks between four units and one, which moves the cutoff by a factor of 4 at equal
G. The trim scales the Vds references of every cell together, and with them G and both cutoffs.
At the committed trim code and at typical, G is 7.91 uS, the half-difference of the two output
currents fitted by the model bench, and the trim bench reads 7.91 uS as well (both R1, section
4.1).
A real-number SystemVerilog model of the filter, fitted from the transistor blocks at each corner,
is provided for system simulation (section 8).

2. Pins
=======

The IP has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Pin
     - Type
     - Function
   * - AVDD
     - supply
     - analog supply, 3.0 to 3.6 V
   * - AVSS
     - ground
     - analog ground
   * - INP, INN
     - analog input
     - differential input, common mode at VCM
   * - OUTP, OUTN
     - analog output
     - differential output from the source followers, for the ADC's sampling capacitor
   * - VCM
     - analog output
     - common-mode reference for the driving stage
   * - IBIAS
     - bias input
     - 10 uA drawn out of the pin by an external current sink
   * - RANGE
     - static input, AVDD level
     - 0 for the 50 kHz range, 1 for the 200 kHz range
   * - TRIM2, TRIM1, TRIM0
     - static input, AVDD level
     - cutoff trim code, TRIM2 the most significant bit
   * - DVDD, DVSS
     - logic supply
     - 1.08 to 1.32 V, the microcontroller's core supply, for the tuned mode's controller
   * - TCLK
     - clock input, DVDD level
     - 8 MHz reference of the tuned mode
   * - RSTN
     - input, DVDD level
     - reset of the controller, low for the static mode
   * - TUNE
     - input, DVDD level
     - 1 selects the tuned mode, 0 the static mode of every figure below
   * - READY
     - output, DVDD level
     - high once 512 f_SC periods have passed in the tuned mode, low once clk_watch trips after
       TCLK stops with PH1 low. If TCLK stops while PH1 is high, PH1 holds clk_watch's ramp
       reset and READY stays high.

Every figure of this datasheet is taken in the static mode (TUNE = 0). The tuned mode is built
(railquietfilter design notes, section 10) but not yet characterised: its transients cost about
2 CPU-hours a corner, and its rows are open on the pending list. One check of it runs in CI, on
the static mode: the transient three-tone cutoff that the tuned benches use lies within +0.019 %
(low range) and -0.104 % (high range) of the ac cutoff at tt, against a 0.3 % bound.

3. Operating conditions
=======================

The IP is specified for the conditions below, and every testbench of section 4 runs within them.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - supply voltage, AVDD
     - 3.0
     - 3.3
     - 3.6
     - V
     -
   * - temperature
     - -40
     - 27
     - 105
     - C
     -
   * - bias current drawn from IBIAS
     -
     - 10
     -
     - uA
     - not characterised at other values
   * - input common mode less VCM
     - -0.1
     - 0
     - 0.1
     - V
     -
   * - differential output swing
     -
     - 1
     -
     - Vpp
     - usable swing 2 Vpp, section 4.6
   * - source resistance, each input
     -
     - 1
     -
     - kOhm
     - to an ideal source
   * - load, each output
     -
     - 2
     -
     - pF
     - behind 100 Ohm
   * - RANGE, TRIM2, TRIM1, TRIM0 levels
     - 0
     -
     - AVDD
     - V
     - static, through 1 kOhm
   * - trim code, TRIM[2:0]
     -
     - 3
     -
     -
     - committed code, 011

The filter's netlist has a second DC state, in which every CSC pair is cut off, so the third-order
cancellation is off and the cutoff lies low (railquietfilter design notes, section 10.2, gives its
levels and cutoffs at typical). It is a stable state, not a solver artefact: a filter started in
it stays there. A supply ramp does not reach it, but ngspice's operating point of the netlist
without the project's nodesets can end in it, and with the controller in co-simulation it ends
there even with them. A simulation of the netlist must therefore start from a supply ramp, or
from the nodesets of benches/nodesets.spice and, with the controller in co-simulation, the
initial conditions of benches/tuned_ic.spice as well.

4. Electrical characteristics
=============================

4.1 Conditions and runs
-----------------------

Every figure in this section is taken at trim code 3 and at the corners below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 16 18 30

   * - Corner
     - Process
     - AVDD (V)
     - Temperature (C)
     - Passives
     - Temperature ends
   * - tt
     - tt
     - 3.3
     - 27
     - typical
     - -40 and 105 where a row asks
   * - slow
     - ss
     - 3.0
     - -40
     - wcs
     - -40 and 105 where a row asks
   * - fast
     - ff
     - 3.6
     - 105
     - bcs
     - -40 and 105 where a row asks

The figures come from the runs in the table below. R1 ran on the circuits that this datasheet
describes, with the sink units at w 8u, the CMFB amplifier's diode and load units at w 4u, l 8u
and the replica's 5.4 pF on VBTAIL. R2 to R5 are runs outside CI that were made on the earlier
design, before those changes, and have not been repeated since. Their figures describe the earlier
design and are marked as such wherever they appear.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - Run
     - Command
     - Netlist
     - Verdict
   * - R1
     - ``.ci/run`` on a clean clone, which runs ``signoff run`` on signoff/railquietfilter.toml
       and on signoff/gm_cell.toml
     - filter with the extracted gm_cell, other blocks on schematic, and the drawn gm_cell,
       build/gm_cell.gds
     - SIGNOFF OPEN (filter) and SIGNOFF PASS (gm_cell)
   * - R2
     - ``make model-figures``, earlier design
     - model fitted from the blocks with the extracted gm_cell, against the same filter
     - not a sign-off
   * - R3
     - ``make mismatch``, 100 samples at slow and fast, earlier design
     - filter with the extracted gm_cell
     - not a sign-off
   * - R4
     - ``make linearity`` and ``make spectrum``, earlier design
     - model of R2, with transistor points on the extracted gm_cell
     - not a sign-off
   * - R5
     - ``make crossings``, earlier design
     - each block's shortest bench, extracted gm_cell
     - not a sign-off

In R1 the filter runs with the extracted gm_cell (C-only extraction of layout/gm_cell.tcl), and
every other block (bias, vds_replica, cmfb_dda, cap_bank, sf_buffer) runs on its schematic. The
noise bench runs the whole filter on its schematic, as the specification asks. The vds_loop bench
opens the booster loops of the schematic gm_cell core, with the drawn drain wiring added as lumped
capacitance and extracted cells as its loads. The pre-study sweeps the schematic devices alone.
The hd3_csc bench runs the CSC-only twin on schematic cells with three R_c segments beside the
filter, and the trim and model benches run inside R1 as well. Every transistor figure of sections
4.2 and 4.3 is taken from R1, and the Source column of each table names the run and the netlist
that give the figure.

Where a row runs several conditions at one corner (both ranges, both temperature ends, both
input common modes or the mismatch samples), the corner columns give the worst of them. The
margin is the distance of the worst figure over all corners from the limit, in the row's unit,
with the condition where it occurs. A negative margin is a missed limit.

4.2 Specification rows
----------------------

The rows of the specification are given in the table below. A stretch row gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 22 13 9 9 9 20 18

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Margin
     - Source
   * - ``hd3``, 1 Vpp, 10 kHz, low range (dBc)
     - at most -46
     - -80.9
     - -75.1
     - -80.7
     - 29.1 (slow, -40 C)
     - R1, extracted gm_cell
   * - ``hd3_gain_over_csc``, below the CSC-only filter (dB)
     - at least 6
     - 27.1
     - not run
     - not run
     - 21.1 (tt, 27 C)
     - R1, extracted gm_cell, CSC-only twin on schematic
   * - ``hd3_stretch`` (dBc)
     - at most -55 (stretch)
     - -80.9
     - -75.1
     - -80.7
     - 20.1 (slow, -40 C)
     - R1, extracted gm_cell
   * - ``supply_rejection`` at 1 MHz, worst of 20 samples (dB)
     - at least 40
     - 47.7
     - not run
     - not run
     - 7.7 (tt, high range, sample 11)
     - R1, extracted gm_cell
   * - ``supply_rejection_stretch`` (dB)
     - at least 50 (stretch)
     - 47.7
     - not run
     - not run
     - -2.3 (tt, high range, sample 11), missed
     - R1, extracted gm_cell
   * - ``cutoff_low`` (kHz)
     - 42.5 to 57.5
     - 49.7
     - not run
     - not run
     - 7.2 (tt, 27 C)
     - R1, extracted gm_cell
   * - ``cutoff_high`` (kHz)
     - 170 to 230
     - 198.7
     - not run
     - not run
     - 28.7 (tt, 27 C)
     - R1, extracted gm_cell
   * - ``cutoff_low_spread`` at -40 C and 105 C (kHz)
     - no limit
     - 64.1 and 38.4
     - 59.7 and 35.6
     - 68.3 and 41.1
     - no limit
     - R1, extracted gm_cell
   * - ``cutoff_high_spread`` at -40 C and 105 C (kHz)
     - no limit
     - 256.3 and 153.5
     - 238.0 and 141.8
     - 273.8 and 164.6
     - no limit
     - R1, extracted gm_cell
   * - ``passband_peaking``, low range, both temperature ends (dB)
     - at most 0.1 (project row)
     - 0.025
     - 0.018
     - 0.031
     - 0.069 (fast, -40 C)
     - R1, extracted gm_cell
   * - ``passband_peaking``, high range, both temperature ends (dB)
     - at most 0.1 (project row)
     - 0.0006
     - 0.000
     - 0.0085
     - 0.092 (fast, -40 C)
     - R1, extracted gm_cell
   * - ``passband_gain`` at 1 kHz, both ranges (dB)
     - -1 to 0.5
     - -0.051
     - not run
     - not run
     - 0.551 (tt, low range)
     - R1, extracted gm_cell
   * - ``noise``, 1 kHz to cutoff, low range (uVrms)
     - at most 150
     - not judged
     - 127.4 at 105 C
     - not judged
     - 22.6 (slow, 105 C)
     - R1, schematic
   * - ``power``, both ranges (mW)
     - at most 2.4
     - 1.98
     - not run
     - not run
     - 0.42 (tt, 27 C)
     - R1, extracted gm_cell
   * - ``cmfb_pm``, both loops, both ranges (deg)
     - at least 55
     - 61.6
     - 63.0
     - 58.6
     - 3.6 (fast, high range)
     - R1, extracted gm_cell
   * - ``vds_loop_pm``, replica and cell boosters (deg)
     - at least 55
     - 63.5
     - 60.6
     - 61.7
     - 5.6 (slow, CSC booster loop)
     - R1, schematic core, loops opened
   * - ``startup``, both ranges (us)
     - at most 100
     - 15.8
     - 20.3
     - 12.0
     - 79.7 (slow, high range)
     - R1, extracted gm_cell
   * - ``function``, 10 kHz gain after start-up (dB)
     - -1.5 to 0.5
     - -0.032
     - -0.044
     - -0.021
     - 0.521 (fast, low range)
     - R1, extracted gm_cell
   * - ``model_cutoff``, both ranges (%)
     - at most 5
     - 0.255
     - 0.534
     - 0.440
     - 4.466 (slow, high range)
     - R1, model against the extracted gm_cell filter

The passband peaking is the largest rise of the differential gain above its value at 100 Hz, taken
from the ac bench at both temperature ends of each corner (project row ``passband_peaking``, at
most 0.1 dB in both ranges). The high range is flat, with at most 0.0085 dB at fast and none at
slow, and the low range rises by at most 0.031 dB. The banks that this datasheet describes follow
banks whose high range peaked by 0.49 dB at 95 kHz at typical, which is not a Butterworth response
(railquietfilter design notes, section 6).

The noise bench also runs at the other corners for its operating-point rows, and the same
integration gives 102.2 uVrms at tt, 79.0 uVrms at slow, -40 C, and 136.0 uVrms at fast
(R1, schematic). The fast corner is thus the noisiest that R1 simulated, 14.0 uVrms under the
limit, although the row is judged at slow, 105 C only. At typical the supply current is 601 uA in
both ranges (power bench, R1). The replica loop of the vds_loop bench reads 63.5, 62.7 and 64.8
degrees at tt, slow and fast, and its closed loop settles in the startup bench at every corner,
from the supply ramp and from both wrong states (railquietfilter design notes, section 3).

4.3 Project rows
----------------

The project's own rows hold the checks of the design review and the figures that the design
notes rely on. They are given in the table below, all from R1.

.. list-table::
   :header-rows: 1
   :widths: 22 13 9 9 9 20 18

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Margin
     - Source
   * - ``hd3_temperature_ends``, at -40 C and 105 C (dBc)
     - at most -46
     - -78.4
     - -75.1
     - -77.4
     - 29.1 (slow, -40 C)
     - R1, extracted gm_cell
   * - ``csc_only_cutoff``, CSC-only filter's cutoff against the filter's (%)
     - -2 to 2
     - 0.36
     - not run
     - not run
     - 1.64 (tt, 27 C)
     - R1, CSC-only twin on schematic
   * - ``prestudy_vsc_a3_sign``, at -40 C and 105 C
     - at least 1
     - 1
     - 1
     - 1
     - met in every run
     - R1, schematic devices
   * - ``prestudy_csc_a3_sign``, at -40 C and 105 C
     - at most -1
     - -1
     - -1
     - -1
     - met in every run
     - R1, schematic devices
   * - ``prestudy_sign_change_margin``, at -40 C and 105 C
     - at least 1.15
     - 1.25
     - 1.26
     - 1.22
     - 0.07 (fast, -40 C)
     - R1, schematic devices
   * - ``cell_hd3``, gm_cell DC transfer (dBc)
     - at most -68
     - -70.0
     - -69.0
     - -69.2
     - 1.0 (slow, -40 C, input +0.1 V)
     - R1, extracted gm_cell
   * - ``cell_drain_hd3`` (dBc)
     - at most -70
     - -94.0
     - -87.3
     - -92.3
     - 17.3 (slow, -40 C, input on VCM)
     - R1, extracted gm_cell
   * - ``cell_g_error`` (%)
     - -2 to 2
     - -0.15
     - -0.33
     - -0.11
     - 1.67 (slow, 105 C, input on VCM)
     - R1, extracted gm_cell
   * - ``cell_csc_current_bias`` (%)
     - at most 5
     - 1.29
     - 1.44
     - 1.19
     - 3.56 (slow, -40 C, input +0.1 V)
     - R1, extracted gm_cell
   * - ``cell_s_headroom`` (V)
     - at least 0.15
     - 0.22
     - 0.21
     - 0.23
     - 0.06 (slow, -40 C, input +0.1 V)
     - R1, extracted gm_cell
   * - ``cmfb_step_settle`` (us)
     - at most 10
     - 7.2
     - 8.7
     - 5.7
     - 1.3 (slow, low range)
     - R1, extracted gm_cell
   * - ``cmfb_step_undershoot`` (%)
     - at most 20
     - 0.000
     - 0.000
     - 0.002
     - 20.00 (fast, both ranges)
     - R1, extracted gm_cell
   * - ``startup_wrong_state`` (us)
     - at most 100
     - 42.6
     - 49.7
     - 45.3
     - 50.3 (slow, high range)
     - R1, extracted gm_cell
   * - ``trim_code``, committed less searched
     - 0
     - 0
     - not run
     - not run
     - met
     - R1, extracted gm_cell
   * - ``trim_span`` (%)
     - at least 12
     - 12.4
     - not run
     - not run
     - 0.4 (tt, 27 C)
     - R1, extracted gm_cell
   * - ``trim_step`` (%)
     - at most 4
     - 4.72
     - not run
     - not run
     - -0.72 (tt, code 0 to 1), missed
     - R1, extracted gm_cell
   * - ``op_ac_x_cm`` (mV)
     - -50 to 50
     - 0.37
     - 0.44
     - 0.28
     - 49.56 (slow, low range)
     - R1, extracted gm_cell
   * - ``op_ac_y_cm`` (mV)
     - -50 to 50
     - 0.37
     - 0.44
     - 0.28
     - 49.56 (slow, low range)
     - R1, extracted gm_cell
   * - ``op_ac_cmfb_x`` (V)
     - 0.6 to 1.6
     - 0.97
     - 1.07
     - 0.86
     - 0.26 (fast, low range)
     - R1, extracted gm_cell
   * - ``op_ac_cmfb_y`` (V)
     - 0.6 to 1.6
     - 0.97
     - 1.07
     - 0.86
     - 0.26 (fast, low range)
     - R1, extracted gm_cell
   * - ``op_supply_x_cm`` (mV)
     - -50 to 50
     - 0.37
     - 0.44
     - 0.28
     - 49.56 (slow, low range)
     - R1, extracted gm_cell
   * - ``op_supply_y_cm`` (mV)
     - -50 to 50
     - 0.37
     - 0.44
     - 0.28
     - 49.56 (slow, low range)
     - R1, extracted gm_cell
   * - ``op_supply_cmfb_x`` (V)
     - 0.6 to 1.6
     - 0.97
     - 1.07
     - 0.86
     - 0.26 (fast, low range)
     - R1, extracted gm_cell
   * - ``op_supply_cmfb_y`` (V)
     - 0.6 to 1.6
     - 0.97
     - 1.07
     - 0.86
     - 0.26 (fast, low range)
     - R1, extracted gm_cell
   * - ``op_noise_x_cm`` (mV)
     - -50 to 50
     - 0.37
     - 0.44
     - 0.28
     - 49.56 (slow, -40 C)
     - R1, schematic
   * - ``op_noise_y_cm`` (mV)
     - -50 to 50
     - 0.37
     - 0.44
     - 0.28
     - 49.56 (slow, -40 C)
     - R1, schematic
   * - ``op_noise_cmfb_x`` (V)
     - 0.6 to 1.6
     - 0.97
     - 1.07
     - 0.86
     - 0.26 (fast, 105 C)
     - R1, schematic
   * - ``op_noise_cmfb_y`` (V)
     - 0.6 to 1.6
     - 0.97
     - 1.07
     - 0.86
     - 0.26 (fast, 105 C)
     - R1, schematic
   * - ``op_cmfb_x_cm`` (mV)
     - -50 to 50
     - 0.37
     - 0.44
     - 0.28
     - 49.56 (slow, low range)
     - R1, extracted gm_cell
   * - ``op_cmfb_y_cm`` (mV)
     - -50 to 50
     - 0.37
     - 0.44
     - 0.28
     - 49.56 (slow, low range)
     - R1, extracted gm_cell
   * - ``op_cmfb_cmfb_x`` (V)
     - 0.6 to 1.6
     - 0.97
     - 1.07
     - 0.86
     - 0.26 (fast, low range)
     - R1, extracted gm_cell
   * - ``op_cmfb_cmfb_y`` (V)
     - 0.6 to 1.6
     - 0.97
     - 1.07
     - 0.86
     - 0.26 (fast, low range)
     - R1, extracted gm_cell
   * - ``op_vds_loop_vds_v``, replica (mV)
     - 250 to 420
     - 310
     - 335
     - 287
     - 37 (fast)
     - R1, schematic core, loops opened
   * - ``op_vds_loop_cell_vds_v``, cell under test (mV)
     - 250 to 420
     - 313
     - 337
     - 290
     - 40 (fast)
     - R1, schematic core, loops opened
   * - ``hd3_mismatch``, 10 samples (dBc)
     - at most -46
     - -70.7
     - -65.3
     - -71.4
     - 19.3 (slow, sample 10)
     - R1, extracted gm_cell
   * - ``output_cm_mismatch``, 20 samples a range (mV)
     - -50 to 50
     - 4.5
     - not run
     - not run
     - 45.5 (sample 15, high range)
     - R1, extracted gm_cell
   * - ``output_offset_mismatch``, 20 samples a range (mV)
     - -10 to 10
     - -15.4
     - not run
     - not run
     - -5.4 (sample 16, low range), missed
     - R1, extracted gm_cell
   * - ``cell_a3_mean``, a3 over a1, mean of 10 samples (1/V²)
     - no limit
     - -0.0014
     - not run
     - not run
     - no limit
     - R1, extracted gm_cell
   * - ``cell_a3_sigma``, a3 over a1, sigma of 10 samples (1/V²)
     - no limit
     - 0.0011
     - not run
     - not run
     - no limit
     - R1, extracted gm_cell
   * - ``hd3_2vpp``, 2 Vpp (dBc)
     - at most -50
     - -63.0
     - -57.3
     - -64.1
     - 7.3 (slow, -40 C)
     - R1, extracted gm_cell
   * - ``hd3_swing`` at 3 Vpp (dBc)
     - no limit
     - -46.1
     - -37.6
     - -49.6
     - no limit
     - R1, extracted gm_cell
   * - ``hd3_2vpp_temperature_ends``, 2 Vpp at -40 C and 105 C (dBc)
     - at most -50
     - -58.7
     - -53.6
     - -57.5
     - 3.6 (slow, 105 C)
     - R1, extracted gm_cell
   * - ``hd3_swing_temperature_ends``, 3 Vpp at -40 C and 105 C (dBc)
     - no limit
     - -37.8
     - -28.5
     - -37.1
     - no limit
     - R1, extracted gm_cell
   * - ``y_cm_2vpp``, Y common mode at 2 Vpp, -40 C and 105 C (V)
     - no limit
     - 1.484 and 1.299
     - 1.107 and 0.918
     - 1.858 and 1.678
     - no limit
     - R1, extracted gm_cell
   * - ``output_cm_2vpp``, output common mode at 2 Vpp, -40 C and 105 C (V)
     - no limit
     - 2.340 and 2.029
     - 2.020 and 1.703
     - 2.658 and 2.353
     - no limit
     - R1, extracted gm_cell
   * - ``vds_loop_step_pm``, closed replica loop, 1 mV reference step (deg)
     - at least 55
     - 67.3
     - 69.5
     - 64.0
     - 9.0 (fast)
     - R1, schematic core, replica loop closed
   * - ``noise_largest_share``, VSC devices (%)
     - no limit
     - not run
     - 50.5 at 105 C
     - not run
     - no limit
     - R1, schematic
   * - ``noise_second_share``, boosters (%)
     - no limit
     - not run
     - 13.9 at 105 C
     - not run
     - no limit
     - R1, schematic
   * - ``noise_third_share``, booster loads (%)
     - no limit
     - not run
     - 12.6 at 105 C
     - not run
     - no limit
     - R1, schematic

Two project rows miss their limits: ``trim_step`` and ``output_offset_mismatch``. Each stands on
the pending list after the attempts recorded in the railquietfilter design notes, section 3, and
section 9 gives the reasons. The ``cell_hd3`` row holds with 1.0 dB of margin. The filter's HD3
at 1 Vpp holds with 29.1 dB of margin at every corner and both temperature ends and with 19.3 dB
under mismatch, and at 2 Vpp with 3.6 dB at slow, 105 C (section 4.6).

4.4 HD3 over mismatch
---------------------

Mismatch moves the filter's HD3 through the cell's a3, in all four cells alike, by way of the
bias lines that the Vds replica sets (railquietfilter design notes, section 7). The worst of 10
fixed-seed samples is -70.7 dBc at tt, -65.3 dBc at slow and -71.4 dBc at fast (R1, extracted
gm_cell, row ``hd3_mismatch``), sample 10 in each case. Over the same seeds the cell bench at tt
gives a mean a3 over a1 of -0.0014 /V² and a standard deviation of 0.0011 /V² (rows
``cell_a3_mean`` and ``cell_a3_sigma``, R1). The 3-sigma estimate of the filter's HD3 at tt that
earlier issues of this datasheet gave rested on the a3 of the cell without mismatch at 27 C, which
R1 does not run, so it is not repeated here. At slow and fast the distribution of ``make mismatch``
over 100 samples stands in for an estimate (railquietfilter design notes, section 7), but only
for the earlier design.

The table below gives HD3 over 100 fixed-seed samples at slow (-40 C) and fast (105 C), from
``make mismatch`` on the extracted gm_cell (run R3), with the worst of the 10 samples of R1 at
tt. R3 was made on the earlier design, before the sink units went to w 8u, and ``make mismatch``
has not been run on the present design, so its rows describe the earlier design only. Mean and sigma are those of the third harmonic's amplitude relative to the
fundamental, given in dBc.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Samples
     - Worst (dBc)
     - Mean (dBc)
     - Sigma (dBc)
     - Mean + 3 sigma (dBc)
   * - tt, R1
     - 10
     - -70.7
     - not taken
     - not taken
     - not taken
   * - slow, R3, earlier design
     - 100
     - -60.9
     - -73.3
     - -77.4
     - -64.1
   * - fast, R3, earlier design
     - 100
     - -69.2
     - -78.7
     - -84.4
     - -70.6

Every one of the 200 samples of R3 held the -46 dBc limit, the nearest by 14.9 dB.

4.5 Model against the transistors
---------------------------------

The model of section 8 is judged against the transistor filter by the specification's
``model_cutoff`` row, whose model bench in R1 fits the model at tt, slow and fast and runs the
transistor filter's ac decks beside it. The model's HD3 and supply rejection have no limit and are
taken outside CI by ``make model-figures`` (railquietfilter design notes, section 6). It last ran
as R2, on the earlier design before the sink units went to w 8u, and has not been run on the
present design, so the HD3 and supply rejection tables below compare the model and the transistors
of the earlier design. In R2 the model bench's own transistor decks gave the same cutoffs, HD3 and
supply rejection as that design's sign-off run to the printed digits.

The cutoffs of the model and of the transistors at each corner and range are given in the table
below, both from the model bench of R1. The error is the model's cutoff less the transistors',
over the transistors', and the margin is the distance of its magnitude from the 5 % limit of
``model_cutoff``.

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 22 14 22

   * - Corner
     - Range
     - Model, R1 (kHz)
     - Transistors, R1 (kHz)
     - Error (%)
     - Margin against 5 % (%)
   * - tt
     - low
     - 49.826
     - 49.699
     - 0.255
     - 4.745
   * - tt
     - high
     - 199.160
     - 198.728
     - 0.217
     - 4.783
   * - slow
     - low
     - 59.495
     - 59.666
     - -0.287
     - 4.713
   * - slow
     - high
     - 236.762
     - 238.035
     - -0.534
     - 4.466
   * - fast
     - low
     - 41.174
     - 41.057
     - 0.283
     - 4.717
   * - fast
     - high
     - 165.368
     - 164.644
     - 0.440
     - 4.560

The row is met with 4.466 % of margin at slow in the high range. The row is judged at the three
corners only. Over the five mismatch samples at tt of the earlier design the model's cutoffs
differed from those of the bench's own transistor decks by up to 2.10 % (R2, tt_sample_3, high
range), for the reason given with the supply rejection below.

The HD3 at 1 Vpp differential output, 10 kHz, low range, of the earlier design is given in the
table below for the model and for the transistors, both from R2, with the difference. The model is
driven with 0.51 V peak of differential input, and its output came out at 1.014 to 1.016 Vpp.
Section 4.2 gives the present design's transistor HD3.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Model, R2 (dBc)
     - Transistors, R2 (dBc)
     - Model less transistors (dB)
   * - tt
     - -81.69
     - -80.85
     - -0.84
   * - slow
     - -75.75
     - -75.08
     - -0.67
   * - fast
     - -81.47
     - -80.72
     - -0.75

The model bench fits the cell's DC transfer from two sweeps that leave zero input in opposite
directions, because a single sweep from -1.2 V found a second state of the cell with its common
source collapsed at slow and fast (railquietfilter design notes, section 7).

The supply rejection at 1 MHz of the first five mismatch samples at tt of the earlier design is
given in the table below, for the model and for the model bench's own transistor decks, both from
R2.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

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
   * - worst of 5
     - 67.5
     - 62.1
     - 52.7
     - 47.7

The mismatch of a sample is drawn anew in every deck, so the single cell and the nodes that the
model is fitted from and the whole transistor filter of the same sample hold different draws, and
the two agree in spread and not sample by sample. The model's worst of five lies 5.4 dB above the
transistors' in the low range and 5.0 dB above in the high range, so it errs on the optimistic
side, and the supply rejection of the transistors in section 4.2, from R1, is the figure to design
with.

4.6 Usable swing
----------------

The usable swing is the largest differential output swing of the three that the hd3 bench runs
(1, 2 and 3 Vpp, 10 kHz, low range) at which HD3 is at most -50 dBc, the project's limit at 2 Vpp.
The table below gives HD3 at each swing for every corner at its own temperature and at both
temperature ends, with the common modes of X and Y and of the outputs at 2 Vpp (R1, extracted
gm_cell). The figures come from rows ``hd3``, ``hd3_2vpp`` and ``hd3_swing`` at each corner's own
temperature and from rows ``hd3_temperature_ends``, ``hd3_2vpp_temperature_ends``,
``hd3_swing_temperature_ends``, ``y_cm_2vpp`` and ``output_cm_2vpp`` at the temperature ends. The
common modes at 27 C, and that of X everywhere, are the ``x_cm_v``, ``y_cm_v`` and ``out_cm_v``
figures that each hd3 run prints in its post.log. X and Y sit on the same common mode to the mV.
Slow at -40 C and fast at 105 C are each corner's own temperature and a temperature end, and both
runs gave the same figures there.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 12 14 14 14

   * - Corner
     - Temperature (C)
     - HD3, 1 Vpp (dBc)
     - HD3, 2 Vpp (dBc)
     - HD3, 3 Vpp (dBc)
     - X and Y common mode, 2 Vpp (V)
     - Output common mode, 2 Vpp (V)
     - Usable swing
   * - tt
     - 27
     - -80.9
     - -63.0
     - -46.1
     - 1.396
     - 2.200
     - 2 Vpp
   * - tt
     - -40
     - -78.4
     - -58.7
     - -37.8
     - 1.484
     - 2.340
     - 2 Vpp
   * - tt
     - 105
     - -82.7
     - -66.1
     - -51.7
     - 1.299
     - 2.029
     - 3 Vpp
   * - slow
     - -40
     - -75.1
     - -57.3
     - -37.6
     - 1.107
     - 2.020
     - 2 Vpp
   * - slow
     - 105
     - -76.3
     - -53.6
     - -28.5
     - 0.918
     - 1.703
     - 2 Vpp
   * - fast
     - -40
     - -77.4
     - -57.5
     - -37.1
     - 1.858
     - 2.658
     - 2 Vpp
   * - fast
     - 105
     - -80.7
     - -64.1
     - -49.6
     - 1.678
     - 2.353
     - 2 Vpp

2 Vpp holds at every corner and both temperature ends. The least margin to -50 dBc is 3.6 dB, at
slow, 105 C, where X and Y sit lowest (0.918 V) and the VSC boosters of GIN and GFB and the sinks
of GI come nearest the edges of their regions (railquietfilter design notes, section 7). Everywhere else 2 Vpp keeps at least 7.3 dB
(slow, -40 C). Only typical at 105 C also holds 3 Vpp, at -51.7 dBc. At slow, 105 C the 3 Vpp drive
gives only 2.860 Vpp at the output, and HD3 there is -28.5 dBc. The filter is therefore specified
for a usable swing of 2 Vpp, which holds at every corner and temperature end.

5. Typical curves
=================

The curves below are drawn by ``python3 doc/plot_datasheet.py`` from the run folders of R1, and
each plot's title names its run and netlist.

.. figure:: frequency_response.png

   Figure 1. Differential gain and phase, both ranges, at tt, slow and fast, extracted gm_cell,
   ac bench of R1. The cutoff of each curve is marked and given in its legend.

.. figure:: hd3_swing.png

   Figure 2. HD3 at 10 kHz against differential output swing, low range, at tt, slow and fast,
   extracted gm_cell, hd3 bench of R1 (rows ``hd3``, ``hd3_2vpp`` and ``hd3_swing``), each corner
   at its own temperature. The specification's limit applies at 1 Vpp. Section 4.6 gives the
   temperature ends.

.. figure:: noise_density.png

   Figure 3. Differential output noise density, low range, slow at 105 C, schematic, noise bench
   of R1. The shaded band is the integration band of the ``noise`` row.

.. figure:: supply_rejection.png

   Figure 4. Passband gain over the AVDD-to-differential-output gain against frequency for the 20
   mismatch samples of each range at tt, extracted gm_cell, supply bench of R1. The worst sample
   of each range is marked, and the row is judged at 1 MHz.

At 2 Vpp the HD3 is -57.3 dBc at slow and -63.0 dBc at typical, within the project's -50 dBc
(row ``hd3_2vpp``), and at 3 Vpp it reaches -37.6 dBc at slow (R1). At 3 Vpp the CSC devices of
GIN and GFB leave triode at every corner, and at slow the VSC devices and their boosters follow
(railquietfilter design notes, section 7). At slow, 105 C the sinks of GI leave saturation again
at 3 Vpp, where HD3 reaches -28.5 dBc (section 4.6).

6. Application notes
====================

6.1 Source impedance
--------------------

Every figure of section 4 is taken with 1 kOhm in series with each input, driven from an ideal
source around VCM. The inputs are the gates of the input gm_cell, with 42 to 44 fF of extracted
wiring on each (railquietfilter design notes, section 5), so the source impedance sees a small
capacitive load and draws no DC current. A higher source impedance has not been characterised.

6.2 VCM and IBIAS
-----------------

VCM is the common-mode reference for the driving stage. It is a PMOS diode drop below AVDD,
decoupled to AVDD inside the IP, and it lies 1.743 V (fast, -40 C) to 2.082 V (slow, 105 C) below
AVDD over the corners and both temperature ends (pre-study of R1). At typical, 27 C, VCM is
1.395 V (the VCM_FIT that the model bench of R1 writes at tt). The drop grows with temperature by
0.18 to 0.19 V from -40 to 105 C at every corner, which sets the low common modes of X, Y and the
outputs at slow, 105 C (section 4.6).
Because VCM follows AVDD, the driving stage must take its common mode from the VCM pin and not
from a ground-referred voltage. VCM must drive only high-impedance inputs, since its load current
has not been characterised.

The input common mode must stay within 0.1 V of VCM. The crossing runs at typical with the input
common mode 0.1 V high and 0.1 V low give the figures below (``make crossings``, run R5,
railquietfilter design notes, section 4, extracted gm_cell). They were made before the capacitor
banks were resized, before R_c went to three segments and before the sink units went to w 8u, so
every figure in the table is of the earlier design, and the crossing runs have not been repeated
on the present one. The cell_hd3 and cell_s_headroom rows of section 4.3 give the present cell
with the input common mode 0.1 V high (R1).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - +0.1 V
     - -0.1 V
   * - passband gain, earlier banks (dB)
     - -1 to 0.5
     - 0.191
     - -0.286
   * - filter HD3, 1 Vpp, earlier banks (dBc)
     - at most -46
     - -67.8
     - -71.7
   * - cell HD3 (dBc)
     - at most -68
     - -69.0
     - -74.9
   * - S headroom of the CSC tail (V)
     - at least 0.15
     - 0.36
     - 0.551

IBIAS must be fed by an external current sink that draws 10 uA out of the pin, which is a PMOS
diode to AVDD. Every bias current of the IP is a copy of it, and the Vds references of the
triode pairs are made from a trimmed copy through an rppd unit. The cutoff therefore follows
IBIAS, close to proportionally, since it follows the trimmed current to the power 1.046
(railquietfilter design notes, section 3). The sensitivity to IBIAS itself has not been
simulated.

6.3 Driving the SAR's sampling capacitor
----------------------------------------

Each output is a PMOS source follower with its well on its source. Every bench loads each
output with 2 pF behind 100 Ohm, which stands for the ADC's sampling capacitor behind its
switch. The followers shift the common mode up from Y by 0.805 V at typical, 0.913 V at slow and
0.675 V at fast (buffer level shift fitted by the model bench of R1). At 2 Vpp differential, the
usable swing, the output common mode lies between 1.703 V (slow, 105 C) and 2.658 V (fast, -40 C)
over the corners and both temperature ends, and at 2.200 V at typical, 27 C (section 4.6, R1).
Each output swings 1 Vpp around it, so the ADC's input range must include 1.20 to 3.16 V to take
the usable swing at every corner and temperature end. The charge kick of a switching sampling capacitor and the output's recovery from it have not been
simulated, so the ADC's acquisition time must be checked against the follower in the system
simulation.

6.4 RANGE and TRIM pins
-----------------------

RANGE selects the cutoff. At 0 every unit of both capacitor banks is connected (50 kHz), and at
1 only the fixed unit remains and the idle units are parked on VCM (200 kHz). The C1 bank has
switched units of 57.46 um square and a fixed unit of 35.07 um square, and the C2 bank has
switched units of 76.59 um square and a fixed unit of 72.51 um square. With the capacitance at X and Y that
does not switch, this sets C1/C2 to 0.54 in the low range and 0.48 in the high range (model fit
of R1 at tt), where the cells' lag would otherwise raise Q and peak the response (railquietfilter
design notes, section 6). The two cutoffs are 49.7 and 198.7 kHz at typical (R1), a ratio of 4.0,
and both ranges draw the same power.

TRIM2 to TRIM0 form a binary code that scales the Vds references of all four cells, and with
them G and both cutoffs. Code 3 (011) is committed, every figure of section 4 is taken at it,
and the code is held at every corner. The trim does not correct the spread over process and
temperature (section 4.2), which is 35.6 to 68.3 kHz in the low range at code 3. The code and
the low-range cutoff at typical, 27 C, are given in the table below (trim bench of R1, extracted
gm_cell).

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Code
     - TRIM[2:0]
     - G (uS)
     - Cutoff, low range (kHz)
   * - 0
     - 000
     - 6.94
     - 43.591
   * - 1
     - 001
     - 7.26
     - 45.649
   * - 2
     - 010
     - 7.59
     - 47.709
   * - 3
     - 011
     - 7.91
     - 49.772
   * - 4
     - 100
     - 8.24
     - 51.840
   * - 5
     - 101
     - 8.57
     - 53.916
   * - 6
     - 110
     - 8.89
     - 56.003
   * - 7
     - 111
     - 9.22
     - 58.105

The trim reaches 12.4% below and 16.7% above code 3, and its steps lie between 3.75% and 4.72%,
the largest from code 0 to code 1. The trim bench runs its own filter deck, and at code 3 it reads
49.772 kHz against the ac bench's 49.699 kHz. RANGE and the trim pins are static and are buffered by
transistor inverters inside the IP. Their switching while the filter runs has not been
simulated.

7. Layout
=========

The drawn part of the IP is the gm_cell core, made by a Magic script from the kit's device
generators. The four conversion devices sit in common centroid. The VSC row reads feedforward
device, dummy, vp, vn, vn, vp, dummy, feedforward device in the AVDD well, and the CSC row below
it reads dummy, cp, cn, cn, cp, dummy in its own well on the common source, both about the same
centre line. Cascodes, boosters and sinks are matched by pair in rows of their own, the sink
units alternate between the two sides, and every NMOS row lies between substrate tie rows.

.. figure:: gm_cell_layout.png

   Figure 5. The drawn gm_cell core, build/gm_cell.gds from ``make layout``, the layout that R1
   checks and extracts.

The figures of the drawn cell are given in the table below, from the gm_cell configuration of R1
and from the project's rule check, ``python3 -m measure.layout_rules build/gm_cell.gds`` on the
same layout (railquietfilter design notes, section 5).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - area
     - 117.2 um by 152.2 um, 17,833 um²
   * - wiring capacitance, C-only extraction
     - 1,322 fF in all
   * - kit DRC, KLayout deck
     - 0 errors
   * - LVS
     - 54 devices and 14 ports match
   * - LU.b, largest distance of an N+ point to a substrate tie
     - 8.8 um (at most 20 um)
   * - wide-metal spacing, Metal5 beside plates over 10 um
     - 0.600 um (at least 0.6 um)
   * - ``cell_g_error``, G of the extracted cell against its ideal-drain twin, input on VCM
     - -0.306% worst over the corners (slow)

Summed over every capacitor of R1's extracted netlist that touches the net, the wiring is 42 to
44 fF on the inputs, 69 to 74 fF on the outputs, 100 to 109 fF on the booster gates and 117 to
122 fF on the triode drains, most of it from the Metal5 spines and Metal4 tracks over the
devices. The capacitor banks, the CMFB amplifiers, the bias, the replica
and the buffers are not drawn yet, so the area of the whole IP is not known.

Matching sets three figures of section 4. The differential output offset reaches 15.4 mV over 40
samples against the project's 10 mV, with 10 of the 40 outside (R1). A triode device's current is about 2.3 V times its gm, so a 0.3% beta mismatch is
already 7 mV at the input, and the sinks and the boosters add to it. Four times the area of the
VSC devices, of the sinks, or of the sinks and boosters gave standard deviations of 7.1, 6.2 and
5.6 mV on the schematic in earlier runs, and none was kept (railquietfilter design notes,
section 3). The same cell mismatch turns the common mode of X, which follows AVDD, into a
differential signal and sets the supply rejection (47.7 dB worst, R1). Under mismatch the HD3
spreads from -86.9 to -70.7 dBc at typical, -79.6 to -65.3 dBc at slow and -86.4 to -71.4 dBc at
fast over 10 samples (R1, section 4.4).

8. Use of the model
===================

8.1 Files
---------

model/railquietfilter.sv is a real-number SystemVerilog model of the filter for system
simulation. It holds no values of its own and includes railquietfilter_params.svh, which the model
bench writes at each corner into its run folder. ``signoff sim signoff/railquietfilter.toml model``
writes the files below at tt, slow and fast, a full ``signoff run`` writes the same files under
build/signoff/railquietfilter/spec/model/, and ``make model-figures`` writes them for the
mismatch samples as well.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - File
     - Content
   * - model/railquietfilter.sv
     - module ``railquietfilter``
   * - model/railquietfilter_tb.sv
     - tone testbench that the model bench runs
   * - build/signoff/railquietfilter.sim.model/spec/model/tt/railquietfilter_params.svh
     - parameters fitted at tt
   * - build/signoff/railquietfilter.sim.model/spec/model/slow/railquietfilter_params.svh
     - parameters fitted at slow
   * - build/signoff/railquietfilter.sim.model/spec/model/fast/railquietfilter_params.svh
     - parameters fitted at fast
   * - build/model_figures/samples/spec/model_figures/tt_sample_1/railquietfilter_params.svh,
       up to tt_sample_5
     - parameters fitted at tt with mismatch samples 1 to 5, from ``make model-figures`` (last run
       as R2 on the earlier design)

The run folder of the wanted corner goes on the include path, and the model is compiled with
Icarus Verilog in SystemVerilog mode, for example:

::

   iverilog -g2012 -I build/signoff/railquietfilter.sim.model/spec/model/tt \
       -o system.vvp model/railquietfilter.sv system_tb.sv

A parameter file is fitted at the process, supply (VDD_FIT) and temperature of one corner, so a
system simulation at another corner must include that corner's file. The files of R1 hold
AVDD of 3.3, 3.0 and 3.6 V for tt, slow and fast, and the model is not fitted at the temperature
ends.

8.2 Ports
---------

The model has the ports below. It has no IBIAS and no AVSS, and VCM is an input because the model
holds no bias.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Type
     - Function
   * - INP, INN
     - input real
     - input voltages, only their difference is used
   * - OUTP, OUTN
     - output real
     - VCM plus the buffer level shift, plus and minus half the differential output
   * - VCM
     - input real
     - common-mode reference, driven with VCM_FIT of the parameter file or the VCM of the driving
       stage's model
   * - AVDD
     - input real
     - supply, its deviation from VDD_FIT and its slope drive the supply coupling
   * - RANGE
     - input logic
     - 0 for the 50 kHz range, 1 for the 200 kHz range
   * - TRIM2, TRIM1, TRIM0
     - input logic
     - trim code, selects G and the distortion terms of that code

The model advances on a fixed internal step of 5 ns (``timescale 1ns / 1ps``), in a Heun step with
the inputs held over the step. INP, INN and AVDD are read at each step, so a driver should change
them off the 5 ns grid to avoid a race (the model's own testbench changes them 1 ns after each
step), and content above 100 MHz is aliased. The model stops with a fatal error when the fitted
cell lag is shorter than four steps.

RANGE and the trim pins are static. A change selects the other parameters at once, with no
transient of the switches, which the transistor filter has not been simulated for either. The
model reports an error when any of them is unknown 1 ns after a change.

8.3 What the model holds
------------------------

The model is the two-integrator loop of section 1 with four equal cells. It holds the items below,
each fitted from a block run of the transistor netlists at its corner, the extracted gm_cell
included.

- The cell transfer G x (1 + a2 x + a3 x² + a5 x⁴ + a7 x⁶) for each of the eight trim codes,
  fitted to the DC transfer of one cell up to 1.2 V differential input.
- A first-order lag in each cell, fitted from the cell's ac transconductance up to 1 MHz.
- C1 and C2 and the conductances of nodes X and Y in each range, fitted from the ac admittance
  of each node with every block that loads it.
- The coupling of AVDD into X and into Y, as a conductance and a capacitance fitted at 1 MHz,
  and the coupling at the buffers.
- The gain and level shift of the two source followers with their 2 pF sampling loads behind
  100 Ohm.

The main fitted values of R1 at trim code 3 are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - slow
     - fast
   * - G (uS)
     - 7.91
     - 10.46
     - 5.88
   * - a3 (1/V²)
     - -0.0014
     - -0.0043
     - -0.0012
   * - cell lag (ns)
     - 42.3
     - 31.4
     - 58.6
   * - C1, low range (pF)
     - 19.50
     - 21.33
     - 17.67
   * - C2, low range (pF)
     - 36.01
     - 39.54
     - 32.49
   * - C1, high range (pF)
     - 4.58
     - 4.93
     - 4.23
   * - C2, high range (pF)
     - 9.54
     - 10.43
     - 8.65
   * - buffer gain
     - 0.998
     - 0.998
     - 0.998
   * - buffer level shift (V)
     - 0.805
     - 0.913
     - 0.675

Its accuracy against the transistors is given in section 4.5. The cutoff lies within 0.534 % at
every corner and range (R1), and on the earlier design the HD3 at 1 Vpp lay within 0.84 dB (R2).

8.4 What the model does not hold
--------------------------------

The model does not hold the items below, and figures that depend on them must be taken from the
transistors.

- Noise of any kind.
- The common-mode loops and the common mode of X and Y. Only the differential path is modelled,
  and the outputs sit on VCM plus the fitted level shift.
- Start-up, the supply ramp and the wrong states of the loop, since the model starts at zero
  differential state.
- Second-order distortion of a matched filter. a2 is fitted from mismatch alone, and the nominal
  fits hold only a numerical residue. The tt_sample files hold the a2 of one mismatched cell,
  which the model applies to all four cells.
- Operation away from its corner, such as a DC supply or temperature other than the fitted one,
  IBIAS other than 10 uA or an input common mode off VCM.
- Distortion above 1 Vpp output. The model's HD3 has been compared with the transistors at 1 Vpp
  only (section 4.4), and the hd3_swing figures of section 4.3 apply above it.
- Loads other than 2 pF behind 100 Ohm on each output, and the kick of a switching sampling
  capacitor.

9. What was run and what was not
================================

R1 ran on the circuits that this datasheet describes before the tuned mode's blocks (off in the
static mode) and the replica's tuned input were added, and its lock check passed. R6, the clean
run of the landing that added them, repeats R1's figures within the printed precision except
the mismatch rows, whose fixed-seed draws moved, and the trim steps: supply rejection worst of
20 samples 48.1 dB, hd3_mismatch worst -73.7 dBc, output offset 14.7 mV (4 of 40 outside),
trim_step 4.67 %. The filter's
configuration ends in SIGNOFF OPEN, because every row that it misses is on the pending list, and
the gm_cell configuration ends in SIGNOFF PASS. R2 to R5 ran outside CI on the earlier design and
are not sign-offs. Each planted fault is applied to a copy of the project, and each was caught in
R1 as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - Fault
     - Run
     - Caught by
   * - CMFB compensation capacitor drawn at a quarter of its area
       (tests/faults/small_cmfb_compensation.patch)
     - R1
     - ``cmfb_pm``, 39.8 degrees at fast in the high range against at least 55, and every one of
       the six runs under 55
   * - RANGE pin of the Y bank wired to AVSS in the core, so C2 keeps all four units in the high
       range (tests/faults/bank_wiring.patch)
     - R1
     - ``model_cutoff`` at all three corners. The model's node runs take the bank sizes from the
       core but drive RANGE themselves, so the model keeps the intended C2 while the transistor
       filter's high range falls.
   * - substrate ties of the sinks moved 30 um aside (tests/faults/sinks_substrate_tie.patch)
     - R1, gm_cell
     - the kit's DRC, as 18 LU.b violations

In R1 the bank-wiring fault moves model_cutoff to 395.25 to 399.71 % at the three corners, because
the transistor filter's high range falls to about a fifth of the model's.

The railquietfilter linearity records, sections 2 and 3, hold the long distortion records of
``make linearity`` and ``make spectrum`` (run R4), made through the model of R2 with transistor
points at tt and at one mismatch sample in the low range. Both were made on the earlier design and
were not re-run on the present one. There the model's HD3 at 2 Vpp and 10 kHz lay 0.4 dB from the
transistors', and IM3 of the two-tone record within 3.4 dB. Model figures above 2.4 Vpp lie outside
the range over which the cells are fitted. The crossing runs of each block's shortest bench at the
corners of the specification's ranges (``make crossings``, run R5) are recorded in the
railquietfilter design notes, section 4. All 45 runs completed on the resized banks, before the
sink units went to w 8u, and they were not re-run on the present design.

The parts below were not run or are not built.

- Layout of every block except gm_cell, and with it the area of the IP, the extracted wiring of
  the banks and the effect of substrate noise from the CPU core.
- Antenna and density rules, and wire resistance (the extraction is C-only).
- The sensitivity to IBIAS, a source impedance other than 1 kOhm, the sampling capacitor's charge
  kick and the switching of RANGE or TRIM while the filter runs.
- HD3 and noise of the transistors in the high range, and power at slow and fast.
- Mismatch at the slow and fast corners for every row but ``hd3_mismatch``: the supply rejection,
  the output offset and common mode and the cell's a3 spread are sampled at typical only.
- The model at the temperature ends, and its HD3 against the transistors above 2 Vpp.
- ``make model-figures``, ``make mismatch``, ``make linearity``, ``make spectrum`` and
  ``make crossings`` on the present design. Their figures in this datasheet (R2 to R5) are of the
  earlier design.

Every bench of R1 reached its operating point by Newton from its nodesets, and only the power
bench needed gmin stepping, at typical in both ranges. No run fell back to ngspice's transient
operating point, so the CSC-only twin of the hd3_csc bench ran on its working state and
``csc_only_cutoff`` is judged there (railquietfilter design notes, section 3). The operating-point
rows of the small-signal benches hold every common mode and control voltage in range, so a
latched state would fail them.

The pending list, signoff/pending, holds the two items in the table below, with R1's figures.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Reason
   * - ``railquietfilter:spec:trim_step``
     - 4.72% from code 0 to code 1 at typical after three recorded attempts. Additive binary legs
       make the lowest code's step the largest, and a 12% span both ways in seven steps needs
       steps within 3.85 to 4.0% at every code.
   * - ``railquietfilter:spec:output_offset_mismatch``
     - 15.4 mV worst of 40 samples (10 outside) against 10 after three recorded attempts. The
       triode conversion devices, the boosters and the sinks share the offset.
