# Calibration logic benches

The offset trim logic (`rtl/calibration.sv`) is checked in Icarus against a behavioural model of the front end. `run.sh` compiles two testbenches with `iverilog -g2012 -Wall`, runs them with `vvp`, and prints the two figures that sign-off judges. It is the `logic` command bench of the receiver configuration and needs no circuit corner.

```
bash benches/logic/run.sh [folder]
```

The folder defaults to `$SIGNOFF_DIR`, or to a temporary one. Every miss goes to stderr and to the logs in that folder.

## Logic

After eight settling cycles the logic runs two six-step searches of the trim code from the MSB, one trial cycle and one compare cycle per bit. The first runs with `swap` low and keeps a bit when the comparator reads 1. The second starts again from 100000 with `swap` high, so the comparator's inputs are crossed and a bit is kept when it reads 0. With c1 and c2 the two results and h = c1 + c2 + 1, the logic then holds `code` = h >> 1 and `half` = h & 1 with `done` high.

| port | direction | reset | function |
|---|---|---|---|
| `clk` | in | | 25 MHz clock |
| `rst_n` | in | | asynchronous reset, active low |
| `decision` | in | | comparator output, held by its latch |
| `code[5:0]` | out | 100000 | trim DAC code |
| `half` | out | 0 | half unit on `outp` when high, on `outn` when low |
| `swap` | out | 0 | crosses the comparator's inputs |
| `compare` | out | 0 | one-cycle comparator strobe |
| `settle` | out | 1 | bypass of the reference RC and bias filters |
| `done` | out | 0 | trim held |

`done` rises on the 32nd clock edge after reset is released, which is 1.28 us at 25 MHz.

## Front-end model

`frontend_model.sv` turns the code and `half` into a differential output in millivolts. With every DAC unit balanced between the two loads the output equals the front-end offset that the testbench sets. Each code step lowers it by 1.55 mV. The half unit lowers it by a further quarter step when `half` is high and raises it by a quarter step when `half` is low, so code c gives

    output = offset - 1.55 mV * (c - 31.75)    half low, as in both searches
    output = offset - 1.55 mV * (c - 31.25)    half high

The comparator resolves on the rising edge of `compare` and its latch holds the result. With `swap` low it reads 1 while the output plus its own offset plus Gaussian noise (50 uV rms, drawn by `$dist_normal` from a fixed seed) is positive. With `swap` high it reads 1 while minus the output plus the same offset and noise is positive, so its offset acts with the opposite sign. The model also counts a compare that comes less than one clock cycle after a change of code, `half` or `swap`, because the DAC, post-amplifier, buffer and comparator inputs need that cycle to settle.

## Search bench

`calibration_tb.sv` runs 1569 calibrations, each after its own reset:

| cases | front-end offset | comparator offset |
|---|---|---|
| sweep | -70 mV to +70 mV in 0.25 mV steps | uniform within 6 mV of either sign, fixed seed |
| grid | -60 mV to +60 mV in 5 mV steps | -10 mV to +10 mV in 1 mV steps |
| code boundaries | on each of the 63 boundaries of either search, and 0.35 mV to either side | uniform within 6 mV |
| ends of the range | -49.2 mV and +50.0 mV, each moved by -3 mV to +3 mV in 1 mV steps | -8, -4, -1, 0, 1, 4 and 8 mV |
| far outside and ideal | -200, -100, +100 and +200 mV, and 0 mV | uniform within 6 mV, and 0 and 8 mV of either sign |

For each one it checks the protocol. `settle` must be high for exactly eight clock edges, and `compare` must give twelve pulses of one cycle each, none while settling. `swap` stays low through the first six pulses, rises on the clock edge where the sixth ends and stays high through the next six, so the first trial cycle of the second search lets it settle. `half` stays low until `done`. `done` must rise as the twelfth pulse ends, on the 32nd clock edge after release, and stay high, with `code` and `half` held and `swap` and `compare` low. Any X or Z on an output, or no `done` within 48 cycles, is a miss too.

The bench follows each search bit by bit from the decisions that the model returned and checks every trial code against it. It then checks the two results against a closed form. Code c keeps its trial bit while c < (offset + comparator offset) / 1.55 mV + 31.75 in the first search, and while c < (offset - comparator offset) / 1.55 mV + 31.75 in the second. Each search ends on the highest such code (or 0), clipped to 0..63. Where a decision lies within five sigma of the noise (0.25 mV) of the threshold, either neighbouring code is accepted. The held `code` and `half` must follow h = c1 + c2 + 1 from the results of that run.

The residual is centred. With x the offset and b the comparator offset, both in steps and x counted from code 31.75, the searches end on c1 = x + b - f1 and c2 = x - b - f2 with f1 and f2 in (0, 1]. The held output is x - h/2 steps, which is (f1 + f2 - 1)/2 steps, within half a step of zero whatever b is. A decision inside the noise band can move each f by up to the band beyond (0, 1], so the bench accepts a residual of up to 0.775 + 0.25 = 1.025 mV wherever neither search, with its noise band, reaches an end of the range. For example an offset of +1.085 mV with a comparator offset of +3.1 mV gives c1 = 34 and c2 = 30, so code 32 is held with `half` high and -0.08 mV is left. The first search alone would have left -2.40 mV at code 34.

The bench prints the clock edge of `done` and the largest residual seen inside the range, with its offsets.

## Reset test

`reset_tb.sv` asserts `rst_n` asynchronously in every state of the running logic: the first and the last settling cycle, the first trial and compare cycles, a trial and a compare after three bits, the last compare of the first search, the first trial of the second search (while `swap` settles), a compare after three bits of the second search, the last compare, and hold. Each state is hit at six phases of the clock (1, 9, 20, 31 and 39.5 ns after the edge that entered it, and on the edge that leaves it). Reset is held for a pulse between two clock edges, or over one or three edges, and released at varied phases. A second instance is reset at power-up with its clock stopped, then clocked in reset and released. The main instance powers up with reset high, so its first reset starts from unknown flops.

Every output is checked 0.1 ns after each assertion and release, at every clock edge in reset, and at the seven clock edges after release, for X or Z and for its reset value in the port table. After that the outputs are checked for X or Z until the next reset, and the last release must reach `done`.

## Figures

| figure | meaning |
|---|---|
| `failures` | misses of the search bench, plus wrong reset values and hangs in the reset test |
| `reset_unknowns` | outputs seen at X or Z after a reset, counted once for each output and reset |

Both benches stop after a fixed number of clock cycles. A compile error, a stopped simulation or a missing figure line makes `run.sh` exit non-zero. The planted fault `search_keeps_wrong_bit` keeps the second search's trial bits on a 1, as if `swap` did not cross the comparator's inputs, and gives 11728 failures.
