* lilac-lumen optical receiver: front end and limiting amplifier

* Wire loads as in receiver.spice: 0.2 fF per um of route plus 2 fF for each via stack and pin.
* The limiting amplifier has a supply pin of its own, so that its CMOS edges stay off the
* front end's supply.

.subckt optical_rx vdd vdd_limamp vss in iref pd code0 code1 code2 code3 code4 code5 half compare swap
+ settle decision ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 ltrim5 ltrim6 data outp outn

xreceiver vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision
+ pd pbias receiver
xlimamp vdd_limamp vss outp outn ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 ltrim5 ltrim6 pd pbias data limamp

* buffer outputs on to the limiting amplifier beside it, 40 um each side
cw_outp outp vss 10f
cw_outn outn vss 10f
* bias line from the front end's bias tree, 150 um
cw_pbias pbias vss 32f
* logic lines from the calibration block, 100 um each
cw_ltrim0 ltrim0 vss 22f
cw_ltrim1 ltrim1 vss 22f
cw_ltrim2 ltrim2 vss 22f
cw_ltrim3 ltrim3 vss 22f
cw_ltrim4 ltrim4 vss 22f
cw_ltrim5 ltrim5 vss 22f
cw_ltrim6 ltrim6 vss 22f
cw_data data vss 22f

.ends
