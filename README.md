# railquietfilter

railquietfilter is a fully differential second-order Butterworth gm-C anti-alias filter for the
SAR ADC of a microcontroller on IHP SG13G2. Its cutoff is 50 kHz or 200 kHz, chosen by the RANGE
pin, and it runs from one 3.0 to 3.6 V analog supply over -40 to 105 C. Each transconductor is
linearised by third-order cancellation between a voltage-biased triode PMOS pair (VSC, sources on
AVDD) and a current-biased one (CSC, sources on a tail), following the paper on third-order
cancellation in triode transconductors, section 2. Every block is a hand-written transistor-level
SPICE subcircuit on sg13_hv MOS, cap_cmim and rppd.

## 1. Block diagram

The filter is a two-integrator loop of four equal gm_cell instances, with a CMFB amplifier on
each integrator node pair and a source-follower buffer on each output.

```
            +-------+   X    +------+   Y    +--------+
 INP/INN -->|  GIN  |---+--->|  GI  |---+--->| buffer |--> OUTP/OUTN (2 pF each)
            +-------+   |    +------+   |    +--------+
                 +------+-----+         |
                 |  GQ  | C1  |<--------+---- GFB (Y back to X)
                 +------+-----+         |
              CMFB X senses X        C2, CMFB Y senses Y
 IBIAS --> bias --> VCM, buffer and CMFB biases
 TRIM[2:0] --> vds_replica --> VDREF, VSBV, IREFC, VBTAIL, VBLD, VBN, VBNC
 RANGE --> C1 and C2 banks, 4 units or 1 unit
```

The blocks are listed in the table below, one file each in cells/.

| Block | File | Function |
|---|---|---|
| gm_cell | cells/gm_cell.spice | VSC and CSC pairs, four regulated cascodes, CSC tail, feedforward pair, NMOS sinks |
| gm_cell_csc | cells/gm_cell_csc.spice | CSC-only cell at equal G, for the comparison bench |
| cmfb_dda | cells/cmfb_dda.spice | differential-difference CMFB amplifier |
| vds_replica | cells/vds_replica.spice | trimmed Vds reference, replica triode, booster source lines |
| bias | cells/bias.spice | IBIAS mirrors, VCM, bias lines |
| cap_bank | cells/cap_bank.spice | cap_cmim bank switched 4:1 by RANGE |
| sf_buffer | cells/sf_buffer.spice | PMOS source-follower output buffer |
| filter_core | cells/filter_core.spice | the filter with its CMFB loops on ports |
| tune_core | cells/tune_core.spice | the tuned mode's analog part |
| tune_gate | cells/tune_gate.spice | gate-line switches of the master cell |
| vt_ref | cells/vt_ref.spice | VT around VCM from an rppd drop, class-AB followers |
| tune_sc | cells/tune_sc.spice | switched C_R, choppers of the master, blanking to the dummy pair |
| tune_amp | cells/tune_amp.spice | integrator on C_INT, hold switches, ripple filter, VTUNE |
| clk_watch | cells/clk_watch.spice | lost-clock detector, HOLD |
| level_up, level_down | cells/level_up.spice, cells/level_down.spice | DVDD to AVDD and AVDD to DVDD level shifters |
| tune_ctrl | rtl/tune_ctrl.sv | synthesisable controller: phases, CHOP, BLANK, EN, READY |
| railquietfilter | cells/railquietfilter.spice | top level, with tune_ctrl in d_cosim |

The gm_cell core is drawn by layout/gm_cell.tcl (`make layout`), and doc/gm_cell_layout.png
shows it. `make netlists` generates three netlists from the cells: cells/filter_core_csc.spice
(every gm_cell replaced by gm_cell_csc), benches/gm_cell_loops.spice (the gm_cell core with open
booster loops) and benches/filter_schematic.spice (the filter on schematic cells), and it stops
when the CSC booster source line of gm_cell_csc (IREFC copy, R_c, diode and sinks) differs from
that of gm_cell, so that the twin keeps the cell's Vds_c. `make nodesets`
generates the nodesets of the filter benches from their operating points at typical and slow.

![gm_cell layout](doc/gm_cell_layout.png)

The tuned mode (TUNE = 1) holds the cutoff against the microcontroller's clock with a
master-slave loop. A fifth gm_cell, the master, takes a charge G VT for 5 of every 8 TCLK
periods, a switched C_R takes C_R VT in each period of f_SC = TCLK / 8 = 1 MHz, and tune_amp
integrates the difference into VTUNE, which sets the replica's current and with it G of all five
cells, so that the tuned cutoff is (8/5) f_SC C_R / sqrt(C1 C2).

```
 TCLK, RSTN, TUNE (DVDD) --> tune_ctrl (RTL) --> PH1 PH2 CHOP BLANK EN --> level_up --> AVDD level
                                  +--> READY             CLKLOST <-- level_down <-- clk_watch (HOLD)
 vt_ref (VCM +- VT/2) --> chopper --> master gm_cell --> chopper, blank --> M <-- tune_sc (C_R)
                                                     cmfb_dda on M            |
                                                     tune_amp: integrator, ripple filter --> VTUNE
                                                     VTUNE --> vds_replica (with EN) --> all cells
```

The pins of the IP are listed in the table below. PD is not built yet, and PD_N and PGOOD of
tune_ctrl are tied inactive at the top level.

| Pin | Type | Use |
|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V |
| INP, INN | analog input | common mode at VCM |
| OUTP, OUTN | analog output | into the ADC's 2 pF per side |
| VCM | analog output | common-mode reference for the driving stage |
| IBIAS | bias | 10 uA drawn from the pin |
| RANGE, TRIM2..TRIM0 | static inputs, AVDD level | range and committed trim code |
| DVDD, DVSS | logic supply | 1.08 to 1.32 V |
| TCLK | clock, DVDD level | 8 MHz reference of the tuned mode |
| RSTN, TUNE | inputs, DVDD level | reset of the controller, tuned mode |
| READY | output, DVDD level | the tuned mode's lock count has passed |

## 2. Results

Every transistor figure below is from run R1, the clean `.ci/run` of this landing on a fresh
clone, which runs `signoff run` on signoff/railquietfilter.toml and on signoff/gm_cell.toml, at
the corners that each row names, and the worst corner is given. R1 holds every bench of the
filter, the hd3_csc, trim and model benches included. The corners run as typical (tt, 3.3 V,
27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 105 C, passives bcs), and rows
with both temperature ends take each corner at -40 C and 105 C as well. The filter runs with the
extracted gm_cell (C-only, from layout/gm_cell.tcl) and every other block on its schematic, except
the noise bench, which runs the whole schematic as the specification asks, and the vds_loop bench,
which opens the loops of the schematic gm_cell core. The locked rows of the specification are in
the table below.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| hd3, 1 Vpp, 10 kHz, low range | at most -46 dBc | -75.1 dBc | R1, extracted cell, slow (tt -80.9, fast -80.7) | met |
| hd3_gain_over_csc | at least 6 dB | 27.1 dB | R1, extracted cell, CSC-only twin on schematic, tt | met |
| hd3_stretch | at most -55 dBc | -75.1 dBc | R1, extracted cell, slow | met |
| supply_rejection, worst of 20 samples | at least 40 dB | 47.7 dB | R1, extracted cell, tt, high range, sample 11 | met |
| supply_rejection_stretch | at least 50 dB | 47.7 dB | R1, extracted cell, tt, high range, sample 11 | missed (stretch) |
| cutoff_low | 42.5 to 57.5 kHz | 49.7 kHz | R1, extracted cell, tt | met |
| cutoff_high | 170 to 230 kHz | 198.7 kHz | R1, extracted cell, tt | met |
| cutoff_low_spread | no limit | 35.6 to 68.3 kHz | R1, extracted cell, slow at 105 C to fast at -40 C | measured |
| cutoff_high_spread | no limit | 141.8 to 273.8 kHz | R1, extracted cell, slow at 105 C to fast at -40 C | measured |
| passband_gain | -1 to 0.5 dB | -0.051 dB | R1, extracted cell, tt, both ranges | met |
| noise, 1 kHz to cutoff | at most 150 uVrms | 127.4 uVrms | R1, schematic, slow at 105 C | met |
| power | at most 2.4 mW | 1.98 mW | R1, extracted cell, tt, both ranges | met |
| cmfb_pm | at least 55 deg | 58.6 deg | R1, extracted cell, fast, high range | met |
| vds_loop_pm | at least 55 deg | 60.6 deg | R1, schematic core, slow (CSC booster loop) | met |
| startup | at most 100 us | 20.3 us | R1, extracted cell, slow, high range | met |
| function, 10 kHz gain after start-up | -1.5 to 0.5 dB | -0.057 to -0.021 dB | R1, extracted cell, slow to fast | met |
| model_cutoff, both ranges | at most 5 % | 0.534 % (tt 0.255, slow 0.534, fast 0.440) | R1, model against the extracted-cell filter | met |

The project's own rows in signoff/railquietfilter.toml hold the design review's checks, and
their worst figures are in the table below. The model's HD3 and supply rejection have no limit and
are taken outside CI by `make model-figures`. Their figures are in the design notes, section 6,
from run R2, made on the earlier design before the sink units went to w 8u, and `make
model-figures` has not been run on the present design.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| passband_peaking, both ranges, both temperature ends | at most 0.1 dB | 0.031 dB | R1, extracted cell, fast at -40 C, low range (high range 0.0085 dB) | met |
| hd3_temperature_ends | at most -46 dBc | -75.1 dBc | R1, extracted cell, slow at -40 C | met |
| csc_only_cutoff, CSC-only filter's cutoff against the filter's | -2 to 2 % | 0.36 % | R1, twin on schematic, tt | met |
| hd3_mismatch, 10 samples at each corner | at most -46 dBc | -65.3 dBc | R1, extracted cell, slow, sample 10 (tt -70.7, fast -71.4) | met |
| cell_a3_mean and cell_a3_sigma, 10 samples | no limit | -0.0014 and 0.0011 /V² | R1, extracted cell, tt | measured |
| hd3_2vpp, 2 Vpp | at most -50 dBc | -57.3 dBc | R1, extracted cell, slow (tt -63.0, fast -64.1) | met |
| hd3_2vpp_temperature_ends, 2 Vpp | at most -50 dBc | -53.6 dBc | R1, extracted cell, slow at 105 C (tt -58.7 at -40 C, fast -57.5 at -40 C) | met |
| hd3_swing, 3 Vpp | no limit | -37.6 dBc | R1, extracted cell, slow (tt -46.1, fast -49.6) | measured |
| hd3_swing_temperature_ends, 3 Vpp | no limit | -28.5 dBc | R1, extracted cell, slow at 105 C (tt -37.8, fast -37.1, both at -40 C) | measured |
| y_cm_2vpp, Y common mode at 2 Vpp, both temperature ends | no limit | 0.918 to 1.858 V | R1, extracted cell, slow at 105 C to fast at -40 C | measured |
| output_cm_2vpp, output common mode at 2 Vpp, both temperature ends | no limit | 1.703 to 2.658 V | R1, extracted cell, slow at 105 C to fast at -40 C | measured |
| prestudy_vsc_a3_sign | +1 | +1 | R1, schematic, every corner at -40 C and 105 C | met |
| prestudy_csc_a3_sign | -1 | -1 | R1, schematic, every corner at -40 C and 105 C | met |
| prestudy_sign_change_margin | at least 1.15 | 1.22 | R1, schematic, fast at -40 C | met |
| cell_hd3, gm_cell DC transfer | at most -68 dBc | -69.0 dBc | R1, extracted cell, slow at -40 C, input common mode +0.1 V | met |
| cell_drain_hd3 | at most -70 dBc | -87.3 dBc | R1, extracted cell, slow at -40 C | met |
| cell_g_error | -2 to 2 % | -0.33 % | R1, extracted cell, slow at 105 C | met |
| cell_csc_current_bias | at most 5 % | 1.44 % | R1, extracted cell, slow at -40 C | met |
| cell_s_headroom | at least 0.15 V | 0.21 V | R1, extracted cell, slow at -40 C, input common mode +0.1 V | met |
| cmfb_step_settle | at most 10 us | 8.7 us | R1, extracted cell, slow | met |
| cmfb_step_undershoot | at most 20 % | 0.002 % | R1, extracted cell, fast | met |
| startup_wrong_state | at most 100 us | 49.7 us | R1, extracted cell, slow | met |
| vds_loop_step_pm, closed replica loop after a 1 mV reference step | at least 55 deg | 64.0 deg | R1, schematic core, fast | met |
| trim_code | 0 | 0 (code 3) | R1, extracted cell, tt | met |
| trim_span | at least 12 % | 12.4 % | R1, extracted cell, tt | met |
| trim_step | at most 4 % | 4.72 % | R1, extracted cell, tt, code 0 to 1 | missed, pending |
| output_cm_mismatch, 20 samples | -50 to 50 mV | 4.5 mV | R1, extracted cell, tt | met |
| output_offset_mismatch, 20 samples | -10 to 10 mV | 15.4 mV (10 of 40 outside) | R1, extracted cell, tt, low range, sample 16 | missed, pending |
| op rows, X and Y common mode less VCM | -50 to 50 mV | 0.44 mV | R1, extracted cell, slow (ac, supply, noise and cmfb benches) | met |
| op rows, CMFB control voltages | 0.6 to 1.6 V | 0.86 to 1.07 V | R1, extracted cell, fast to slow | met |
| op rows, Vds_v of the replica and the cell | 250 to 420 mV | 287 to 337 mV | R1, fast to slow | met |
| noise shares, slow at 105 C | no limit | VSC 50.5 %, boosters 13.9 %, booster loads 12.6 % | R1, schematic | measured |

The usable swing, the largest of 1, 2 and 3 Vpp with HD3 at most -50 dBc, is at least 2 Vpp at
every corner and both temperature ends, with 3.6 dB of margin at slow, 105 C, and only typical at
105 C holds 3 Vpp (-51.7 dBc), so the filter is specified for 2 Vpp. At 2 Vpp the outputs sit between 1.703 and 2.658 V, and X and Y
between 0.918 and 1.858 V (datasheet, section 4.6).

This landing's clean run (R6, `.ci/run` on a fresh clone of its circuits) repeats every static
figure above within the printed precision, except where the replica's added devices moved the
fixed-seed mismatch draws or the trim steps: supply_rejection worst of 20 samples 48.1 dB (sample
10), hd3_mismatch worst -73.7 dBc (slow, sample 4), output_offset_mismatch 14.7 mV with 4 of 40
outside, output_cm_mismatch 4.0 mV, trim_step 4.67 %, startup_wrong_state 49.8 us and
hd3_gain_over_csc 27.1 dB. Those are R6's figures; the tables keep R1's.

The tuned mode is built at transistor level with its controller in d_cosim, and its rows are
not met yet. One tuned-mode row runs in CI, on the method by which the tuned benches take a
cutoff, and the block benches give the figures of its blocks (design notes, section 10.1). Its
transients cost 23 to 40 CPU-seconds a simulated microsecond (design notes, section 10.3), so
the tuned cutoff over the corners, lock, loop margin, spurs, tuned HD3 and the clock stop run
only in `make tuned`, which has not been run yet, and each stands on signoff/pending.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| tuned_method_low, three-tone cutoff in transient less the ac cutoff, static mode | -0.3 to 0.3 % | +0.019 % | R6, extracted cell, tt | met |
| tuned_method_high | -0.3 to 0.3 % | -0.104 % | R6, extracted cell, tt | met |
| tuned cutoff, lock, loop margin, spurs, tuned HD3, clock stop | as planned | not run | `make tuned` | pending |

The drawn gm_cell has its own configuration, signoff/gm_cell.toml, of kind analog. In R1 it
gave zero DRC errors in the kit's deck, an LVS match of 54 devices and 14 ports, 17,833 um² of
area (117.2 um by 152.2 um, with the sink units at w 8u), 1,322 fF of extracted wiring, and its G
within -0.306 % of the ideal-drain twin at every corner (cell_g_error, extracted, slow), and it
ends in SIGNOFF PASS. The project's own rule check (`python3 -m measure.layout_rules
build/gm_cell.gds` after `make layout`, on the same layout) gives 8.8 um as the largest distance
of an N+ point to a substrate tie (LU.b, at most 20 um) and 0.600 um of Metal5 beside plates over
10 um (at least 0.6 um).

The configurations apply three planted faults, each to a copy of the project: a CMFB compensation
capacitor drawn at a quarter of its area (tests/faults/small_cmfb_compensation.patch), which the
cmfb_pm row catches at 39.8 degrees (fast, high range), the RANGE pin of the Y bank wired to AVSS in the core
(tests/faults/bank_wiring.patch), which model_cutoff catches because the model is fitted from the
blocks (395.25 to 399.71 % in R1), and the sinks' substrate ties moved 30 um aside
(tests/faults/sinks_substrate_tie.patch), which the kit's DRC catches as 18 LU.b violations. All
three were caught in R1 (faults section of each configuration's report). The filter's run ends in
SIGNOFF OPEN: the two missed rows above are on signoff/pending with their reasons after three
recorded attempts each. The pre-study, the noise budget, each failure met with its fix, the
crossing runs and the model's fit are in doc/design_notes.rst, and doc/datasheet.rst is the IP's
datasheet. doc/linearity.rst holds the long distortion records made through the model. Those
records, the crossing runs and the 100-sample mismatch distribution were made on the earlier
design and have not been re-run on the present one.

## 3. Use

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45,
Magic, Icarus Verilog (iverilog and vvp, for the model and for tune_ctrl in d_cosim), the IHP SG13G2 kit under PDK_ROOT, GNU
make and Python 3 with NumPy and the klayout module (matplotlib only for `make plots`). `signoff` judges every row of
the specification from the benches, and only its last line SIGNOFF PASS means signed off. Until
then the run ends in SIGNOFF OPEN, and signoff/pending lists every unmet figure and every part not
built yet.

The two commands are given in the table below.

| Command | What it does |
|---|---|
| `make sim` | draws gm_cell, generates the netlists and runs the main benches (ac, hd3, power, startup, cmfb, model) at typical through `signoff sim`, each into its own folder build/sim/BENCH, and prints their figures and missed rows |
| `make test` | runs the unit tests of the measurement code, draws gm_cell and checks its LU.b and wide-metal spacing, then runs `signoff run` on each configuration in signoff/ |

`make sim` runs every main bench even when a row misses (output_offset_mismatch, for one), lists
the missed rows at the end and fails only when a bench could not run. It takes its cores from
make's `-j` (two when none is given), so `make -j 2 sim` runs two simulations at a time. On a
fresh clone of 660dd95 with an empty HOME, `make -j 2 sim` took 17.7 minutes of wall time beside a
full CI run and 22.9 CPU-minutes, printed the figures of every main bench (schematic and extracted
gm_cell, as each bench prints), and listed output_offset_mismatch as the one missed row.
`make prestudy` runs the pre-study at typical and at both temperature ends of slow and fast, and
`make crossings` runs each block's shortest bench at the crossing conditions, outside CI.
`make model-figures` runs the model bench with the transistor filter's hd3 and supply decks at
tt, slow and fast and over five mismatch samples at tt, and writes the model's HD3 and supply
rejection beside the transistors' into doc/design_notes.rst (section 6), outside CI.
`make linearity` and `make spectrum` run the long distortion records through the model fitted by
`make model-figures`, each with transistor checks, and write them into doc/linearity.rst, also
outside CI. `make mismatch`
runs the hd3 bench over 100 fixed-seed mismatch samples at slow and at fast and writes the
distribution into doc/design_notes.rst, and `make mismatch-groups` repeats the study of which
device group's mismatch moves HD3 (design notes, section 7), both outside CI. `make margins`
runs the hd3 bench at 2 and 3 Vpp at every corner and both temperature ends with every device's
Vds less Vdsat saved, and writes the device groups nearest the edge of their region into the
design notes (section 7). `make nodesets` and `make vds-loop-nodesets` regenerate the benches'
nodesets after a circuit or layout change. `make logic` compiles tune_ctrl and runs its
Icarus self-check. `make tuned-start` writes the loop's start values from settled runs at every
corner and temperature end, and `make tuned` runs the long tuned-mode benches and writes their
figures, failures too, into the design notes (section 10), both far outside CI's time. `make plots`
draws the datasheet's curves from the bench outputs of the last full run.
.ci/run installs what CI needs and calls `make test`.

## 4. Repository

The repository holds the sources below.

| Path | Content |
|---|---|
| cells/ | block subcircuits |
| benches/ | ngspice decks, the fixture they share, the prestudy, trim, model, nodeset, crossing, record and mismatch scripts, post.py |
| model/ | real-number SystemVerilog model of the filter and its tone testbench |
| rtl/ | tune_ctrl and its Icarus self-check |
| params/trim.spice | the committed trim code, included by every bench |
| layout/gm_cell.tcl | Magic script of the drawn gm_cell |
| measure/ | measurement code: spectrum, distortion, cutoff, phase margin, noise and its contributors, polynomial fit, model fit and runs, layout rules |
| tests/ | unit tests of measure/, with their inputs in tests/cases/ |
| signoff/ | locked limits and corners, railquietfilter.toml with the benches and project rows, gm_cell.toml for the drawn cell, pending |
| doc/ | datasheet, design review findings, design notes, linearity records, plots and their scripts |
