# Calibration logic benches

The offset trim logic (`rtl/calibration.sv`) is checked in Icarus against a behavioural model of the front end. `run.sh` compiles two testbenches with `iverilog -g2012 -Wall`, runs them with `vvp`, and prints the two figures that sign-off judges. It is the `logic` command bench of the receiver configuration and needs no circuit corner.

```
bash benches/logic/run.sh [folder]
```

The folder defaults to `$SIGNOFF_DIR`, or to a temporary one. Every miss goes to stderr and to the logs in that folder.

## Front-end model

`frontend_model.sv` turns the code into a differential output in millivolts. With every DAC unit balanced between the two loads the output equals the front-end offset that the testbench sets. Each code step lowers it by 1.55 mV, and the half unit fixed on `outp` lowers it by a further quarter step, so code c gives

    output = offset - 1.55 mV * (c - 31.25)

The comparator resolves on the rising edge of `compare` and its latch holds the result. It reads 1 while the output plus its own offset plus Gaussian noise (50 uV rms, drawn by `$dist_normal` from a fixed seed) is positive. The model also counts a compare that comes less than one clock cycle after a code change, because the DAC, post-amplifier and buffer need that cycle to settle.

## Search bench

`calibration_tb.sv` runs 755 calibrations, each after its own reset, with a comparator offset drawn for each one (sigma 0.8 mV, fixed seed):

| cases | offsets |
|---|---|
| sweep | -70 mV to +70 mV in 0.25 mV steps |
| code boundaries | each of the 63 boundaries, on it and 0.35 mV to either side (0.1 mV outside the noise band) |
| far outside and ideal | -200, -100, 0, +100 and +200 mV |

For each one it checks the protocol: `settle` high for exactly eight clock edges, six `compare` pulses of one cycle each, none while settling, `done` rising as the sixth pulse ends and staying high, and the code held after `done`. Any X or Z on an output, or no `done` within 40 cycles, is a miss too.

The expected code comes from a closed form rather than from the search itself. Code c reads 1 while c < (offset + comparator offset) / 1.55 mV + 31.25, and a correct search ends on the highest code that reads 1 (or 0), clipped to 0..63. Where a decision lies within five sigma of the noise (0.25 mV) of the threshold, either neighbouring code is accepted.

Note that the residual after a correct search is not centred. The search stops on the last code at which the comparator still reads 1, so the trimmed output lies between the comparator's trip point and one full step above it. The fixed half unit only moves every code boundary by a quarter step. The bench therefore accepts a residual from minus the comparator offset up to one step above that, widened by the noise band, wherever the offset lies inside the trim range. For example an offset of +1.085 mV with an ideal comparator ends on code 31 with 1.47 mV left, because code 32 reads 0. Beyond the range the code must be 0 or 63.

## Reset test

`reset_tb.sv` asserts `rst_n` asynchronously in every state of the running logic: the first and the last settling cycle, the first trial and compare cycles, a trial and a compare after three bits, the last compare, and hold. Each state is hit at six phases of the clock (1, 9, 20, 31 and 39.5 ns after the edge that entered it, and on the edge that leaves it). Reset is held for a pulse between two clock edges, or over one or three edges, and released at varied phases. A second instance is reset at power-up with its clock stopped, then clocked in reset and released. The main instance powers up with reset high, so its first reset starts from unknown flops.

Every output is checked 0.1 ns after each assertion and release, at every clock edge in reset, and at the seven clock edges after release, for X or Z and for its reset value (code 100000, `compare` 0, `settle` 1, `done` 0). After that the outputs are checked for X or Z until the next reset, and the last release must reach `done`.

## Figures

| figure | meaning |
|---|---|
| `failures` | misses of the search bench, plus wrong reset values and hangs in the reset test |
| `reset_unknowns` | outputs seen at X or Z after a reset, counted once for each output and reset |

Both benches stop after a fixed number of clock cycles. A compile error, a stopped simulation or a missing figure line makes `run.sh` exit non-zero. The planted fault `search_keeps_wrong_bit` inverts the decision that keeps a trial bit and gives 1338 failures.
