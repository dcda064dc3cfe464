* noise: input-referred noise to 180 MHz and to 3 GHz, estimates from .noise
.include $ROOT/cells/receiver.spice
.include $ROOT/benches/include/frontend.sp
.include $ROOT/benches/include/midcode.sp

xdut vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision vss pbias receiver

vsupply vdd 0 {vdd}
rsettle settle vss 1k
ipd pd vss dc 0 ac 1

.control
set num_threads=1
op
ac lin 3 19e6 21e6
let tz = mag(v(outp) - v(outn))
meas ac tz20 find tz at=20e6
set tz20_ohm = $&tz20
echo "tz20_ohm = $tz20_ohm"

* KLU breaks .noise: the default sparse solver stays
noise v(outp, outn) ipd dec 20 10k 180e6 1
setplot noise1
set wr_singlescale
wrdata noise_density.txt inoise_spectrum
setplot noise2
let irn_na = 1e9 * onoise_total / $tz20_ohm
echo "irn_na = $&irn_na"
print all > noise_contributions.txt

* what the decision sees: every frequency the chain passes, over the same 20 MHz figure
noise v(outp, outn) ipd dec 20 10k 3e9 1
setplot noise4
let sigma_d_na = 1e9 * onoise_total / $tz20_ohm
echo "sigma_d_na = $&sigma_d_na"
print all > noise_contributions_3g.txt
rusage time
.endc
.end
