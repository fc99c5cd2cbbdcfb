# Collector-emitter voltage during power-up

## Failure

With the vcb divider at 0.73 vcc, the CB of one side reached 1.501 V at slow_cold while the supply ramped up (`powerup`, schematic). The peak is quasi-static. It comes near vcc = 2.7 V, where the CE sinks are still starved (their emitter node is three Vbe below vcc) while the common-mode loop already holds the cascode collectors at 1.65 V plus the buffer Vbe. The CB then carries the difference between that collector level and 0.73 vcc less one Vbe.

## Fix

The divider is now 0.75 vcc. The power-up peak at slow_cold falls to 1.45 V (`signoff run signoff/elmtaper.toml`, schematic), and the largest value over the five corners is 1.45 V at fast_cold. The price is paid at fast_hot, where the CB keeps only 0.29 V at the negative peak of the 100 mV step (see the note on fast_hot headroom).

The CE sinks, which a second review expected to exceed 1.5 V during power-up, stay at or below their idle value of 1.21 V at fast_hot. The bench ramps vcc from zero in 1 us with iref already flowing, as the pin table requires, and the row `vce_max_powerup` in `signoff/elmtaper.toml` holds every npn13G2 to 1.5 V through the whole ramp.

## Ramp time

The limit holds for a ramp of 1 us or longer, which the datasheet gives as an operating condition. On a fast ramp the CB collectors follow vcc through their loads at once, while vcb follows the divider only through its hold capacitor. The CE sinks are still off, because bias_ce rises only as its own capacitor charges, while their collectors follow vcc through the ladder. At typical with a 20 ns ramp, 18 ns in, vcc is at 3.1 V, the CB collectors at 2.99 V and vcb at 2.19 V against its final 2.60 V, and at 17 ns bias_ce is at 0.61 V and the CE emitters at 1.59 V. The table gives the largest collector-emitter voltage of any npn13G2 through the ramp, with iref applied first and the high range. The 1 us column is the `powerup` bench of `signoff run signoff/elmtaper.toml`. The other columns come from the same deck, written by `signoff sim signoff/elmtaper.toml powerup` (core extracted) and run by hand with only the ramp time changed, and with the run stretched to 6 us for the 3 us ramp.

| Corner | 3 us (V) | 1 us (V) | 20 ns (V) | 2 ns (V) |
|---|---:|---:|---:|---:|
| typical | 1.29 | 1.29 | 1.66, CB | 2.12, CB |
| slow_cold | 1.40 | 1.40 | 1.79, CE sinks | 2.35, CB |
| slow_hot | | 1.11 | 1.59, CE sinks | 1.81, CB |
| fast_hot | | 1.30 | 1.45 | 2.07, CE sinks |
| fast_cold | 1.41 | 1.41 | 1.68, CB | 2.34, CB |

At 20 ns the CB pair and the CE sinks both pass 1.5 V at every corner but fast_hot. The 3 us ramp was run at three corners only. With the 1 us ramp the largest figure is 1.41 V at fast_cold, 87 mV under the limit, and 1.41 V at rbcs_tslow_cold_high over the crossings, 86 mV under it (see the note on crossings).

