* postamp: gain of the post-amplifier alone at 20 MHz, from in to outp - outn
* The RGC core's schematic drives the input, with its filter and bias leaves and the booster
* loop closed, so that in sits at the RGC output's dark level and sees its output impedance
* at every corner, where a fixed source would hold one corner's level. The trim DAC at
* mid-code and the buffer load the outputs.
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/rgc.spice
.include $ROOT/build/xschem/rgc_filter.spice
.include $ROOT/build/xschem/trimdac.spice
.include $ROOT/build/xschem/buffer.spice
.include $ROOT/benches/include/midcode.sp

xdut vdd vss rgc_out pa_p pa_n ntail settle postamp
xrgc vdd vss in rgc_out nbias vcn vcp_filtered sink_ref sink_gate bleed_gate gate5 gate5 vss rgc
xfilter vdd vss pbias sink_ref settle bleed_gate sink_gate vcp vcp_filtered rgc_filter
xbias vdd vss iref nbias ntail pbias vcn vcp vss bias
xtrimdac vdd vss code0 code1 code2 code3 code4 code5 pa_p pa_n nbias half trimdac
xbuffer vdd vss pa_p pa_n outp outn nbias buffer

* bias reference: 10 uA from a source with 10 Mohm of its own
iref vdd iref 10u
rref vdd iref 10meg

* photodiode: cathode on in through 50 ohm, 500 fF, dark
rpd in pd 50
cpd pd vss 500f
ipd pd vss dc 0 ac 1

* next stage: 100 fF per buffer output
cloadp outp vss 100f
cloadn outn vss 100f

vsupply vdd 0 {vdd}
vground vss 0 0
rsettle settle vss 1k

.control
set num_threads=1

op
let in_v = v(rgc_out)
let outp_v = v(pa_p)
let outn_v = v(pa_n)

ac lin 1 20meg 20meg
let gain = mag(v(pa_p) - v(pa_n)) / mag(v(rgc_out))
if gain <= 0
  echo "postamp: no gain at 20 MHz"
  quit 1
end
echo "gain = $&gain"
echo "in_v = $&op1.in_v"
echo "outp_v = $&op1.outp_v"
echo "outn_v = $&op1.outn_v"
rusage time
.endc
.end
