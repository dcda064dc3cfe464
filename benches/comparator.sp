* comparator offset and decision time
xdut vdd vss inp inn clk out comparator

vvdd vdd 0 {vdd}
vvss vss 0 0

* inputs at the buffer's output common mode, -10 mV to +10 mV over 1 us; the op
* bench reads that common mode as 0.44 V at the ss corners, 0.59 V at tt and 0.77 V
* at ff_cold, which this line through the supply follows within 20 mV
.param common_mode = {0.59 + 1.83 * (vdd - 1.8)}
vinp sourcep 0 pwl(0 {common_mode - 0.005} 1u {common_mode + 0.005})
vinn sourcen 0 pwl(0 {common_mode + 0.005} 1u {common_mode - 0.005})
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
tran 0.1n 1u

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
let signed_mv = 1000*(vp - vn)
let offset_mv = abs(signed_mv)
let decision_ns = 1e9*(tflip - tedge)
echo "input at the flip: $&signed_mv mV"
echo "offset_mv = $&offset_mv"
echo "decision_ns = $&decision_ns"
rusage time
quit 0
.endc
.end
