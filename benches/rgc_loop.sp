* rgc_loop: booster loop of the RGC core alone by Tian's method at the booster output
* Bias, bias filters and the post-amplifier stay schematic leaves beside the core.
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/rgc_filter.spice
.include $ROOT/build/xschem/postamp.spice

xdut vdd vss in rgc_out nbias vcn vcp_filtered sink_ref sink_gate bleed_gate boost gate5 vss rgc
xbias vdd vss iref nbias ntail pbias vcn vcp vss bias
xfilter vdd vss pbias sink_ref settle bleed_gate sink_gate vcp vcp_filtered rgc_filter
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

.include $ROOT/benches/include/tian.sp
.end
