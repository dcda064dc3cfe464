* bias
.subckt bias vdd vss iref
.ends
