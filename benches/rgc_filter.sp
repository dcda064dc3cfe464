* rgc_filter: bypass on-resistance and filter corners of the bias filters, between the bias leaf and the RGC core
* The bias leaf drives pbias and the RGC core's own reference drives sink_ref, both as schematics,
* so that each bypass gate sits at its real level. The core's gates load the filter outputs.
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/rgc.spice
.include $ROOT/build/xschem/postamp.spice

xdut vdd vss pbias sink_ref settle bleed_gate sink_gate vcp vcp_filtered rgc_filter
xbias vdd vss iref nbias ntail pbias vcn vcp vss bias
xrgc vdd vss in rgc_out nbias vcn vcp_filtered sink_ref sink_gate bleed_gate gate5 gate5 vss rgc
xload vdd vss rgc_out pa_p pa_n ntail settle postamp
vground vss 0 0

* ngspice applies m on a fixed-width resistor (the core's sink degeneration, m=10 and m=2) only
* when the generic res_high_po is also called with m somewhere in the deck. The extracted filter
* has no such call, so this shorted unit makes one.
xm_enable vss vss vss sky130_fd_pr__res_high_po w=0.35 l=1 m=1

* bias reference: 10 uA from a source with 10 Mohm of its own
iref vdd iref 10u
rref vdd iref 10meg

* photodiode: cathode on in through 50 ohm, 500 fF, dark
rpd in pd 50
cpd pd vss 500f
ipd pd vss dc 0

* settle from the calibration logic's output through 1 kohm, high for the bypass
vsettle settle_drive vss {vdd}
rsettle settle_drive settle 1k

* ac test currents
ibleed vss bleed_gate dc 0 ac 0
isink vss sink_gate dc 0 ac 0
ipbias vss pbias dc 0 ac 0
isinkref vss sink_ref dc 0 ac 0
ivcp vss vcp dc 0 ac 0

vsupply vdd 0 {vdd}

.control
set num_threads=1

* bypass closed: impedance across each filter resistor at 1 kHz
op
let pbias_v = v(pbias)
let sink_ref_v = v(sink_ref)
let settle_v = v(settle)
echo "pbias_v = $&pbias_v"
echo "sink_ref_v = $&sink_ref_v"
echo "settle_v = $&settle_v"

alter @ibleed[acmag] = 1
ac lin 1 1k 1k
let across = mag(v(bleed_gate) - v(pbias)) / 1e3
set bleed_bypass_kohm = "$&across"
alter @ibleed[acmag] = 0
alter @isink[acmag] = 1
ac lin 1 1k 1k
let across = mag(v(sink_gate) - v(sink_ref)) / 1e3
set sink_bypass_kohm = "$&across"
alter @isink[acmag] = 0

let bleed_bypass_kohm = $bleed_bypass_kohm
let sink_bypass_kohm = $sink_bypass_kohm
if bleed_bypass_kohm <= 0 or sink_bypass_kohm <= 0
  echo "error: no voltage across a bypassed filter"
  quit 1
end
let bypass_kohm = max(bleed_bypass_kohm, sink_bypass_kohm)
echo "bleed_bypass_kohm = $&bleed_bypass_kohm"
echo "sink_bypass_kohm = $&sink_bypass_kohm"
echo "bypass_kohm = $&bypass_kohm"

* bypass open: each filter's corner, driven at its input
alter vsettle dc = 0
alter @ipbias[acmag] = 1
alter @isinkref[acmag] = 1
alter @ivcp[acmag] = 1
op
let open_pbias_v = v(pbias)
let open_sink_ref_v = v(sink_ref)
echo "open_pbias_v = $&open_pbias_v"
echo "open_sink_ref_v = $&open_sink_ref_v"
ac dec 40 100 100meg
let bleed_gain = mag(v(bleed_gate) / v(pbias))
let sink_gain = mag(v(sink_gate) / v(sink_ref))
let vcp_gain = mag(v(vcp_filtered) / v(vcp))
let bleed_corner = 0
let sink_corner = 0
let vcp_corner = 0
meas ac bleed_corner when bleed_gain=0.7071 fall=1
meas ac sink_corner when sink_gain=0.7071 fall=1
meas ac vcp_corner when vcp_gain=0.7071 fall=1
if bleed_corner <= 0 or sink_corner <= 0 or vcp_corner <= 0
  echo "error: a filter corner was not found"
  quit 1
end
let bleed_corner_khz = bleed_corner / 1e3
let sink_corner_khz = sink_corner / 1e3
let vcp_corner_khz = vcp_corner / 1e3
echo "bleed_corner_khz = $&bleed_corner_khz"
echo "sink_corner_khz = $&sink_corner_khz"
echo "vcp_corner_khz = $&vcp_corner_khz"
rusage time
.endc
.end
