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
booster loops) and benches/filter_schematic.spice (the filter on schematic cells). `make nodesets`
generates the nodesets of the filter benches from their operating points at typical and slow.

![gm_cell layout](doc/gm_cell_layout.png)

## 2. Results

Every transistor figure below is from one full `signoff run signoff/railquietfilter.toml` of the
committed circuits (run R1), at the corners that each row names, and the worst corner is given.
The model's figures are from `signoff sim signoff/railquietfilter.toml model` of the committed
sources (run R2), which runs the same model bench as R1. `.ci/run` on a clean clone of the same
sources (run R4, 1,384 s) repeated every figure of R1 and R2 to the printed digit, and judged the
passband_peaking row and the bank-wiring fault with the final model. The corners run as typical (tt, 3.3 V,
27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 105 C, passives bcs), and rows
with both temperature ends take each corner at -40 C and 105 C as well. The filter runs with the
extracted gm_cell (C-only, from layout/gm_cell.tcl) and every other block on its schematic, except
the noise bench, which runs the whole schematic as the specification asks, and the vds_loop bench,
which opens the loops of the schematic gm_cell core. The locked rows of the specification are in
the table below.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| hd3, 1 Vpp, 10 kHz, low range | at most -46 dBc | -64.3 dBc | R1, extracted cell, slow (tt -70.0, fast -70.2) | met |
| hd3_gain_over_csc | at least 6 dB | 17.0 dB | R1, extracted cell, tt | met |
| hd3_stretch | at most -55 dBc | -64.3 dBc | R1, extracted cell, slow | met |
| supply_rejection, worst of 20 samples | at least 40 dB | 44.8 dB | R1, extracted cell, tt, high range | met |
| supply_rejection_stretch | at least 50 dB | 44.8 dB | R1, extracted cell, tt, high range | missed (stretch) |
| cutoff_low | 42.5 to 57.5 kHz | 49.8 kHz | R1, extracted cell, tt | met |
| cutoff_high | 170 to 230 kHz | 199.0 kHz | R1, extracted cell, tt | met |
| cutoff_low_spread | no limit | 35.5 to 68.5 kHz | R1, extracted cell, slow at 105 C to fast at -40 C | measured |
| cutoff_high_spread | no limit | 141.6 to 274.5 kHz | R1, extracted cell, slow at 105 C to fast at -40 C | measured |
| passband_gain | -1 to 0.5 dB | -0.046 dB | R1, extracted cell, tt, both ranges | met |
| noise, 1 kHz to cutoff | at most 150 uVrms | 120.1 uVrms | R1, schematic, slow at 105 C | met |
| power | at most 2.4 mW | 1.98 mW | R1, extracted cell, tt, both ranges | met |
| cmfb_pm | at least 55 deg | 60.2 deg | R1, extracted cell, fast, high range | met |
| vds_loop_pm | at least 55 deg | 58.6 deg | R1, schematic core, slow (CSC booster loop) | met |
| startup | at most 100 us | 18.7 us | R1, extracted cell, slow | met |
| function, 10 kHz gain after start-up | -1.5 to 0.5 dB | -0.052 to -0.015 dB | R1, extracted cell, slow to fast | met |
| model_cutoff, both ranges | at most 5 % | 0.37 % (tt 0.17, slow 0.34, fast 0.37) | R2, model against the extracted-cell filter | met |

The project's own rows in signoff/railquietfilter.toml hold the design review's checks and the
model's other figures; their worst figures are in the table below.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| passband_peaking, both ranges, both temperature ends | at most 0.1 dB | 0.032 dB | R4, extracted cell, fast at -40 C, low range (high range 0.007 dB) | met |
| hd3_temperature_ends | at most -46 dBc | -64.3 dBc | R1, extracted cell, slow at -40 C | met |
| hd3_mismatch, 10 samples | at most -46 dBc | -53.7 dBc | R1, extracted cell, tt | met |
| hd3_swing, 2 Vpp and 3 Vpp | no limit | -45.8 and -33.1 dBc | R1, extracted cell, slow (tt -49.0 and -37.1) | measured |
| prestudy_vsc_a3_sign | +1 | +1 | R1, schematic, every corner at -40 C and 105 C | met |
| prestudy_csc_a3_sign | -1 | -1 | R1, schematic, every corner at -40 C and 105 C | met |
| prestudy_sign_change_margin | at least 1.15 | 1.22 | R1, schematic, fast at -40 C | met |
| cell_hd3, gm_cell DC transfer | at most -68 dBc | -66.9 dBc | R1, extracted cell, fast at -40 C, input common mode +0.1 V | missed, pending |
| cell_drain_hd3 | at most -70 dBc | -87.4 dBc | R1, extracted cell, slow at -40 C | met |
| cell_g_error | -2 to 2 % | -0.31 % | R1, extracted cell, slow at 105 C | met |
| cell_csc_current_bias | at most 5 % | 1.04 % | R1, extracted cell, slow at -40 C | met |
| cell_s_headroom | at least 0.15 V | 0.29 V | R1, extracted cell, slow at -40 C, input common mode +0.1 V | met |
| cmfb_step_settle | at most 10 us | 8.8 us | R1, extracted cell, slow | met |
| cmfb_step_undershoot | at most 20 % | 0.09 % | R1, extracted cell, slow | met |
| startup_wrong_state | at most 100 us | 48.9 us | R1, extracted cell, slow | met |
| trim_code | 0 | 0 (code 3) | R1, extracted cell, tt | met |
| trim_span | at least 12 % | 12.3 % | R1, extracted cell, tt | met |
| trim_step | at most 4 % | 4.67 % | R1, extracted cell, tt, code 0 to 1 | missed, pending |
| output_cm_mismatch, 20 samples | -50 to 50 mV | 4.2 mV | R1, extracted cell, tt | met |
| output_offset_mismatch, 20 samples | -10 to 10 mV | 16.2 mV | R1, extracted cell, tt | missed, pending |
| op rows, X and Y common mode less VCM | -50 to 50 mV | 27.6 mV | R1, extracted cell, cmfb bench, slow (0.5 mV in the ac, supply and noise benches) | met |
| op rows, CMFB control voltages | 0.6 to 1.6 V | 1.03 to 1.23 V | R1, extracted cell, every corner | met |
| op rows, Vds_v of the replica and the cell | 250 to 420 mV | 287 to 337 mV | R1, fast to slow | met |
| noise shares, slow at 105 C | no limit | VSC 52.2 %, boosters 14.3 %, booster loads 12.8 % | R1, schematic | measured |
| model_hd3, 1 Vpp, 10 kHz, low range | no limit | -63.7 dBc (slow; tt -69.9, fast -70.9) | R2, model | measured |
| model_hd3_difference, model less transistors | no limit | -0.71 to +0.54 dB (fast to slow) | R2, model and extracted-cell filter | measured |
| model_supply_rejection, 5 samples | no limit | 65.9 dB low range, 50.4 dB high range, worst of 5 | R2, model, tt | measured |
| model_bench_supply_rejection, same 5 samples | no limit | 68.5 dB low range, 52.1 dB high range, worst of 5 | R2, extracted-cell filter, tt | measured |

The drawn gm_cell has its own configuration, signoff/gm_cell.toml, of kind analog: zero DRC
errors in the kit's deck, an LVS match, 16,661 um² of area, 1,235 fF of extracted wiring, and
its G within -0.31 % of the ideal-drain twin at every corner (cell_g_error, extracted). It ends in
SIGNOFF PASS. The project's own rule check gives 4.8 um as the largest distance of an N+ point to
a substrate tie (LU.b, at most 20 um) and no wide-metal spacing under its limit.

The configurations apply three planted faults, each to a copy of the project: a CMFB compensation
capacitor drawn at a quarter of its area (tests/faults/small_cmfb_compensation.patch), which the
cmfb_pm row catches at 39.9 degrees, the RANGE pin of the Y bank wired to AVSS in the core
(tests/faults/bank_wiring.patch), which model_cutoff catches because the model is fitted from the
blocks (399 % in R4), and the sinks' substrate ties moved 30 um aside
(tests/faults/sinks_substrate_tie.patch), which the kit's DRC catches as LU.b. The filter's run
ends in SIGNOFF OPEN: the three missed rows above are on signoff/pending with their reasons after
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
| `make sim` | runs the main benches (ac, hd3, power, startup, cmfb, model) at typical through `signoff sim` and prints their figures |
| `make test` | runs the unit tests of the measurement code, draws gm_cell and checks its LU.b and wide-metal spacing, then runs `signoff run` on each configuration in signoff/ |

`make prestudy` runs the pre-study at typical and at both temperature ends of slow and fast, and
`make crossings` runs each block's shortest bench at the crossing conditions, outside CI.
`make linearity` and `make spectrum` run the long distortion records through the fitted model, each
with transistor checks, and write them into doc/linearity.rst, also outside CI. `make plots`
draws the datasheet's curves from the bench outputs of the last full run.
.ci/run installs what CI needs and calls `make test`.

## 4. Repository

The repository holds the sources below.

| Path | Content |
|---|---|
| cells/ | block subcircuits |
| benches/ | ngspice decks, the fixture they share, the prestudy, trim, model, nodeset, crossing and record scripts, post.py |
| model/ | real-number SystemVerilog model of the filter and its tone testbench |
| params/trim.spice | the committed trim code, included by every bench |
| layout/gm_cell.tcl | Magic script of the drawn gm_cell |
| measure/ | measurement code: spectrum, distortion, cutoff, phase margin, noise and its contributors, polynomial fit, model fit and runs, layout rules |
| tests/ | unit tests of measure/, with their inputs in tests/cases/ |
| signoff/ | locked limits and corners, railquietfilter.toml with the benches and project rows, gm_cell.toml for the drawn cell, pending |
| doc/ | datasheet, design review findings, design notes, linearity records, plots and their scripts |
