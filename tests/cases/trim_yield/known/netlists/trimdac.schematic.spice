* trimdac
.subckt trimdac vdd vss
.ends
