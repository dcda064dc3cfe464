* rgc, extracted by Magic
.subckt rgc vdd vss in out
.ends
