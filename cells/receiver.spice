* lilac-lumen receiver front end: leaf cells and estimated wire loads

* Wire loads are estimated at 0.2 fF per um of route (met1 or met2 over field, with
* neighbours) on the floorplan distances noted beside each one, plus 2 fF for each
* via stack and pin.

* receiver_open leaves the booster loop open between boost and gate5 for the loop
* bench; receiver joins them.

.subckt receiver vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision pd
+ pbias
xopen vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision pd pbias gate5 gate5
+ receiver_open
* strap between the two pins, side by side on one edge of rgc, 5 um
cw_gate5 gate5 vss 1f
.ends

.subckt receiver_open vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision pd
+ pbias boost gate5

xbias vdd vss iref nbias ntail pbias vcn vcp pd bias
xrgc vdd vss in rgc_out nbias vcn vcp_filtered sink_ref sink_gate bleed_gate boost gate5 pd rgc
xrgc_filter vdd vss pbias sink_ref settle bleed_gate sink_gate vcp vcp_filtered rgc_filter
xpostamp vdd vss rgc_out pa_p pa_n ntail settle postamp
xtrimdac vdd vss code0 code1 code2 code3 code4 code5 pa_p pa_n nbias half trimdac
xbuffer vdd vss pa_p pa_n outp outn nbias buffer
xcomparator vdd vss outp outn compare swap decision comparator

* rgc to post-amplifier, 40 um
cw_rgc_out rgc_out vss 10f
* post-amplifier to buffer and trim DAC, 30 um each side
cw_pa_p pa_p vss 8f
cw_pa_n pa_n vss 8f
* buffer to comparator and output pins, 50 um each side
cw_outp outp vss 12f
cw_outn outn vss 12f
* photodiode pad to rgc input, 20 um
cw_in in vss 6f
* rgc to its filter leaf beside it, 30 um each
cw_sink_ref sink_ref vss 8f
cw_sink_gate sink_gate vss 8f
cw_bleed_gate bleed_gate vss 8f
cw_vcp_filtered vcp_filtered vss 8f
* bias lines across the floorplan, 150 um each
cw_nbias nbias vss 32f
cw_ntail ntail vss 32f
cw_pbias pbias vss 32f
cw_vcn vcn vss 32f
cw_vcp vcp vss 32f
* logic lines from the calibration block, 100 um each
cw_settle settle vss 22f
cw_pd pd vss 22f
cw_compare compare vss 22f
cw_swap swap vss 22f
cw_half half vss 22f
cw_decision decision vss 22f
cw_code0 code0 vss 22f
cw_code1 code1 vss 22f
cw_code2 code2 vss 22f
cw_code3 code3 vss 22f
cw_code4 code4 vss 22f
cw_code5 code5 vss 22f

.ends
