* lilac-lumen receiver front end: leaf cells and estimated wire loads

* Wire loads are estimated at 0.2 fF per um of route (met1 or met2 over field, with
* neighbours) on the floorplan distances noted beside each one, plus 2 fF for each
* via stack and pin.

.subckt receiver vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 compare settle decision

xbias vdd vss iref nbias ntail pbias vcn vcp bias
xrgc vdd vss in rgc_out nbias pbias vcn vcp settle rgc
xpostamp vdd vss rgc_out pa_p pa_n ntail settle postamp
xtrimdac vdd vss code0 code1 code2 code3 code4 code5 pa_p pa_n nbias trimdac
xbuffer vdd vss pa_p pa_n outp outn nbias buffer
xcomparator vdd vss outp outn compare decision comparator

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
* bias lines across the floorplan, 150 um each
cw_nbias nbias vss 32f
cw_ntail ntail vss 32f
cw_pbias pbias vss 32f
cw_vcn vcn vss 32f
cw_vcp vcp vss 32f
* logic lines from the calibration block, 100 um each
cw_settle settle vss 22f
cw_compare compare vss 22f
cw_decision decision vss 22f
cw_code0 code0 vss 22f
cw_code1 code1 vss 22f
cw_code2 code2 vss 22f
cw_code3 code3 vss 22f
cw_code4 code4 vss 22f
cw_code5 code5 vss 22f

.ends
