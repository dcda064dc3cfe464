* rgc_loop: booster loop of the RGC core alone by Tian's method at the booster output
* Bias, bias filters and the post-amplifier stay schematic leaves beside the core.
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/rgc_filter.spice
.include $ROOT/build/xschem/postamp.spice

xdut vdd vss in rgc_out nbias vcn vcp sink_ref sink_gate bleed_gate boost gate5 rgc
xbias vdd vss iref nbias ntail pbias vcn vcp bias
xfilter vdd vss pbias sink_ref settle bleed_gate sink_gate rgc_filter
xload vdd vss rgc_out pa_p pa_n ntail settle postamp
vground vss 0 0

* loop break
vloop gate5 boost 0
iloop vss gate5 0

* bias reference: 10 uA from a source with 10 Mohm of its own
iref vdd iref 10u
rref vdd iref 10meg

* photodiode: cathode on in through 50 ohm, 500 fF
rpd in pd 50
cpd pd vss 500f
ipd pd vss dc 0

vsupply vdd 0 {vdd}
rsettle settle vss 1k

.control
set num_threads=1
op

* voltage injection, then current injection, at the M5 gate
alter @vloop[acmag]=1
alter @iloop[acmag]=0
ac dec 50 10k 20g
let vinj = v(gate5)
let iinj = i(vloop)
alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 50 10k 20g
let vcur = v(gate5)
let icur = i(vloop)

let vvol = ac1.vinj
let ivol = ac1.iinj
let gain = -1 / (1 - 1 / (2 * (ivol * vcur - vvol * icur) + vvol + icur))
let gain_db = db(gain)
let phase_deg = cph(gain) * 180 / pi
meas ac dc_gain_db find gain_db at=100e3
meas ac fcross when gain_db=0 fall=1
meas ac phase_cross find phase_deg at=fcross
let pm_deg = 180 + phase_cross
let crossover_mhz = fcross / 1e6
echo "pm_deg = $&pm_deg"
echo "loop_gain_db = $&dc_gain_db"
echo "crossover_mhz = $&crossover_mhz"
rusage time
.endc
.end
