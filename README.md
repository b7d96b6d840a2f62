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
| railquietfilter | cells/railquietfilter.spice | top level |

The gm_cell core is drawn by layout/gm_cell.tcl (`make layout`), and doc/gm_cell_layout.png
shows it. `make netlists` generates three netlists from the cells: cells/filter_core_csc.spice
(every gm_cell replaced by gm_cell_csc), benches/gm_cell_loops.spice (the gm_cell core with open
booster loops) and benches/filter_schematic.spice (the filter on schematic cells), and it stops
when the CSC booster source line of gm_cell_csc (IREFC copy, R_c, diode and sinks) differs from
that of gm_cell, so that the twin keeps the cell's Vds_c. `make nodesets`
generates the nodesets of the filter benches from their operating points at typical and slow.

![gm_cell layout](doc/gm_cell_layout.png)

## 2. Results

Every transistor figure below is from one full `signoff run signoff/railquietfilter.toml` of the
committed circuits, as `.ci/run` ran it on a clean clone (run R1), at the corners that each row
names, and the worst corner is given. The model's figures are from `signoff sim signoff/railquietfilter.toml model` of the same
sources (run R2), which runs the same model bench as R1 and gave the same figures. The hd3_csc
figures are from `signoff sim signoff/railquietfilter.toml hd3_csc --corner tt` (run R6), made
after the CSC-only twin went to the cell's three R_c segments. The corners run as typical (tt, 3.3 V,
27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 105 C, passives bcs), and rows
with both temperature ends take each corner at -40 C and 105 C as well. The filter runs with the
extracted gm_cell (C-only, from layout/gm_cell.tcl) and every other block on its schematic, except
the noise bench, which runs the whole schematic as the specification asks, and the vds_loop bench,
which opens the loops of the schematic gm_cell core. The locked rows of the specification are in
the table below.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| hd3, 1 Vpp, 10 kHz, low range | at most -46 dBc | -75.1 dBc | R1, extracted cell, slow (tt -80.9, fast -80.7) | met |
| hd3_gain_over_csc | at least 6 dB | 27.0 dB | R6 (`signoff sim` of hd3_csc), extracted cell, twin on three R_c segments, tt (R1 read 27.5 dB on the four-segment twin) | met |
| hd3_stretch | at most -55 dBc | -75.1 dBc | R1, extracted cell, slow | met |
| supply_rejection, worst of 20 samples | at least 40 dB | 45.8 dB | R1, extracted cell, tt, high range | met |
| supply_rejection_stretch | at least 50 dB | 45.8 dB | R1, extracted cell, tt, high range | missed (stretch) |
| cutoff_low | 42.5 to 57.5 kHz | 49.8 kHz | R1, extracted cell, tt | met |
| cutoff_high | 170 to 230 kHz | 199.2 kHz | R1, extracted cell, tt | met |
| cutoff_low_spread | no limit | 35.5 to 68.4 kHz | R1, extracted cell, slow at 105 C to fast at -40 C | measured |
| cutoff_high_spread | no limit | 141.8 to 274.4 kHz | R1, extracted cell, slow at 105 C to fast at -40 C | measured |
| passband_gain | -1 to 0.5 dB | -0.047 dB | R1, extracted cell, tt, both ranges | met |
| noise, 1 kHz to cutoff | at most 150 uVrms | 125.6 uVrms | R1, schematic, slow at 105 C | met |
| power | at most 2.4 mW | 1.98 mW | R1, extracted cell, tt, both ranges | met |
| cmfb_pm | at least 55 deg | 60.7 deg | R1, extracted cell, fast, high range | met |
| vds_loop_pm | at least 55 deg | 61.0 deg | R1, schematic core, slow (CSC booster loop) | met |
| startup | at most 100 us | 18.7 us | R1, extracted cell, slow | met |
| function, 10 kHz gain after start-up | -1.5 to 0.5 dB | -0.053 to -0.016 dB | R1, extracted cell, slow to fast | met |
| model_cutoff, both ranges | at most 5 % | 0.43 % (tt 0.18, slow 0.39, fast 0.43) | R2, model against the extracted-cell filter | met |

The project's own rows in signoff/railquietfilter.toml hold the design review's checks, and
their worst figures are in the table below. The model's HD3 and supply rejection have no limit and
are taken outside CI by `make model-figures` (design notes, section 6).

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| passband_peaking, both ranges, both temperature ends | at most 0.1 dB | 0.032 dB | R1, extracted cell, fast at -40 C, low range (high range 0.008 dB) | met |
| hd3_temperature_ends | at most -46 dBc | -66.1 dBc | R1, extracted cell, slow at 105 C | met |
| csc_only_cutoff, CSC-only filter's cutoff against the filter's | -2 to 2 % | 15.4 % with the twin latched in the operating point, +0.25 % on its working state | R6, twin on schematic, tt (design notes, section 3) | missed until the bench has nodesets of the twin |
| hd3_mismatch, 10 samples at each corner | at most -46 dBc | -62.3 dBc | R1, extracted cell, slow, sample 10 (tt -68.9, fast -69.7) | met |
| cell_a3_mean and cell_a3_sigma, 10 samples | no limit | -0.0016 and 0.0014 /V² (nominal -0.00104) | R1, extracted cell, tt | measured |
| hd3_2vpp, 2 Vpp | at most -50 dBc | -57.3 dBc | R1, extracted cell, slow (tt -62.9, fast -64.1) | met |
| hd3_swing, 3 Vpp | no limit | -37.4 dBc | R1, extracted cell, slow (tt -46.0, fast -49.5) | measured |
| prestudy_vsc_a3_sign | +1 | +1 | R1, schematic, every corner at -40 C and 105 C | met |
| prestudy_csc_a3_sign | -1 | -1 | R1, schematic, every corner at -40 C and 105 C | met |
| prestudy_sign_change_margin | at least 1.15 | 1.22 | R1, schematic, fast at -40 C | met |
| cell_hd3, gm_cell DC transfer | at most -68 dBc | -69.0 dBc | R1, extracted cell, slow at -40 C, input common mode +0.1 V | met |
| cell_drain_hd3 | at most -70 dBc | -87.3 dBc | R1, extracted cell, slow at -40 C | met |
| cell_g_error | -2 to 2 % | -0.33 % | R1, extracted cell, slow at 105 C | met |
| cell_csc_current_bias | at most 5 % | 1.44 % | R1, extracted cell, slow at -40 C | met |
| cell_s_headroom | at least 0.15 V | 0.21 V | R1, extracted cell, slow at -40 C, input common mode +0.1 V | met |
| cmfb_step_settle | at most 10 us | 8.7 us | R1, extracted cell, slow | met |
| cmfb_step_undershoot | at most 20 % | 0.10 % | R1, extracted cell, slow | met |
| startup_wrong_state | at most 100 us | 48.9 us | R1, extracted cell, slow | met |
| trim_code | 0 | 0 (code 3) | R1, extracted cell, tt | met |
| trim_span | at least 12 % | 12.4 % | R1, extracted cell, tt | met |
| trim_step | at most 4 % | 4.70 % | R1, extracted cell, tt, code 0 to 1 | missed, pending |
| output_cm_mismatch, 20 samples | -50 to 50 mV | 4.5 mV | R1, extracted cell, tt | met |
| output_offset_mismatch, 20 samples | -10 to 10 mV | 12.4 mV | R1, extracted cell, tt | missed, pending |
| op rows, X and Y common mode less VCM | -50 to 50 mV | 28.7 mV | R1, extracted cell, cmfb bench, slow (0.5 mV in the ac, supply and noise benches) | met |
| op rows, CMFB control voltages | 0.6 to 1.6 V | 1.03 to 1.23 V | R1, extracted cell, every corner | met |
| op rows, Vds_v of the replica and the cell | 250 to 420 mV | 287 to 337 mV | R1, fast to slow | met |
| noise shares, slow at 105 C | no limit | VSC 52.0 %, boosters 14.3 %, booster loads 12.7 % | R1, schematic | measured |

The drawn gm_cell has its own configuration, signoff/gm_cell.toml, of kind analog: zero DRC
errors in the kit's deck, an LVS match, 16,427 um² of area, 1,220 fF of extracted wiring, and
its G within -0.33 % of the ideal-drain twin at every corner (cell_g_error, extracted). It ends in
SIGNOFF PASS. The project's own rule check gives 4.8 um as the largest distance of an N+ point to
a substrate tie (LU.b, at most 20 um) and no wide-metal spacing under its limit.

The configurations apply three planted faults, each to a copy of the project: a CMFB compensation
capacitor drawn at a quarter of its area (tests/faults/small_cmfb_compensation.patch), which the
cmfb_pm row catches at 40.8 degrees, the RANGE pin of the Y bank wired to AVSS in the core
(tests/faults/bank_wiring.patch), which model_cutoff catches because the model is fitted from the
blocks (396.5 to 400.3 % in R1), and the sinks' substrate ties moved 30 um aside
(tests/faults/sinks_substrate_tie.patch), which the kit's DRC catches as LU.b. The filter's run
ends in SIGNOFF OPEN: the two missed rows above are on signoff/pending with their reasons after
three recorded attempts each. The pre-study, the noise budget, each failure met with its fix, the
crossing runs and the model's fit are in doc/design_notes.rst, and doc/datasheet.rst is the IP's
datasheet. doc/linearity.rst holds the long distortion records made through the model.

## 3. Use

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45,
Magic, Icarus Verilog (iverilog and vvp, for the model), the IHP SG13G2 kit under PDK_ROOT, GNU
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
fresh clone `make -j 2 sim` took 27 minutes, 15 of them in the hd3 bench with its 10 mismatch
samples, and every bench ran with output_offset_mismatch as the one missed row.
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
nodesets after a circuit or layout change. `make plots`
draws the datasheet's curves from the bench outputs of the last full run.
.ci/run installs what CI needs and calls `make test`.

## 4. Repository

The repository holds the sources below.

| Path | Content |
|---|---|
| cells/ | block subcircuits |
| benches/ | ngspice decks, the fixture they share, the prestudy, trim, model, nodeset, crossing, record and mismatch scripts, post.py |
| model/ | real-number SystemVerilog model of the filter and its tone testbench |
| params/trim.spice | the committed trim code, included by every bench |
| layout/gm_cell.tcl | Magic script of the drawn gm_cell |
| measure/ | measurement code: spectrum, distortion, cutoff, phase margin, noise and its contributors, polynomial fit, model fit and runs, layout rules |
| tests/ | unit tests of measure/, with their inputs in tests/cases/ |
| signoff/ | locked limits and corners, railquietfilter.toml with the benches and project rows, gm_cell.toml for the drawn cell, pending |
| doc/ | datasheet, design review findings, design notes, linearity records, plots and their scripts |
