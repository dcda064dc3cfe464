# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name the deck and corner that showed them.

## Post-amplifier

**No tail headroom with a standard-threshold pair.** With nfet_01v8 input devices the tail node sat at 0.05 V at ss_cold (0.08 V at W=20 L=0.15), because the pair's threshold there is about 0.8 V at 100 uA. Fix: nfet_01v8_lvt input devices (tail at 0.15 V at ss_cold, block operating-point deck).

**Settle switch stayed open at ss_cold.** A standard-threshold transmission gate (Wn=4, Wp=8) showed 15 kohm, because the PMOS alone is 1.1 Mohm with its source near 0.85 V. Fix: lvt devices, 1.4 kohm at ss_cold (R_on C_avg = 7.9 ns).

**No model bin for pfet_01v8_lvt at L=0.15.** ngspice stopped with "could not find a valid modelname". Fix: L=0.35 for every pfet_01v8_lvt.

**Settle driven above the supply.** A bench drove settle at 1.8 V with a 1.71 V supply and understated R_on at ss_cold (658 ohm instead of 1.41 kohm). Fix: every logic input is driven from {vdd}.
