* bias: line currents of the bias tree into replica consumer units, and its power-up
* The bleed and vcp filters are their schematic leaf; every other consumer is its gate as a kit device.
.include $ROOT/build/xschem/rgc_filter.spice

xdut vdd vss iref nbias ntail pbias vcn vcp vss bias

vsupply supply vss dc {vdd} pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
vground vss 0 0

* bias reference: 10 uA from a source with 10 Mohm of its own
iref vdd iref 10u
rref vdd iref 10meg

* Replica consumers, one unit on each current line. Their drains are held where the
* consumers sit in the dark receiver at tt: the buffer sinks and the RGC reference leg
* near 0.55 V, the post-amplifier tail near 0.4 V, the bleed 0.8 V below vdd.
xunit_nbias drain_nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
vunit_nbias drain_nbias vss 0.55
xunit_ntail drain_ntail ntail vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
vunit_ntail drain_ntail vss 0.4
xunit_pbias drain_pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
vunit_pbias vdd drain_pbias 0.8

* gates on nbias: RGC reference leg, trim DAC units and half unit, buffer sinks
xgate_ref_leg vss nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
xgate_dac vss nbias vss vss sky130_fd_pr__nfet_01v8 L=10 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=63 m=63
xgate_dac_half vss nbias vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
xgate_sinks vss nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=30 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=2 m=2

* gate on ntail: post-amplifier tail
xgate_tail vss ntail vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1

* gate on vcn: booster cascode M3
xgate_m3 vss vcn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1

* pbias and vcp through their filters: bleed gate and booster cascode M4 behind them
xfilter vdd vss pbias sink_ref settle bleed_gate sink_gate vcp vcp_filtered rgc_filter
xgate_bleed vdd bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
xgate_m4 vdd vcp_filtered vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=30 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
* the sink filter is not on a bias line: its input held where the RGC puts it
vsink_ref sink_ref vss 0.97

* settle high for the first 860 ns, as the calibration logic holds it (16 cycles from reset
* release at 220 ns), through a 1 kohm driver
vsettle settle_drive vss dc 0 pwl(0 0 100n {vdd} 860n {vdd} 860.2n 0)
rsettle settle_drive settle 1k

.control
set num_threads=1
save v(nbias) v(ntail) v(pbias) v(vcn) v(vcp) v(vdd) vunit_nbias#branch vunit_ntail#branch vunit_pbias#branch

* dark operating point, settle low
op
let op_nbias = -vunit_nbias#branch
let op_ntail = -vunit_ntail#branch
let op_pbias = -vunit_pbias#branch
let op_vcn = v(vcn)
let op_vcp = v(vcp)

* Power-up from zero with settle high, as in the receiver. A failed operating point falls
* back silently to a transient of its own, so the op must agree with where this run ends.
tran 1n 2u 0 1n uic
let nbias_current = -vunit_nbias#branch
let ntail_current = -vunit_ntail#branch
let pbias_current = -vunit_pbias#branch
let last = length(nbias_current) - 1
let agree_current = max(max(abs(nbias_current[last] / op1.op_nbias - 1), abs(ntail_current[last] / op1.op_ntail - 1)), abs(pbias_current[last] / op1.op_pbias - 1))
let agree_voltage = max(abs(v(vcn)[last] - op1.op_vcn), abs(v(vcp)[last] - op1.op_vcp))
if agree_current > 1e-3 | agree_voltage > 1e-3
  echo "error: the operating point differs from the end of the power-up run"
  quit 1
end

* Settling into 1 % of the final current while settle is high. Charge from the filter
* switches as settle falls moves pbias by about 1 % for a moment, which this leaves out.
let settle_phase = time lt 855e-9
let nbias_error = abs(nbias_current / nbias_current[last] - 1) * settle_phase
let ntail_error = abs(ntail_current / ntail_current[last] - 1) * settle_phase
let pbias_error = abs(pbias_current / pbias_current[last] - 1) * settle_phase
let nbias_settle = -1
let ntail_settle = -1
let pbias_settle = -1
meas tran nbias_settle when nbias_error=0.01 cross=last
meas tran ntail_settle when ntail_error=0.01 cross=last
meas tran pbias_settle when pbias_error=0.01 cross=last
if nbias_settle < 0 | ntail_settle < 0 | pbias_settle < 0
  echo "error: a line current does not settle within the settle phase"
  quit 1
end

let nbias_ua = op1.op_nbias * 1e6
let ntail_ua = op1.op_ntail * 1e6
let pbias_ua = op1.op_pbias * 1e6
let vcn_v = op1.op_vcn
let vcp_v = op1.op_vcp
let current_error_pct = 100 * max(max(abs(nbias_ua / 10 - 1), abs(ntail_ua / 10 - 1)), abs(pbias_ua / 10 - 1))
let settle_ns = max(max(nbias_settle, ntail_settle), pbias_settle) * 1e9
echo "nbias_ua = $&nbias_ua"
echo "ntail_ua = $&ntail_ua"
echo "pbias_ua = $&pbias_ua"
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"
echo "current_error_pct = $&current_error_pct"
echo "settle_ns = $&settle_ns"
rusage time
.endc
.end
