* receiver with its bench reference, photodiode and output loads
xdut vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 compare settle decision receiver
vground vss 0 0

* bias reference: 10 uA from a source with 10 Mohm of its own
iref vdd iref 10u
rref vdd iref 10meg

* photodiode: cathode on in through 50 ohm, 500 fF
rpd in pd 50
cpd pd vss 500f

* next stage: 100 fF per side
cloadp outp vss 100f
cloadn outn vss 100f
