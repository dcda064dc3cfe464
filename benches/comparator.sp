* comparator bench, second deck: offset and decision time of the comparator alone, straight and crossed

xcomparator vdd vss inp inn clk crossed out comparator
vsupply vdd 0 {vdd}
vground vss 0 0
vswap crossed vss 0

* Each pin runs -5 mV to +5 mV about the common mode from the first deck over 0.5 us,
* so inp - inn moves 0.4 mV a clock cycle.
vcommon common 0 dc {common_mode}
vinp sourcep common pwl(0 -5m 0.5u 5m)
vinn sourcen common pwl(0 5m 0.5u -5m)
rinp sourcep inp 1k
rinn sourcen inn 1k
cinp inp 0 100f
cinn inn 0 100f

* 100 MHz clock, first rising edge at 5 ns
vclk clocksource 0 pulse(0 {vdd} 5n 0.2n 0.2n 4.8n 10n)
rclk clocksource clk 100

cout out 0 10f

.control
set num_threads=1
save vdd inp inn clk out

* The default reltol of 1e-3 gives about 1 mV of false hysteresis at the flip.
option reltol=1e-4

* straight, swap low
tran 0.1n 0.5u

let half = v(vdd)[0]/2

* first decision must be 0
let first = 0
meas tran first find v(out) at=14n
if first ge half
  echo "error: the first decision is already 1"
  quit 1
end

* first flip from 0 to 1
let tflip = 0
meas tran tflip when v(out)=$&half rise=1 from=14n
if tflip lt 14n
  echo "error: no flip from 0 to 1 in the ramp"
  quit 1
end

* clock edge of that cycle
let tfrom = 5n + floor((tflip - 5n)/10n)*10n - 1n
let tedge = 0
meas tran tedge when v(clk)=$&half rise=1 from=$&tfrom
if tedge lt tfrom
  echo "error: no clock edge before the flip"
  quit 1
end

* Sample the pins 0.2 ns before the edge, because the edge itself kicks the
* difference down by several percent.
let tsample = tedge - 0.2n
meas tran vp find v(inp) at=$&tsample
meas tran vn find v(inn) at=$&tsample
let offset_mv = 1000*(vp - vn)
let decision_ns = 1e9*(tflip - tedge)
set offset_text = "$&offset_mv"
set decision_text = "$&decision_ns"

* crossed, swap high
* The second run covers only 2.4 mV either side of minus the straight offset, to
* save CPU time. inp - inn falls at 0.4 mV a cycle, so the pair sees the same
* rising ramp as before, and it passes minus the straight offset on the seventh
* edge. A crossing that does not work fails the first-decision or flip check.
let supply = v(vdd)[0]
let startp = (-offset_mv + 2.596)/2000
let stopp = (-offset_mv - 2.804)/2000
let startn = -startp
let stopn = -stopp
alter vswap dc=$&supply
alter @vinp[pwl] = [ 0 $&startp 135n $&stopp ]
alter @vinn[pwl] = [ 0 $&startn 135n $&stopn ]
tran 0.1n 135n

let half = v(vdd)[0]/2

let crossed_first = 0
meas tran crossed_first find v(out) at=14n
if crossed_first ge half
  echo "error: the first decision with swap high is already 1"
  quit 1
end

let crossed_flip = 0
meas tran crossed_flip when v(out)=$&half rise=1 from=14n
if crossed_flip lt 14n
  echo "error: no flip from 0 to 1 in the ramp with swap high"
  quit 1
end

let crossed_from = 5n + floor((crossed_flip - 5n)/10n)*10n - 1n
let crossed_edge = 0
meas tran crossed_edge when v(clk)=$&half rise=1 from=$&crossed_from
if crossed_edge lt crossed_from
  echo "error: no clock edge before the flip with swap high"
  quit 1
end

let crossed_sample = crossed_edge - 0.2n
meas tran crossed_vp find v(inp) at=$&crossed_sample
meas tran crossed_vn find v(inn) at=$&crossed_sample
let swapped_offset_mv = 1000*(crossed_vp - crossed_vn)
let chopped_offset_mv = ($offset_text + swapped_offset_mv)/2

echo "offset_mv = $offset_text"
echo "decision_ns = $decision_text"
echo "swapped_offset_mv = $&swapped_offset_mv"
echo "chopped_offset_mv = $&chopped_offset_mv"
rusage time
quit 0
.endc
.end
