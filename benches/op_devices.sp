* op_devices: saturation margins of M1 to M6 in the dark and at a 500 uA photocurrent
* The probes name schematic devices, so this bench runs with signoff sim --schematic.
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
  echo "photocurrent $&current_ua uA"
  let margin = 1e3 * (abs(@m.xdut.xopen.xrgc.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xrgc.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  echo "  M1: vds - vdsat = $&margin mV"
  let margin = 1e3 * (abs(@m.xdut.xopen.xrgc.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xrgc.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "  M2: vds - vdsat = $&margin mV"
  let margin = 1e3 * (abs(@m.xdut.xopen.xrgc.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xrgc.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  echo "  M3: vds - vdsat = $&margin mV"
  let margin = 1e3 * (abs(@m.xdut.xopen.xrgc.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xrgc.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "  M4: vds - vdsat = $&margin mV"
  let margin = 1e3 * (abs(@m.xdut.xopen.xrgc.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xrgc.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  echo "  M5: vds - vdsat = $&margin mV"
  let m5_margin_mv = margin
  let margin = 1e3 * (abs(@m.xdut.xopen.xrgc.xm6.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xrgc.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  echo "  M6: vds - vdsat = $&margin mV"
end

* the last point is the 500 uA peak
echo "m5_margin_peak_mv = $&m5_margin_mv"
rusage time
.endc
.end
