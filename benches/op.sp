* op: node headroom of the input stage in the dark and at a 500 uA photocurrent
.include $ROOT/cells/receiver.spice
.include $ROOT/benches/include/frontend.sp
.include $ROOT/benches/include/midcode.sp

xdut vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision vss pbias receiver

vsupply vdd 0 {vdd}
rsettle settle vss 1k
ipd pd vss dc 0

.control
set num_threads=1
foreach current 0 500u
  alter ipd dc=$current
  op
  let current_ua = $current * 1e6
  echo "photocurrent $&current_ua uA: in $&v(in) V, M5 gate $&v(xdut.gate5) V, out $&v(xdut.xopen.rgc_out) V"
  let output_cm = (v(outp) + v(outn)) / 2
  echo "  buffer output common mode $&output_cm V, post-amplifier tail node $&v(xdut.xopen.xpostamp.tail) V"
  let headroom_mv = 1e3 * (v(xdut.xopen.rgc_out) - v(in))
  echo "  out - in = $&headroom_mv mV"
end

* the last point is the 500 uA peak
echo "headroom_peak_mv = $&headroom_mv"
rusage time
.endc
.end
