* bench reference, photodiode and output loads around xdut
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
