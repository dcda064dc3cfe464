* booster loop gain by Tian's method: probe vloop and iloop between boost and gate5
.control
set num_threads=1
op

* voltage injection, then current injection, at the M5 gate
alter @vloop[acmag]=1
alter @iloop[acmag]=0
ac dec 50 10k 20g
let vinj = v(gate5)
let iinj = i(vloop)
alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 50 10k 20g
let vcur = v(gate5)
let icur = i(vloop)

let vvol = ac1.vinj
let ivol = ac1.iinj
let gain = -1 / (1 - 1 / (2 * (ivol * vcur - vvol * icur) + vvol + icur))
let gain_db = db(gain)
let phase_deg = cph(gain) * 180 / pi
meas ac dc_gain_db find gain_db at=100e3
meas ac fcross when gain_db=0 fall=1
meas ac phase_cross find phase_deg at=fcross
let pm_deg = 180 + phase_cross
let crossover_mhz = fcross / 1e6
echo "pm_deg = $&pm_deg"
echo "loop_gain_db = $&dc_gain_db"
echo "crossover_mhz = $&crossover_mhz"
rusage time
.endc
