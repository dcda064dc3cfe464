* buffer: gain of the drawn output buffer at 20 MHz, inside the dark receiver
* Every other leaf is its schematic, with the receiver's own wire loads and the bench loads of the ac bench.
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/rgc.spice
.include $ROOT/build/xschem/rgc_filter.spice
.include $ROOT/build/xschem/postamp.spice
.include $ROOT/build/xschem/trimdac.spice
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/cells/receiver.spice
.include $ROOT/benches/include/frontend.sp
.include $ROOT/benches/include/midcode.sp

xdut vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision vss pbias receiver

vsupply vdd 0 {vdd}
rsettle settle vss 1k
ipd pd vss dc 0 ac 1

.control
set num_threads=1
save all

op
let common_mode_v = (v(outp) + v(outn)) / 2
let input_common_mode_v = (v(xdut.xopen.pa_p) + v(xdut.xopen.pa_n)) / 2
echo "common_mode_v = $&common_mode_v"
echo "input_common_mode_v = $&input_common_mode_v"

ac lin 1 20e6 20e6
let input = mag(v(xdut.xopen.pa_p) - v(xdut.xopen.pa_n))
if input <= 0
  echo "error: no signal at the buffer inputs"
  quit 1
end
let gain = mag(v(outp) - v(outn)) / input
echo "gain = $&gain"
rusage time
.endc
.end
