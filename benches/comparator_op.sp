* comparator bench, first deck: buffer output common mode of the dark receiver at mid-code
.include $ROOT/cells/receiver.spice
.include $ROOT/benches/include/frontend.sp
.include $ROOT/benches/include/midcode.sp

xdut vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision vss pbias receiver
vsupply vdd 0 {vdd}
rsettle settle vss 1k
ipd pd vss dc 0

.control
set num_threads=1
op
let common_mode = (v(outp) + v(outn)) / 2
echo "common_mode_v = $&common_mode"
rusage time
quit 0
.endc
.end
