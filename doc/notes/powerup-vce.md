# Collector-emitter voltage during power-up

## Failure

With the vcb divider at 0.73 vcc, the CB of one side reached 1.501 V at slow_cold while the supply ramped up (`powerup`, schematic). The peak is quasi-static. It comes near vcc = 2.7 V, where the CE sinks are still starved (their emitter node is three Vbe below vcc) while the common-mode loop already holds the cascode collectors at 1.65 V plus the buffer Vbe. The CB then carries the difference between that collector level and 0.73 vcc less one Vbe.

## Fix

The divider is now 0.75 vcc. The power-up peak at slow_cold falls to 1.45 V (`signoff run signoff/elmtaper.toml`, schematic), and the largest value over the five corners is 1.45 V at fast_cold. The price is paid at fast_hot, where the CB keeps only 0.29 V at the negative peak of the 100 mV step (see the note on fast_hot headroom).

The CE sinks, which a second review expected to exceed 1.5 V during power-up, stay at or below their idle value of 1.21 V at fast_hot. The bench ramps vcc from zero in 1 us with iref already flowing, as the pin table requires, and the row `vce_max_powerup` in `signoff/elmtaper.toml` holds every npn13G2 to 1.5 V through the whole ramp.
