# lilac-lumen

lilac-lumen is a 250 Mb/s photodiode receiver front end in SKY130 for the optical serial port of an industrial microcontroller. It turns the current of a 500 fF photodiode into a differential voltage with at least 73 dBohm of transimpedance over a band of 202 to 310 MHz across the corners, drives 100 fF per output side, keeps an open eye from 10 uA to 500 uA peak-to-peak, and trims its own offset at start-up.

The input is a regulated cascode (RGC) whose booster is a cascoded CMOS inverter in lvt devices, loaded by an NMOS active inductor. The technique follows "Investigation of a cascoded inverter as the booster of a regulated cascode structure in 90 nm CMOS for a low-power 10 Gb/s optical communication receiver" (Section 3). A resistor-loaded post-amplifier compares the RGC output with its own 200 ns average, so the mean photocurrent drops out, and a pair of source followers drives the outputs. The post-amplifier's loads on device capacitance set the band edge, after the pair's noise, so that the decision sees little noise beyond the band. At start-up two successive-approximation searches in SystemVerilog set a 6-bit trim DAC in the post-amplifier loads, reading the output sign with a StrongARM comparator whose inputs are crossed for the second search. The logic holds the mean of the two codes, with a steered half unit of the DAC as the half step, so the comparator's own offset cancels and the residual stays within half a step.

A limiting amplifier (`limamp`) follows the front end. Four resistor-loaded PMOS stages raise the 60 mV pp that 10 uA gives at `outp` and `outn` to a rail-to-rail `data`, and a 7-bit current DAC at a tap of stage 1's loads trims its own offset. The logic searches that code after the front end's, in the dark, taking each step from the majority of 15 samples of `data`, because the noise there is larger than the step. The top level `optical_rx` holds the front end and the limiting amplifier. A `pd` input switches the whole receiver off and holds both trim codes, and waking runs only the settle phase, so data may already be on the line.

```
                 +-------+ rgc_out +----------------+ pa_p, pa_n +--------+ outp, outn
 photodiode  in  |  rgc  |-------->| postamp        |----------->| buffer |-----+--> 100 fF each
 500 fF   ------>|       |         |  + RC average  |      ^     +--------+     |
                 +-------+         +----------------+      |                    v
                     ^ settle            ^ settle     +---------+        +------------+
                     |                   |            | trimdac |        | comparator |
                     |                   |            +---------+        +------------+
                     |                   |                 ^ code, half    ^ compare, | decision
                     |                   |                 |               | swap     |
                  +-------------------------------------------------------------------+
                  | calibration logic (SystemVerilog, run through d_cosim)            |<-- clk, rst_n, pd
                  +-------------------------------------------------------------------+
 iref (10 uA) --> bias --> nbias, ntail, pbias, vcn, vcp          ltrim |    ^ data
                                                                        v    |
 outp, outn -----------------------------------------------------> limamp (4 stages, trim) --> data
 pd --> bias lines off, gate5 and the top of R_G to vss, in shunted to vss
```

| mode | entered by | what the receiver does |
|---|---|---|
| reset | `rst_n` low | codes at mid-scale, `settle` high, `trimmed` and `done` low |
| calibration | reset released with `pd` low, or a wake with `trimmed` low | 16 settle cycles, the two front-end searches, then the limiting amplifier's search; needs a dark or steadily lit input |
| receive | the end of calibration or wake | codes held, `done` high, `data` valid |
| power-down | `pd` high; the host turns `iref` off | bias lines, `gate5` and R_G off, `in` shunted to vss, `settle` high, codes and `trimmed` held |
| wake | `pd` low with `trimmed` high | 16 settle cycles, then receive with the held codes |

## Results

`doc/datasheet.md` holds every figure with its corner and its source, from one `.ci/run` of commit 9123301, in which all eight configurations ended `SIGNOFF PASS`. The table below is its summary at the worst corner. Every leaf cell of the front end is drawn, and in every bench each of them is its layout, extracted by Magic with capacitance only, with estimated wire loads on the nets between the leaves. The limiting amplifier is still a schematic. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 105 C) and ff_cold (1.89 V, -40 C), with resistors and capacitors high at the slow corners and low at the fast one.

| row | limit | tt | worst corner | bench |
|---|---|---|---|---|
| transimpedance at 20 MHz | at least 66 dBohm | 75.3 | 73.5 (ff_cold) | ac |
| -3 dB bandwidth | at least 180 MHz | 246 | 202 (ss_hot) | ac |
| booster loop phase margin, whole receiver | at least 50 deg | 61.2 | 58.8 (ff_cold) | loop |
| booster loop phase margin, core alone (`signoff/rgc.toml`) | at least 50 deg | 60.3 | 57.7 (ff_cold) | loop |
| input-referred noise to 180 MHz, estimate from .noise | at most 200 nA rms | 131 | 134 (ss_hot) | noise |
| eye height, 10 uA and 500 uA | at least 50 % | 79.6, 87.3 | 74.6 (ff_cold, 10 uA) | eye |
| eye width, 10 uA and 500 uA | at least 0.7 UI | 0.96, 0.95 | 0.93 (ss_cold, 500 uA) | eye |
| offset after trim | at most 6 mV | 0.40 | 0.48 (ff_cold) | calibration |
| offset after trim, 10 mismatch samples at tt | at most 6 mV | 0.36 (worst sample) | | calibration |
| offset after trim, 10 mismatch samples at ss_cold (own row) | at most 6 mV | | 1.52 (worst sample) | calibration |
| offset before trim, settled at mid-code, reported | | -0.27; sigma 6.5 over 10 samples | -0.27 (ss_hot) | calibration |
| output at mid-code at the first compare of the search, reported | | -0.86 | -4.0 (ss_cold) | calibration |
| calibration time of the front end, reported | | 1.58 us | | calibration |
| comparator offset, sigma of 30 signed samples | at most 1.5 mV | 1.03 in the receiver, 1.05 alone (`signoff/comparator.toml`) | | comparator |
| power, dark input | at most 4.5 mW | 1.85 | | power |
| bit errors on `outp - outn` over one PRBS-7 period at 10 uA after start-up and trim | 0 | 0 | 0 at every corner | system |
| model transimpedance against the transistors | at most 10 % | 3.5 | | model |
| model bandwidth against the transistors | at most 10 % | 4.6 | | model |
| calibration logic bench, failures | 0 | 0 | | logic |
| outputs unknown after reset | 0 | 0 | | logic |
| routing and antenna violations | 0 | 0 | | flow |
| setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 21.6, 0.15 | | flow |
| input for a 1e-12 bit error ratio (stretch) | at most 2 uA pp | 3.12 | 3.38 (ff_cold), out of reach | model |
| mid-band input resistance (stretch) | at most 60 ohm | 33.3 | 53.2 (ss_hot) | ac |

The rows of the limiting amplifier and of the whole circuit are the project's own, in `signoff/receiver.toml`. The limiting amplifier's come from its block bench, its input driven through 500 ohm (the buffer's output resistance) at 0.40 and at 0.55 V of common mode, the worse of the two. The others come from one chained run of the whole circuit at each corner, with the extracted front end, the limiting amplifier's schematic and the logic in d_cosim: power-up and both searches in the dark, PRBS-7 at 10 uA and at 500 uA, a 1010 pattern at both, light off, power-down dark and with 500 uA of steady light, and a wake with 10 uA PRBS-7 on the line.

| row | limit | tt | worst corner | bench |
|---|---|---|---|---|
| limiting amplifier gain to the stage-4 outputs | at least 38 dB | 40.7 | 39.6 (ff_cold) | limamp |
| limiting amplifier bandwidth | at least 500 MHz | 697 | 558 (ss_hot) | limamp |
| limiting amplifier input capacitance, each side | at most 60 fF | 48.7 | 55.0 (ss_cold) | limamp |
| limiting amplifier offset after its trim, at its input | at most 1 mV | 0.11 | 0.16 (ss_hot) | limamp |
| the same, 10 mismatch samples at tt | at most 1 mV | 0.25 (worst sample) | | limamp |
| bit errors on `data`, one PRBS-7 period at 10 and 500 uA | 0 | 0, 0 | 0 at every corner | system |
| duty cycle of `data`, 1010 at 10 uA and 500 uA | 45 to 55 % | 50.7, 51.4 | 52.3 (ss_cold, 500 uA) | system |
| jitter of `data`, peak to peak over one PRBS-7 period at 10 uA | at most 0.2 UI | 0.042 | 0.045 (ff_cold) | system |
| supply current in power-down, dark and with 500 uA of light | at most 1 uA at tt | 0.090, 0.047 | 0.18 (ss_hot, dark), reported | system |
| `in` in power-down with 500 uA of light | at least -50 mV | -23.8 | -33.4 (ss_hot) | system |
| wake, `pd` low to the end of the last wrong bit on `data` | at most 3 us | 0.41 | 0.52 (ss_cold) | system |
| bit errors on `data` over the last PRBS-7 period after the wake | 0 | 0 | 0 at every corner | system |
| power of the limiting amplifier's supply pin while it receives | at most 1.5 mW | 0.79 | | system |

The model rows come from the model, the logic rows from the RTL in Icarus and the flow rows from the routed logic. Each drawn leaf has a configuration of kind analog of its own, which runs DRC (the PDK's KLayout deck and Magic's full rules), LVS and extraction, and holds the leaf alone to one row at the four corners:

| leaf | its own row | limit | tt | worst corner | size |
|---|---|---|---|---|---|
| `rgc` | booster loop phase margin, core alone | at least 50 deg | 60.4 | 57.8 (ff_cold) | 54.0 x 56.0 um, 3024 um2 |
| `rgc_filter` | larger bypass on-resistance, settle high | at most 20 kohm | 3.4 | 6.4 (ss_hot) | 91.2 x 61.2 um, 5581 um2 |
| `bias` | worst line current error into a consumer unit | at most 10 % | 4.6 | 8.9 (ss_cold) | 35.6 x 22.8 um, 812 um2 |
| `postamp` | gain at 20 MHz, single-ended in to differential out | at least 4.2 | 6.26 | 6.05 (ff_cold) | 66.4 x 84.0 um, 5576 um2 |
| `trimdac` | worst DNL, and over 10 mismatch samples | at most 0.5 LSB | 0.036; 0.28 (worst sample) | 0.045 (ss_hot) | 91.4 x 49.1 um, 4483 um2 |
| `buffer` | gain at 20 MHz | at least 0.75 | 0.868 | 0.849 (ss_hot) | 25.2 x 24.1 um, 607 um2 |
| `comparator` | offset sigma of 30 signed samples, comparator alone | at most 1.5 mV | 1.05 | | 35.6 x 62.6 um, 2229 um2 |

The leaves cover 22300 um2 together (`doc/figures/leaves_layout.png`). Nothing up to metal1 lies under a MIM, because the kit's rule capm.10 forbids a MIM edge across those layers; neither deck that signoff runs checks it, so `make capm` does, and the pending list says so. Magic extracts about 0.1 fF/um2 of metal4-over-metal3 capacitance across each MIM that the top plate should shield (242 fF beside the 5 pF of C_avg), which is left in as a pessimistic figure.

The sensitivity row is out of reach in this architecture and stands in `signoff/pending` with its figure: the RGC's own noise sources alone would hold it above 2 uA pp at the narrowest band the bandwidth row allows (the analysis and three attempts are in `doc/failures.md`). The model's 3.12 uA pp at tt follows from 181 nA rms of noise at the decision (10 kHz to 3 GHz over the 20 MHz transimpedance), the trim residual of one part at three sigma (0.55 mV at the output, 0.09 uA at the input) and an eye factor of 0.87, most of whose loss is the 200 ns average's wander. The noise bench reads 156 to 192 nA to 3 GHz over the corners (ff_cold highest). The model's bandwidth error grew from 0.6 to 4.8 % as the leaves were drawn (1.9 % at tt with every leaf a schematic). Part of it is that the model takes each extracted coupling capacitance as one to ground, where the differential lines, and the post-amplifier's input and output, swing against each other.

The model (`model/`) is built on block runs at each corner and is compared with the transistors' own ac run in the same bench. It takes every leaf's devices from its schematic and the wiring capacitance of every drawn leaf from its extraction. It reproduces the paper's input-resistance, booster-gain and transimpedance equations beside the forms that this design needs (M2 in triode, body effect, R_G for the paper's ro7), and `make rin-sweep` sets its input resistance against a transistor sweep of booster width (`doc/rin_sweep.md`, from an earlier run on the schematic core). `make trim-yield` at commit 9123301 ran the start-up trim over 100 fixed-seed mismatch samples at tt: every sample ends within 0.72 mV, the signed offset after the trim has a mean of 0.10 mV and a sigma of 0.32 mV, and the settled offset before the trim a mean of -0.53 mV and a sigma of 8.3 mV (`doc/trim_yield.md`).

The model also carries the limiting amplifier (`model/limamp.py`): the gain and band of each stage from its pair's gm, its output resistance and the capacitance on its output node, the input capacitance with the Miller part, the offset from the kit's Pelgrom terms, and the trim's step and reach. At tt it reads 41.5 dB and 770 MHz against the block bench's 40.7 dB and 697 MHz, about 10 % apart in each, and the step (0.263 against 0.266 mV) and input capacitance (48.6 against 48.7 fF) within 1 %. Part of the gain difference is ngspice's own: under the compatibility mode that the kit needs, an .ac reads about 0.13 dB a stage less than gm R from the same operating point (`doc/failures.md`), so those two rows are reported, not held. The trim reaches 4.5 sigma of the model's offset on either side of mid-code.

The trim's settle phase is sixteen clock cycles (640 ns). With eight, 3 to 7 of 10 mismatch samples at ss_cold ended 12 to 29 mV off, because the bias lines start slowly there and the RGC output was still moving when `settle` fell. The calibration bench now has a row of its own for 10 mismatch samples at ss_cold.

The mismatch rows come from fixed seeds, and a change in the netlist deals every device a new draw. Over the sets of draws seen so far, the comparator's sigma of 30 samples read 0.75, 1.15, 0.83, 0.66, 0.83, 1.01, 1.05 and 1.03 mV, so its margin to 1.5 mV is smaller than one run suggests. Its offset no longer reaches the trimmed output: half the sum of the straight and the crossed offset has a sigma of about 0.12 mV, the resolution of the bench's ramp (comparator bench, `chopped_offset_mv`). Every trim DAC unit and the half unit are separate devices, so each draws its own mismatch. `make gain-mismatch` moved the input resistance at tt from 30.5 to 39.6 ohm over its 10 samples in an earlier run, against 32.5 ohm without mismatch, so a part at ss_hot could read somewhat above the nominal 53 ohm.

At the crossed corners of `make crossed` at commit 9123301 (`doc/crossed_corners.md`, the circuits of this release) every row of the specification is met. The bandwidth is 218 to 267 MHz there, the noise to 180 MHz at most 140 nA (ff_hot_low_supply) and the input resistance at most 48 ohm (fs_hot). At the 500 uA peak M5 stays saturated at every crossed corner, by 20 mV at fs_hot (op_devices, schematic); `make op` at the locked corners was not rerun after power-down was added (8 mV at ss_hot before). The limiting amplifier's gain misses its 38 dB budget when hot with typical or low resistors, because at ss_hot the high resistors hide the loss of gm and output resistance with temperature. It misses at three hot crossed corners (36.4 dB at ff_hot_low_supply, the lowest of the seven), and lowest of all at fast transistors, 1.89 V and 105 C with low resistors and capacitors: the locked ff pairing of resistors and capacitors, inside the stated supply and temperature ranges, which neither the locked nor the crossed corners run. `data` is free of errors at ss_hot with room, but the margin is gone, so it stands in the pending list as `limamp-gain-hot` while the stage sizes are reworked.

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`). It runs every bench at every corner and in fixed-seed mismatch runs, holds each figure to the specification's limits, and checks the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Getting started

On a fresh machine of this kind these two commands do all the set-up (a Python environment in `.venv` with the packages of `requirements.txt`):

| command | what it does |
|---|---|
| `make system` | builds the netlists, the logic and the stimuli, then runs the whole circuit at tt in one chained run (power-up, both trims, PRBS-7 at 10 and 500 uA, 1010 at both, light off, power-down dark and lit, wake with data on the line) and prints its figures (`CORNER=ss_cold` for another corner) |
| `make test` | the unit tests, the check of the kit's MIM rule on every drawn cell, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the Debian packages it needs and calls `make test`, then prints the pending list and the CPU time of each bench in each configuration. The run of 1be192c, alone on the machine's 8 cores, took 35 minutes 4 seconds with every configuration `SIGNOFF PASS`, over the 30-minute aim that the run of acf47bf met in 27 minutes 36 seconds (`doc/failures.md`, "CI time"; pending `ci-time`). Other targets:

| command | what it does |
|---|---|
| `make layout` | draws every leaf with Magic into `build/layout/CELL.gds` (`make all` does this too) |
| `make capm` | checks the kit's rule capm.10 (nothing up to metal1 straddles a MIM edge) on every drawn cell, which the decks that signoff runs leave out |
| `make op` | the input stage's node headroom at 0 and 500 uA at every corner on the extracted core, and the saturation margins of M1 to M6 on the schematic |
| `make gain-mismatch` | the ac bench over 10 fixed-seed mismatch samples at tt |
| `make crossed` | the short benches at the crossed corners of `crossed/receiver.toml`, then writes `doc/crossed_corners.md` |
| `make figures` | redraws `doc/figures/leaves_layout.png` from the layouts with KLayout (`$PYTHON_EXE` must have the klayout module) |
| `make model` | the model bench at one corner (`CORNER=tt` by default), with the transistors' ac run beside it |
| `make rin-sweep` | input resistance against the width of the booster and of M5, transistors and model, into `doc/rin_sweep.md` |
| `make trim-yield` | the calibration bench over 100 fixed-seed mismatch samples at tt with the model beside it, into `doc/trim_yield.md` (about 40 minutes on three cores) |
| `make logic` | the calibration logic's search bench and reset test in Icarus |
| `make flow` | the calibration logic through the stock OpenROAD flow on sky130hd (about 3 minutes) |
| `make datasheet RUN="..."` | rewrites `doc/datasheet.md` and its plots from the last `make signoff`, naming that run |

## Repository

| path | contents |
|---|---|
| `cells/*.sch` | the leaf cells as xschem schematics: `rgc`, `rgc_filter` (the bias filters of the input stage), `postamp`, `trimdac`, `buffer`, `comparator`, `bias`, and the limiting amplifier `limamp`, not drawn yet |
| `cells/receiver.spice` | the receiver: `receiver_open` wires the leaves together with estimated wire loads and leaves the booster loop open between `boost` and `gate5`, and `receiver` joins them |
| `cells/optical_rx.spice` | the top level: the receiver and the limiting amplifier, with its own supply pin |
| `layout/*.tcl` | every leaf drawn in Magic with the PDK's device generators, one script a cell; `draw.tcl` holds the helpers they share |
| `layout/capm_straddle.drc` | the KLayout check of the kit's MIM rule capm.10 (`make capm`) |
| `rtl/calibration.sv` | the start-up trim logic: both searches, power-down and wake |
| `flow/` | the OpenROAD flow configuration, constraints and the script that runs and checks it |
| `model/` | the Python model: block runs (`blocks.py`), the RGC (`rgc.py`), the chain (`receiver.py`), noise, offset, compression and the link, the limiting amplifier (`limamp.py`), and the `model` and `rin_sweep` command benches |
| `benches/` | ngspice decks and their measurement scripts; `benches/include/` holds the parts they share, and `benches/logic/` the Icarus benches of the calibration logic |
| `lumen/` | measurement and stimulus code: PRBS-7, eye and bit errors, the logic-level `data` (bit errors, jitter, duty cycle), the chained run's schedule, noise contributors, the comparator bench's two decks |
| `tools/stimulus.py` | writes the photodiode currents, and the chained run's power-down and reference lines, into `build/stim/` |
| `signoff/` | the sign-off configurations (`receiver` for the whole front end, and one of kind analog for each drawn leaf), the locked limits and the pending list |
| `crossed/` | a configuration with the crossed corners, for `make crossed` only |
| `tests/` | unit tests of the measurement code, and `tests/faults/` with the planted faults |
| `doc/design_review.rst` | the design review table |
| `doc/failures.md` | design failures met on the way, with cause and fix |
| `doc/datasheet.md` | the datasheet, written by `tools/datasheet.py` with its plots in `doc/figures/` |
| `doc/crossed_corners.md` | the figures at the crossed corners, written by `tools/crossed_table.py` |
| `doc/rin_sweep.md`, `doc/trim_yield.md` | the width sweep and the trim yield, written by `tools/rin_sweep_report.py` and `tools/trim_yield.py` |
| `doc/figures/` | the picture of the drawn leaves (`tools/layout_png.py`) and the datasheet's plots |

The tools used are those on the machine: ngspice 45 with d_cosim, xschem, Magic, Netgen, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout and the SKY130 PDK under `$PDK_ROOT`. Python code uses numpy, scipy and matplotlib, and the tests pytest.
