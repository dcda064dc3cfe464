# Calibration logic benches

The trim logic (`rtl/calibration.sv`) is checked in Icarus against a behavioural model of the front end and the limiting amplifier. `run.sh` compiles two testbenches with `iverilog -g2012 -Wall`, runs them with `vvp`, and prints the two figures that sign-off judges. It is the `logic` command bench of the receiver configuration and needs no circuit corner.

```
bash benches/logic/run.sh [folder]
```

The folder defaults to `$SIGNOFF_DIR`, or to a temporary one. Every miss goes to stderr and to the logs in that folder.

## Logic

Once `pd` has been low for sixteen settling cycles, the logic runs two six-step searches of the front-end trim code from the MSB, one trial cycle and one compare cycle per bit. The first runs with `swap` low and keeps a bit when the comparator reads 1. The second starts again from 100000 with `swap` high, so the comparator's inputs are crossed and a bit is kept when it reads 0. With c1 and c2 the two results and h = c1 + c2 + 1, the logic then holds `code` = h >> 1 and `half` = h & 1, and `swap` falls.

A seven-step search of the limiting amplifier's trim `ltrim` follows on the same edge, from 1000000. `data_raw` reads 1 while the limiting amplifier's input is above its threshold, and a higher `ltrim` moves that threshold up, so a 1 means the code must rise. Each step sets its trial bit and lets one cycle pass for the limiting amplifier and two for the synchroniser on `data_raw`. It then counts the samples of the next fifteen cycles and keeps the bit when 8 or more read 1. After the last step `done` and `trimmed` rise together.

| port | direction | reset | function |
|---|---|---|---|
| `clk` | in | | 25 MHz clock |
| `rst_n` | in | | asynchronous reset, active low |
| `pd` | in | | power-down, asynchronous to `clk` |
| `decision` | in | | comparator output, held by its latch |
| `data_raw` | in | | limiting amplifier output, asynchronous to `clk` |
| `code[5:0]` | out | 100000 | trim DAC code |
| `half` | out | 0 | half unit on `outp` when high, on `outn` when low |
| `swap` | out | 0 | crosses the comparator's inputs |
| `compare` | out | 0 | one-cycle comparator strobe |
| `settle` | out | 1 | bypass of the reference RC and bias filters |
| `done` | out | 0 | codes held and the part awake |
| `ltrim[6:0]` | out | 1000000 | limiting amplifier trim code |
| `trimmed` | out | 0 | both searches have ended since reset |

| state | outputs | next |
|---|---|---|
| `SETTLING` | `settle` high | after sixteen edges with `pd` low: `HOLDING` if `trimmed` is set, otherwise `TRIAL` with the codes at 100000, 0 and 1000000 |
| `TRIAL` | trial code on the DAC | `COMPARING`, with `compare` high |
| `COMPARING` | `compare` high | `TRIAL` for the next bit; after the sixth bit `swap` rises and the second search starts; after the twelfth the mean is held and `SAMPLING` starts |
| `SAMPLING` | trial `ltrim` | seventeen cycles per bit; after the seventh bit `HOLDING`, with `trimmed` and `done` set |
| `HOLDING` | `done` high | stays |

`pd` and `data_raw` each pass two flip-flops. Once the synchronised `pd` is high, every state goes to `SETTLING` with its count cleared, and the codes and `trimmed` stay as they are. A search that `pd` stops therefore leaves `trimmed` clear, and the next wake runs the whole calibration from the mid-codes. A wake with `trimmed` set runs the settle phase and then holds the codes with `done` high. `pd` also acts on the outputs at once, without the synchroniser: it holds `settle` high and `compare`, `swap` and `done` low. So `done` is high only while the codes are held and `pd` is low.

The synchroniser on `pd` resets low. A start with `pd` low then keeps its sixteen settling cycles, and with `pd` high through reset the count starts again two edges after release. Because the state follows `pd` two edges late, a search may still move a code on those two edges. Those codes are thrown away with the search, except where `pd` rises after the last samples of the limamp search have been taken (in its last two cycles). The search then ends with `trimmed` set, and its votes read only samples from before `pd` rose.

| event, `pd` low from reset | clock edge after release | at 25 MHz |
|---|---|---|
| `settle` falls | 16 | 0.64 us |
| front-end searches end, `swap` falls | 40 | 1.60 us |
| `done` and `trimmed` rise | 159 | 6.36 us |

The limamp search takes 7 x 17 = 119 cycles (4.76 us). After a wake, `settle` falls on the 18th edge after `pd` falls (two for the synchroniser), and `done` rises on that edge when `trimmed` is set, or on the 161st edge when the whole calibration runs.

## Front-end model

`frontend_model.sv` turns the code and `half` into a differential output in millivolts. With every DAC unit balanced between the two loads the output equals the front-end offset that the testbench sets. Each code step lowers it by 1.55 mV. The half unit lowers it by a further quarter step when `half` is high and raises it by a quarter step when `half` is low, so code c gives

    output = offset - 1.55 mV * (c - 31.75)    half low, as in both searches
    output = offset - 1.55 mV * (c - 31.25)    half high

The comparator resolves on the rising edge of `compare` and its latch holds the result. With `swap` low it reads 1 while the output plus its own offset plus Gaussian noise (50 uV rms, drawn by `$dist_normal` from a fixed seed) is positive. With `swap` high it reads 1 while minus the output plus the same offset and noise is positive, so its offset acts with the opposite sign. The model also counts a compare that comes less than one clock cycle after a change of code, `half` or `swap`, because the DAC, post-amplifier, buffer and comparator inputs need that cycle to settle.

The limiting amplifier sees that output plus its own input offset. `data_raw` reads 1 while that sum plus Gaussian noise of 1.1 mV rms (its own fixed seed) is above the threshold 0.35 mV * (ltrim - 64). A new draw comes every 39.3 ns, so every clock edge sees a draw of its own, and a new `ltrim` reaches `data_raw` with the next draw, within one cycle. Draws fall on odd multiples of 50 ps and the benches' clock edges on multiples of 100 ps, so a synchroniser never samples `data_raw` as it changes.

While `pd` is high and for 600 ns after it falls, the front end is unbiased. The comparator then reads its own offset and noise, `data_raw` rests low, and the model counts every compare as unbiased.

## Search bench

`calibration_tb.sv` runs 1597 calibrations from reset, each with a limamp offset of its own:

| cases | front-end offset | comparator offset | limamp offset |
|---|---|---|---|
| sweep | -70 mV to +70 mV in 0.25 mV steps | uniform within 6 mV of either sign, fixed seed | uniform within 20 mV of either sign, fixed seed |
| grid | -60 mV to +60 mV in 5 mV steps | -10 mV to +10 mV in 1 mV steps | uniform within 20 mV |
| code boundaries | on each of the 63 boundaries of either search, and 0.35 mV to either side | uniform within 6 mV | uniform within 20 mV |
| ends of the range | -49.2 mV and +50.0 mV, each moved by -3 mV to +3 mV in 1 mV steps | -8, -4, -1, 0, 1, 4 and 8 mV | uniform within 20 mV |
| far outside and ideal | -200, -100, +100 and +200 mV, and 0 mV | uniform within 6 mV, and 0 and 8 mV of either sign | uniform within 20 mV, and 0 |
| limamp range | 0 | 0 | -30, -22.3, -21.9, -15.1, -7.7, -1.2, -0.1, 0.1, 1.3, 7.8, 15.2, 21.9, 22.3 and +30 mV, once without noise and once with it |

It then runs the power-down cases:

| case | what is checked |
|---|---|
| reset with `pd` high, then a wake | nothing moves for 54 cycles; `settle` falls on the 18th edge after `pd` falls, and the whole calibration follows |
| the same with two short wakes first | `pd` low for fifteen edges, then high again, twice; no compare, and the count starts again at the last fall |
| `pd` in the first and in the crossed front-end search, and on the last compare | the power-down outputs, codes frozen from the third edge, `trimmed` clear, then a wake that runs and checks the whole calibration |
| `pd` in the first and in the fourth limamp step, and in the last cycle in which it stops that search | the same |
| `pd` after the last limamp samples | the search ends with `trimmed` set, and the wake runs the settle phase alone |
| power-down after a whole calibration, `pd` again in the settle phase of the wake, then a wake | `trimmed` stays set, the codes stay, the wake runs the settle phase alone and `done` rises with `settle` falling |

In power-down the bench checks `compare`, `swap` and `done` low and `settle` high 0.1 ns after `pd` rises and on every edge for 40 cycles, and counts any compare.

Every calibration is followed edge by edge. `settle` must fall on its edge (16 after release, 18 after a wake). `compare` must be high on every second edge after that for twelve pulses, each on the trial code that the decisions so far give. `swap` must be high from the sixth pulse's end to the twelfth's, and `half` low until then. On the 24th edge after `settle` falls, `swap` falls with `code` and `half` held. `ltrim` stays 1000000 until then. From there the bench records `data_raw` at every edge, as the first synchroniser flop sees it. On every 17th edge it counts the fifteen samples from the 1st to the 15th edge of that step and checks that the step's bit was kept exactly when 8 or more read 1, and it checks `ltrim` on every edge against the bits so far. `done` and `trimmed` must rise 119 edges after the front-end searches end and stay high, with every code held. Any X or Z on an output, a compare within a cycle of a change of code, `half` or `swap`, or a compare on an unbiased front end is a miss too.

The front-end results are then checked against a closed form. Code c keeps its trial bit while c < (offset + comparator offset) / 1.55 mV + 31.75 in the first search, and while c < (offset - comparator offset) / 1.55 mV + 31.75 in the second. Each search ends on the highest such code (or 0), clipped to 0..63. Where a decision lies within five sigma of the noise (0.25 mV) of the threshold, either neighbouring code is accepted. The held `code` and `half` must follow h = c1 + c2 + 1 from the results of that run.

The front-end residual is centred. With x the offset and b the comparator offset, both in steps and x counted from code 31.75, the searches end on c1 = x + b - f1 and c2 = x - b - f2 with f1 and f2 in (0, 1]. The held output is x - h/2 steps, which is (f1 + f2 - 1)/2 steps, within half a step of zero whatever b is. A decision inside the noise band can move each f by up to the band beyond (0, 1], so the bench accepts a residual of up to 0.775 + 0.25 = 1.025 mV wherever neither search, with its noise band, reaches an end of the range. For example an offset of +1.085 mV with a comparator offset of +3.1 mV gives c1 = 34 and c2 = 30, so code 32 is held with `half` high and -0.08 mV is left. The first search alone would have left -2.40 mV at code 34.

For the limiting amplifier, let v be the input that the held front-end code leaves (front-end residual plus limamp offset) and p = v / 0.35 mV + 64. Without noise the search must end on the highest code below p, clipped to 0..127, which leaves a residual between 0 and one step. With noise, a vote taken one step from the input goes wrong one time in six, so a single run may end a few codes away. The bench accepts up to four codes from the noiseless result in each run (a vote four steps out goes wrong about once in 3e4) and requires the spread of ltrim + 0.5 - p over the noisy runs inside the range to stay within one step rms. The votes themselves are checked exactly, as above.

The bench prints the largest front-end residual inside the range with its offsets, and the limamp spread.

## Reset test

`reset_tb.sv` asserts `rst_n` asynchronously in every state of the running logic: the first and the last settling cycle, the first trial and compare cycles, a trial and a compare after three bits, the last compare of the first search, the first trial of the second search (while `swap` settles), a compare after three bits of the second search, the last compare, the first limamp cycle, the middle and the last cycle of the fourth limamp step, the last cycle of the limamp search, hold, power-down in the limamp search, power-down after the calibration, and the settle phase of a wake with `trimmed` set. Each state is hit at six phases of the clock (1, 9, 20, 31 and 39.5 ns after the edge that entered it, and on the edge that leaves it). Reset is held for a pulse between two clock edges, or over one or three edges, and released at varied phases. A reset in power-down keeps `pd` high through the release, and the next run lowers it five edges later. A second instance is reset at power-up with its clock stopped and `pd` high, then clocked in reset and released, with `pd` falling ten edges later. The main instance powers up with reset high, so its first reset starts from unknown flops.

Every output is checked 0.1 ns after each assertion and release, at every clock edge in reset, and at the fifteen clock edges after release, for X or Z and for its reset value in the port table (the second instance until its settle phase can end). After that the outputs are checked for X or Z until the next reset, and the last release must reach `done` with `trimmed` set.

## Figures

| figure | meaning |
|---|---|
| `failures` | misses of the search bench, plus wrong reset values and hangs in the reset test |
| `reset_unknowns` | outputs seen at X or Z after a reset, counted once for each output and reset |

Both benches stop after a fixed number of clock cycles. A compile error, a stopped simulation or a missing figure line makes `run.sh` exit non-zero.

The planted fault `search_keeps_wrong_bit` keeps the second search's trial bits on a 1, as if `swap` did not cross the comparator's inputs, and gives 12026 failures. `limamp_search_ignores_pd` lets the limamp search run on through power-down, so it ends on samples of an unbiased limiting amplifier and sets `trimmed`. It gives 1905 failures, from the frozen codes in power-down, `trimmed` in power-down and the wake that follows.
