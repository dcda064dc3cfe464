* calibration bench, second deck: the dark receiver's operating point at a held code, settle low
.include $ROOT/cells/receiver.spice
.include $ROOT/benches/include/frontend.sp

xdut vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision vss pbias receiver

vsupply vdd 0 {vdd}
ipd pd vss dc 0

* the code and half from the parameters bit5 to bit0 and half_bit (0 or 1), through 1 kohm drivers
vcode5 codesrc5 vss {bit5 * vdd}
rcode5 codesrc5 code5 1k
vcode4 codesrc4 vss {bit4 * vdd}
rcode4 codesrc4 code4 1k
vcode3 codesrc3 vss {bit3 * vdd}
rcode3 codesrc3 code3 1k
vcode2 codesrc2 vss {bit2 * vdd}
rcode2 codesrc2 code2 1k
vcode1 codesrc1 vss {bit1 * vdd}
rcode1 codesrc1 code1 1k
vcode0 codesrc0 vss {bit0 * vdd}
rcode0 codesrc0 code0 1k
vhalf halfsrc vss {half_bit * vdd}
rhalf halfsrc half 1k
* comparator idle, inputs straight, averaging RC and bias filters in use
rcompare compare vss 1k
rswap swap vss 1k
rsettle settle vss 1k

.control
set num_threads=1
op
let diff_mv = (v(outp) - v(outn)) * 1e3
echo "diff_mv = $&diff_mv"
echo "rgc_out_v = $&v(xdut.xopen.rgc_out)"
rusage time
.endc
.end
