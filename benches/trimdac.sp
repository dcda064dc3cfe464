* trimdac: output step at every code of the trim DAC alone, into the post-amplifier and buffer
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/postamp.spice
.include $ROOT/build/xschem/buffer.spice

xdut vdd vss code0 code1 code2 code3 code4 code5 pa_p pa_n nbias half trimdac
xbias vdd vss iref nbias ntail pbias vcn vcp vss bias
xpostamp vdd vss rgc_out pa_p pa_n ntail settle postamp
xbuffer vdd vss pa_p pa_n outp outn nbias buffer

vsupply vdd 0 {vdd}
vground vss 0 0

* bias reference: 10 uA from a source with 10 Mohm of its own
iref vdd iref 10u
rref vdd iref 10meg

* The RGC output sits 0.80 V below vdd in the dark at every locked corner (within
* 20 mV, op bench), so its level follows the supply here.
vdark dark vss {vdd - 0.8}
rdark dark rgc_out 1k
rsettle settle vss 1k

* next stage: 100 fF per side
cloadp outp vss 100f
cloadn outn vss 100f

* code lines through 1 kohm drivers, half unit steered to outn
vcode0 codesrc0 vss 0
rcode0 codesrc0 code0 1k
vcode1 codesrc1 vss 0
rcode1 codesrc1 code1 1k
vcode2 codesrc2 vss 0
rcode2 codesrc2 code2 1k
vcode3 codesrc3 vss 0
rcode3 codesrc3 code3 1k
vcode4 codesrc4 vss 0
rcode4 codesrc4 code4 1k
vcode5 codesrc5 vss 0
rcode5 codesrc5 code5 1k
rhalf half vss 1k

.control
set num_threads=1
op
let supply = v(vdd)
set supply_volts = $&supply

* one operating point per code, 0 to 63
set levels = ( )
set code = 0
repeat 64
  foreach bit 0 1 2 3 4 5
    let place = floor($code / 2 ^ $bit)
    let drive = $supply_volts * (place - 2 * floor(place / 2))
    alter vcode$bit dc = $&drive
  end
  set previous = $curplot
  op
  strcmp same $curplot $previous
  if $same = 0
    echo "trimdac: no operating point at code $code"
    quit 1
  end
  let level = v(pa_p) - v(pa_n)
  set levels = ( $levels $&level )
  let next = $code + 1
  set code = $&next
end

* steps against the mean step
let first = $levels[1]
let last = $levels[64]
let mean = (last - first) / 63
if abs(mean) < 1e-5
  echo "trimdac: no output step"
  quit 1
end
let worst = 0
let smallest = 1
let below = first
foreach value $levels[2-64]
  let ratio = ($value - below) / mean
  if abs(ratio - 1) > worst
    let worst = abs(ratio - 1)
  end
  if ratio < smallest
    let smallest = ratio
  end
  let below = $value
end
let dnl_lsb = worst
let step_mv = 1e3 * abs(mean)
let min_step_mv = smallest * step_mv
echo "dnl_lsb = $&dnl_lsb"
echo "step_mv = $&step_mv"
echo "min_step_mv = $&min_step_mv"
rusage time
.endc
.end
