* a netlist without the core
.subckt bias vdd vss iref
Cw0 iref vss 3e-15
.ends bias
