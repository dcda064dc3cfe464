* limamp: gain, bandwidth, input capacitance and trimmed offset of the limiting amplifier alone

xdut vdd vss inp inn ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 ltrim5 ltrim6 pd pbias data limamp

vsupply vdd 0 {vdd}
vground vss 0 0
vbench bench 0 {vdd}

* pbias from a copy of the bias tree's PMOS diode at 10 uA. In power-down the reference
* stops and a pull-up takes the line to vdd, as the bias tree will.
ipbias pbias vss 10u
xpdiode pbias pbias bench bench sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpullup pbias pdb bench bench sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The buffer's outputs are 500 ohm sources, its output resistance at 20 MHz at ss_hot
* (460 ohm at tt). The control section sets their common mode.
vcm cm vss 0.55
vdp inpdc cm dc 0 ac 0.5
vdn inndc cm dc 0 ac -0.5
epatp inpsrc inpdc pattern vss 0
epatn innsrc inndc pattern vss 0
rinp inpsrc inp 500
rinn innsrc inn 500

* 250 Mb/s pattern with 1.2 ns edges, runs of nine ones and eight zeros among single bits
vpattern pattern vss pwl(0 -0.5 3.4n -0.5 4.6n 0.5 7.4n 0.5 8.6n -0.5 11.4n -0.5 12.6n 0.5 15.4n 0.5
+ 16.6n -0.5 19.4n -0.5 20.6n 0.5 23.4n 0.5 24.6n -0.5 27.4n -0.5 28.6n 0.5 63.4n 0.5 64.6n -0.5
+ 67.4n -0.5 68.6n 0.5 71.4n 0.5 72.6n -0.5 103.4n -0.5 104.6n 0.5 107.4n 0.5 108.6n -0.5 111.4n -0.5
+ 112.6n 0.5 119.4n 0.5 120.6n -0.5 127.4n -0.5 128.6n 0.5 139.4n 0.5 140.6n -0.5 151.4n -0.5
+ 152.6n 0.5 155.4n 0.5 156.6n -0.5 159.4n -0.5 160.6n 0.5 163.4n 0.5 164.6n -0.5 168n -0.5)

* next flip-flop and its wire
cdata data vss 20f

* logic lines through 1 kohm drivers
vlt0 ltsrc0 vss 0
rlt0 ltsrc0 ltrim0 1k
vlt1 ltsrc1 vss 0
rlt1 ltsrc1 ltrim1 1k
vlt2 ltsrc2 vss 0
rlt2 ltsrc2 ltrim2 1k
vlt3 ltsrc3 vss 0
rlt3 ltsrc3 ltrim3 1k
vlt4 ltsrc4 vss 0
rlt4 ltsrc4 ltrim4 1k
vlt5 ltsrc5 vss 0
rlt5 ltsrc5 ltrim5 1k
vlt6 ltsrc6 vss 0
rlt6 ltsrc6 ltrim6 1k
vpd pdsrc vss 0
rpd pdsrc pd 1k
vpdb pdb vss {vdd}

.control
set num_threads=1
op
let supply = v(vdd)
set supply_volts = $&supply
let half_supply = supply / 2
set half_volts = $&half_supply

set worst_gain = 1e9
set worst_bw = 1e18
set worst_cin = 0
set worst_offset = -1
set worst_code = -1
set worst_untrimmed = 0
set worst_step = -1e9
set worst_reach = 1e9

foreach common 0.40 0.55
  alter vcm dc = $common

  * stage-4 balance at the DAC's middle and ends, by bisection on operating points
  set balances = ( )
  foreach code 64 0 127
    foreach bit 0 1 2 3 4 5 6
      let place = floor($code / 2 ^ $bit)
      let drive = $supply_volts * (place - 2 * floor(place / 2))
      alter vlt$bit dc = $&drive
    end
    set low = -0.04
    set high = 0.04
    repeat 22
      let middle = ($low + $high) / 2
      set middle = $&middle
      alter vdp dc = $middle
      set previous = $curplot
      op
      strcmp same $curplot $previous
      if $same = 0
        echo "limamp: no operating point at code $code"
        quit 1
      end
      if v(xdut.s4p) > v(xdut.s4n)
        set high = $middle
      else
        set low = $middle
      end
    end
    let balance = ($low + $high) / 2
    if abs(balance) > 0.0399
      echo "limamp: no balance within 40 mV at code $code"
      quit 1
    end
    set balances = ( $balances $&balance )
  end
  let untrimmed_mv = 1e3 * $balances[1]
  let step_mv = 1e3 * ($balances[3] - $balances[2]) / 127
  let reach_mv = 1e3 * min(abs($balances[2]), abs($balances[3]))
  set untrimmed_mv = $&untrimmed_mv
  set step_mv = $&step_mv
  set reach_mv = $&reach_mv

  * successive approximation from the MSB, keeping each bit while data reads 1
  alter vdp dc = 0
  set code = 0
  foreach trial 64 32 16 8 4 2 1
    let candidate = $code + $trial
    set candidate = $&candidate
    foreach bit 0 1 2 3 4 5 6
      let place = floor($candidate / 2 ^ $bit)
      let drive = $supply_volts * (place - 2 * floor(place / 2))
      alter vlt$bit dc = $&drive
    end
    set previous = $curplot
    op
    strcmp same $curplot $previous
    if $same = 0
      echo "limamp: no operating point at trial code $candidate"
      quit 1
    end
    if v(data) > $half_volts
      set code = $candidate
    end
  end
  foreach bit 0 1 2 3 4 5 6
    let place = floor($code / 2 ^ $bit)
    let drive = $supply_volts * (place - 2 * floor(place / 2))
    alter vlt$bit dc = $&drive
  end

  * input offset at the found code, where data crosses half the supply
  set low = -0.04
  set high = 0.04
  repeat 22
    let middle = ($low + $high) / 2
    set middle = $&middle
    alter vdp dc = $middle
    set previous = $curplot
    op
    strcmp same $curplot $previous
    if $same = 0
      echo "limamp: no operating point at code $code"
      quit 1
    end
    if v(data) > $half_volts
      set high = $middle
    else
      set low = $middle
    end
  end
  let threshold = ($low + $high) / 2
  if abs(threshold) > 0.0399
    echo "limamp: data does not cross within 40 mV at code $code"
    quit 1
  end
  set threshold = $&threshold
  let offset_mv = 1e3 * abs(threshold)
  set offset_mv = $&offset_mv

  * small signal with the chain balanced at its threshold
  alter vdp dc = $threshold
  ac dec 50 1e6 2e10
  let response = vdb(xdut.s4p, xdut.s4n)
  meas ac gain_20 find response at=20e6
  let corner_db = gain_20 - 3
  meas ac edge when response=corner_db fall=1
  set gain_20 = $&gain_20
  set edge = $&edge
  ac lin 1 100e6 100e6
  let admittance = -i(vdp) / v(inp)
  let cin_ff = 1e15 * imag(admittance) / (2 * pi * 100e6)
  set cin_ff = $&cin_ff
  alter vdp dc = 0

  echo "common mode $common: code $code, untrimmed $untrimmed_mv mV, offset $offset_mv mV, step $step_mv mV, reach $reach_mv mV, gain $gain_20 dB, edge $edge Hz, cin $cin_ff fF"
  let worse = $gain_20 lt $worst_gain
  if worse
    set worst_gain = $gain_20
  end
  let worse = $edge lt $worst_bw
  if worse
    set worst_bw = $edge
  end
  let worse = $cin_ff gt $worst_cin
  if worse
    set worst_cin = $cin_ff
  end
  let worse = $offset_mv gt $worst_offset
  if worse
    set worst_offset = $offset_mv
    set worst_code = $code
  end
  let worse = abs($untrimmed_mv) gt abs($worst_untrimmed)
  if worse
    set worst_untrimmed = $untrimmed_mv
  end
  let worse = $step_mv gt $worst_step
  if worse
    set worst_step = $step_mv
  end
  let worse = $reach_mv lt $worst_reach
  if worse
    set worst_reach = $reach_mv
  end
end

* 60 mV and 1.1 V pp at 0.55 V and the code found there: each pulse of data against its run of bits
set widths = ( )
foreach swing 0.03 0.55
  alter @epatp[gain] = $swing
  alter @epatn[gain] = -$swing
  tran 20p 168n 0 20p
  meas tran flip when v(data)=$half_volts cross=1
  set previous = $&flip
  set crossing = 2
  let worst = 0
  foreach run 1 1 1 1 1 1 9 1 1 8 1 1 2 2 3 3 1 1 1
    meas tran flip when v(data)=$half_volts cross=$crossing
    let error = 100 * abs(flip - $previous - $run * 4e-9) / 4e-9
    if error > worst
      let worst = error
    end
    set previous = $&flip
    let next = $crossing + 1
    set crossing = $&next
  end
  set widths = ( $widths $&worst )
  if $swing = 0.03
    meas tran supply avg i(vsupply) from=8n to=168n
    let power_mw = -1e3 * supply * $supply_volts
    set power_mw = $&power_mw
  end
end

* power-down: pd high, the reference off and pbias pulled to vdd
alter vpd dc = $supply_volts
alter vpdb dc = 0
alter ipbias dc = 0
tran 1n 200n 0 1n
meas tran leakage avg i(vsupply) from=150n to=200n
meas tran data_down max v(data) from=150n to=200n
let pd_current_na = -1e9 * leakage

let bw_mhz = $worst_bw / 1e6
echo "gain_db = $worst_gain"
echo "bw_mhz = $&bw_mhz"
echo "cin_ff = $worst_cin"
echo "offset_mv = $worst_offset"
echo "code = $worst_code"
echo "untrimmed_mv = $worst_untrimmed"
echo "step_mv = $worst_step"
echo "reach_mv = $worst_reach"
echo "pulse_small_pct = $widths[1]"
echo "pulse_large_pct = $widths[2]"
echo "power_mw = $power_mw"
echo "pd_current_na = $&pd_current_na"
echo "pd_data_v = $&data_down"
rusage time
.endc
.end
