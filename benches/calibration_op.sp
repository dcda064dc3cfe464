* calibration bench, second deck: the dark receiver's operating points at mid-code and at the held code, settle low
.include $ROOT/cells/receiver.spice
.include $ROOT/benches/include/frontend.sp

xdut vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision vss pbias receiver

vsupply vdd 0 {vdd}
ipd pd vss dc 0

* mid-code, code 32 with half low, through 1 kohm drivers
vcode5 codesrc5 vss {vdd}
rcode5 codesrc5 code5 1k
vcode4 codesrc4 vss 0
rcode4 codesrc4 code4 1k
vcode3 codesrc3 vss 0
rcode3 codesrc3 code3 1k
vcode2 codesrc2 vss 0
rcode2 codesrc2 code2 1k
vcode1 codesrc1 vss 0
rcode1 codesrc1 code1 1k
vcode0 codesrc0 vss 0
rcode0 codesrc0 code0 1k
vhalf halfsrc vss 0
rhalf halfsrc half 1k
* comparator idle, inputs straight, averaging RC and bias filters in use
rcompare compare vss 1k
rswap swap vss 1k
rsettle settle vss 1k

* the levels of the code that the trim held, from the parameters bit5 to bit0 and half_bit (0 or 1)
.csparam held5={bit5 * vdd}
.csparam held4={bit4 * vdd}
.csparam held3={bit3 * vdd}
.csparam held2={bit2 * vdd}
.csparam held1={bit1 * vdd}
.csparam held0={bit0 * vdd}
.csparam held_half={half_bit * vdd}

.control
set num_threads=1
op
let untrimmed_mv = (v(outp) - v(outn)) * 1e3
echo "untrimmed_mv = $&untrimmed_mv"
echo "rgc_out_v = $&v(xdut.xopen.rgc_out)"

alter vcode5 dc = $&held5
alter vcode4 dc = $&held4
alter vcode3 dc = $&held3
alter vcode2 dc = $&held2
alter vcode1 dc = $&held1
alter vcode0 dc = $&held0
alter vhalf dc = $&held_half
op
let held_mv = (v(outp) - v(outn)) * 1e3
echo "held_mv = $&held_mv"
rusage time
.endc
.end
