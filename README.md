# lilac-lumen

lilac-lumen is a 250 Mb/s photodiode receiver front end in SKY130 for the optical serial port of an industrial microcontroller. It turns the current of a 500 fF photodiode into a differential voltage with at least 73 dBohm of transimpedance over a band of 214 to 339 MHz across the corners, drives 100 fF per output side, keeps an open eye from 10 uA to 500 uA peak-to-peak, and trims its own offset at start-up.

The input is a regulated cascode (RGC) whose booster is a cascoded CMOS inverter in lvt devices, loaded by an NMOS active inductor. The technique follows "Investigation of a cascoded inverter as the booster of a regulated cascode structure in 90 nm CMOS for a low-power 10 Gb/s optical communication receiver" (Section 3). A resistor-loaded post-amplifier compares the RGC output with its own 200 ns average, so the mean photocurrent drops out, and a pair of source followers drives the outputs. The post-amplifier's loads on device capacitance set the band edge, after the pair's noise, so that the decision sees little noise beyond the band. At start-up two successive-approximation searches in SystemVerilog set a 6-bit trim DAC in the post-amplifier loads, reading the output sign with a StrongARM comparator whose inputs are crossed for the second search. The logic holds the mean of the two codes, with a steered half unit of the DAC as the half step, so the comparator's own offset cancels and the residual stays within half a step.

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
                  | calibration logic (SystemVerilog, run through d_cosim)            |<-- clk, rst_n
                  +-------------------------------------------------------------------+
 iref (10 uA) --> bias --> nbias, ntail, pbias, vcn, vcp
```

## Results

`doc/datasheet.md` holds every figure with its corner and its source, from the `signoff run` of both configurations in one `.ci/run` of commit bcac9f1. The table below is its summary at the worst corner. In every bench the RGC core is its layout, extracted by Magic with capacitance only, and the other leaves are schematics with estimated wire loads and junction areas. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 105 C) and ff_cold (1.89 V, -40 C), with resistors and capacitors high at the slow corners and low at the fast one.

| row | limit | tt | worst corner | from | bench |
|---|---|---|---|---|---|
| transimpedance at 20 MHz | at least 66 dBohm | 75.3 | 73.4 (ff_cold) | extracted core | ac |
| -3 dB bandwidth | at least 180 MHz | 265 | 214 (ss_hot) | extracted core | ac |
| booster loop phase margin, whole receiver | at least 50 deg | 60.6 | 58.0 (ff_cold) | extracted core | loop |
| booster loop phase margin, core alone (`signoff/rgc.toml`) | at least 50 deg | 60.2 | 57.5 (ff_cold) | extracted core | loop |
| input-referred noise to 180 MHz, estimate from .noise | at most 200 nA rms | 133 | 135 (ss_hot) | extracted core | noise |
| eye height, 10 uA and 500 uA | at least 50 % | 78.8, 86.6 | 73.8 (ff_cold, 10 uA) | extracted core | eye |
| eye width, 10 uA and 500 uA | at least 0.7 UI | 0.96, 0.95 | 0.93 (ss_hot, 500 uA) | extracted core | eye |
| offset after trim | at most 6 mV | 0.33 | 1.27 (ss_cold) | extracted core | calibration |
| offset after trim, 10 mismatch samples | at most 6 mV | 0.57 (worst sample) | | extracted core | calibration |
| offset before trim, reported | | -0.18; sigma 7.2 over 10 samples | 6.5 (ss_cold) | extracted core | calibration |
| calibration time, reported | | 1.26 us | | extracted core | calibration |
| comparator offset, sigma of 30 signed samples | at most 1.5 mV | 0.83 | | schematic | comparator |
| power, dark input | at most 4.5 mW | 1.58 | | extracted core | power |
| bit errors over one PRBS-7 period at 10 uA after start-up and trim | 0 | 0 | 0 at every corner | extracted core | system |
| model transimpedance against the transistors | at most 10 % | 3.8 | | model | model |
| model bandwidth against the transistors | at most 10 % | 0.6 | | model | model |
| calibration logic bench, failures | 0 | 0 | | RTL in Icarus | logic |
| outputs unknown after reset | 0 | 0 | | RTL in Icarus | logic |
| routing and antenna violations | 0 | 0 | | routed logic | flow |
| setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 26.0, 0.18 | | routed logic | flow |
| input for a 1e-12 bit error ratio (stretch) | at most 2 uA pp | 3.15 | 3.50 (ff_cold), out of reach | model | model |
| mid-band input resistance (stretch) | at most 60 ohm | 32.5 | 53.0 (ss_hot) | extracted core | ac |
| core area, reported | | 2376 um2 (54 x 44 um) | | layout | |

Both configurations end `SIGNOFF PASS`. The drawn core passes DRC (the PDK's KLayout deck and Magic's full rules) and LVS, and extraction adds 295 fF of wiring capacitance, of which about 46 fF sits on `in`. The input-resistance stretch row is met at every corner. The sensitivity row is out of reach in this architecture and stands in `signoff/pending` with its figure: the RGC's own noise sources alone would hold it above 2 uA pp at the narrowest band the bandwidth row allows (the analysis and three attempts are in `doc/failures.md`). The model's 3.15 uA pp at tt follows from 183 nA rms of noise at the decision (10 kHz to 3 GHz over the 20 MHz transimpedance), the trim residual of one part at three sigma (0.55 mV at the output, 0.09 uA at the input) and an eye factor of 0.87, most of whose loss is the 200 ns average's wander. The noise bench reads 158 to 204 nA to 3 GHz over the corners (ff_cold highest).

The model (`model/`) is built on block runs at each corner and is compared with the transistors' own ac run in the same bench. It reproduces the paper's input-resistance, booster-gain and transimpedance equations beside the forms that this design needs (M2 in triode, body effect, R_G for the paper's ro7), and `make rin-sweep` sets its input resistance against a transistor sweep of booster width (`doc/rin_sweep.md`). `make trim-yield` runs the start-up trim over 100 fixed-seed mismatch samples at tt: every sample ends within 0.82 mV, the signed offset after the trim has a mean of 0.02 mV and a sigma of 0.35 mV, and the model's offset spread before the trim (7.6 mV) sits beside the samples' 8.5 mV (`doc/trim_yield.md`).

The mismatch rows come from fixed seeds, and a change in the netlist deals every device a new draw. Over the sets of draws seen so far, the comparator's sigma of 30 samples read 0.75, 1.15, 0.83, 0.66 and 0.83 mV, so its margin to 1.5 mV is smaller than one run suggests. Its offset no longer reaches the trimmed output: in the same 30 samples half the sum of the straight and the crossed offset has a sigma of 0.12 mV (comparator bench, `chopped_offset_mv`). Note also that each trim DAC bit is one device with `m` copies, and ngspice gives all copies one mismatch draw. The MSB's error is therefore that of one device, where 32 independent units would average theirs, so the trimmed offsets of the mismatch run are somewhat pessimistic for the DAC. `make gain-mismatch` moves the input resistance at tt from 30.5 to 39.6 ohm over its 10 samples, against 32.5 ohm without mismatch, so a part at ss_hot could read somewhat above the nominal 53 ohm.

At the crossed corners of `make crossed` (`doc/crossed_corners.md`) every row with a limit is met. The bandwidth is 226 to 293 MHz there, the noise to 180 MHz at most 144 nA (sf_hot) and the input resistance at most 49 ohm (fs_hot). At the 500 uA peak M5 stays saturated at every locked and crossed corner, by 8 mV at ss_hot and 21 mV at fs_hot (`make op`, schematic).

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`). It runs every bench at every corner and in fixed-seed mismatch runs, holds each figure to the specification's limits, and checks the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Getting started

On a fresh machine of this kind these two commands do all the set-up (a Python environment in `.venv` with the packages of `requirements.txt`):

| command | what it does |
|---|---|
| `make system` | builds the netlists, the logic and the stimuli, then runs the whole receiver at tt (power-up, trim, 10 uA PRBS-7) and prints its figures (`CORNER=ss_cold` for another corner) |
| `make test` | the unit tests, the check of the kit's MIM rule on every drawn cell, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the Debian packages it needs and calls `make test`, then prints the pending list and the CPU time of each bench in each configuration. Other targets:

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
| `make trim-yield` | the calibration bench over 100 fixed-seed mismatch samples at tt with the model beside it, into `doc/trim_yield.md` (about 16 minutes on three cores) |
| `make logic` | the calibration logic's search bench and reset test in Icarus |
| `make flow` | the calibration logic through the stock OpenROAD flow on sky130hd (about 3 minutes) |
| `make datasheet RUN="..."` | rewrites `doc/datasheet.md` and its plots from the last `make signoff`, naming that run |

## Repository

| path | contents |
|---|---|
| `cells/*.sch` | the leaf cells as xschem schematics: `rgc`, `rgc_filter` (the bias filters of the input stage), `postamp`, `trimdac`, `buffer`, `comparator`, `bias` |
| `cells/receiver.spice` | the receiver: `receiver_open` wires the leaves together with estimated wire loads and leaves the booster loop open between `boost` and `gate5`, and `receiver` joins them |
| `layout/*.tcl` | every leaf drawn in Magic with the PDK's device generators, one script a cell; `draw.tcl` holds the helpers they share |
| `layout/capm_straddle.drc` | the KLayout check of the kit's MIM rule capm.10 (`make capm`) |
| `rtl/calibration.sv` | the start-up trim logic |
| `flow/` | the OpenROAD flow configuration, constraints and the script that runs and checks it |
| `model/` | the Python model: block runs (`blocks.py`), the RGC (`rgc.py`), the chain (`receiver.py`), noise, offset, compression and the link, and the `model` and `rin_sweep` command benches |
| `benches/` | ngspice decks and their measurement scripts; `benches/include/` holds the parts they share, and `benches/logic/` the Icarus benches of the calibration logic |
| `lumen/` | measurement and stimulus code: PRBS-7, eye and bit errors, noise contributors, the comparator bench's two decks |
| `tools/stimulus.py` | writes the photodiode PRBS-7 sources into `build/stim/` |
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
