# Offset yield at slow_cold

## Result

The `offset_yield` row needs at least 38 of the 40 fixed mismatch seeds at slow_cold within 30 mV of output offset in both ranges. With the core drawn and extracted, `signoff run signoff/elmtaper.toml` gives 39 of 40 (0.975). Over 200 seeds (`signoff sim signoff/elmtaper.toml mismatch --corner slow_cold --samples 200`, core extracted) the yield is 99.5 %, with an output sigma of 10.2 mV in the high range and 7.4 mV in the low range. The one run outside the window is seed 34 at 31.5 mV, which is one of the 40 CI seeds.

The circuit behind these figures runs EF1 at 36 units a side, EF2 at 30, the CE pair at 32 and the output buffer at 6, all at the same currents as before (9, 7.2, 4.5 and 5 mA a side at 27 C), so the density is 0.25, 0.24, 0.14 and 0.83 mA a unit.

## Contributions

`make offset-contributions` runs `studies/offset/contributions.tcl`. It writes one mismatch deck per device group and seed under `build/offset`, with `mm_ok=0` on every kit device outside the group, runs the same 40 seeds at slow_cold with the idle measurement of the `mismatch` bench, and prints each group's sigma. The row `all` keeps every group's mismatch. Groups that carry no idle current in a differential path (Ra, Rb, the termination, the CB's emitters) show zero, as they should. With 40 seeds each sigma is known to about 11 %, so the groups do not add up exactly to `all`. The study simulates the schematic, so its `all` row (9.5 mV on the 40 seeds) differs from the extracted figure above, whose devices fall into more instances with their own draws.

| Group | First circuit, high (mV) | Attempt 3, high (mV) | Attempt 5, high (mV) | Now, high (mV) | Now, low (mV) |
|---|---:|---:|---:|---:|---:|
| all | 20.07 | 19.80 | 11.99 | 9.47 | 7.30 |
| EF1 | 11.44 | 11.39 | 5.47 | 4.14 | 1.55 |
| EF1 sinks | 3.02 | 3.01 | 2.40 | 2.13 | 0.79 |
| EF2 | 13.89 | 13.84 | 5.50 | 4.78 | 1.79 |
| EF2 sinks | 2.94 | 2.93 | 2.34 | 2.06 | 0.77 |
| CE | 14.23 | 6.66 | 4.10 | 3.87 | 1.45 |
| CE sinks | 4.34 | 3.88 | 4.16 | 4.29 | 5.70 |
| CB | 0.12 | 0.06 | 0.06 | 0.05 | 0.04 |
| bleed sinks | 2.62 | 1.19 | 1.45 | 1.44 | 1.44 |
| loads | 5.60 | 2.46 | 2.26 | 1.66 | 1.66 |
| output buffer | 2.85 | 7.44 | 3.02 | 3.02 | 3.02 |
| buffer sinks | 0.51 | 0.82 | 0.53 | 0.53 | 0.53 |
| Ra, Rb and switch, termination, cmfb, bias, rail | 0.01 or less | 0.01 or less | 0.01 or less | 0.01 or less | 0.01 or less |

The first circuit is commit dc48d08, attempt 3 is commit 88c1f61 and attempt 5 is described below. A Vbe error of a follower or CE unit is multiplied by the gain of about 6.3, so the ladder and the CE pair led. The per-unit error has an ideal part, nf Vt times the kit's 10 % area draw (1.9 mV at -40 C), and a part from the emitter resistance that grows with the current per unit (the one-unit study gives 3.1 mV at 0.3 mA and 4.2 mV at 0.6 mA, at -40 C). At a fixed stage current a pair's share therefore falls faster than the square root of its unit count. The CE sinks lead the low range, where the ladder's share is divided by the lower gain.

## Attempts

Each attempt gives the 40 CI seeds and 200 seeds at slow_cold. Attempts 1 to 3 and the figures of the first column were made on the circuit of their time, as named. Attempts 4 to 6 were made on the schematic (`--schematic`), from commit 88c1f61 with only the change named.

1. **The first circuit** (15, 12 and 8 units a side at about 0.6 mA, 4 x 2 um loads, 14/0.5 um bleed sinks, 90 mV of CE sink degeneration): 35 of 40.
2. **What arises after the gain** (commit 2ba07d9). The loads became 8 x 4.36 um rppd and the bleed sinks 28/1 um, and the CE sinks got 135 mV of emitter degeneration. This cut the loads from 5.6 to 2.5 mV and the bleed sinks from 2.6 to 1.2 mV, but the total hardly moved, because the input pairs dominated it. 37 of 40, and 84 % over 200 seeds with a sigma of 22.2 mV.
3. **The CE pair at half the density** (commit 88c1f61). Sixteen CE units a side halved the CE's part, and three buffer units at 1.67 mA each lifted the cascode collectors for the fast_hot headroom, which raised the buffer's part to 7.4 mV. 35 of 40 on the schematic, 83.5 % over 200 seeds with a sigma of 21.3 mV. With the core extracted, 33 of 40.
4. **The ladder at half the density, six buffer units.** EF1 at 30 and EF2 at 24 units a side, and six buffer units at 0.83 mA each: 38 of 40, 96.5 % over 200 seeds, sigma 14.2 mV. Two variants moved little. EF1 at 36 and EF2 at 30 gave 39 of 40, 97.0 % and 13.8 mV. Sinks of L = 1 um and twice the width gave 39 of 40, 96.5 % and 13.8 mV, but they ran 5 % less current, because the bias_f reference stays at L = 0.5 um, so they were not kept.
5. **The CE pair at 32 units as well.** Attempt 4 with 32 CE units a side: 40 of 40, 98.5 % over 200 seeds, sigma 13.0 mV. The contribution table above shows the ladder, the CE pair, the CE sinks and the buffer at 3 to 5.5 mV each.
6. **All three together.** EF1 at 36, EF2 at 30, the CE at 32 and six buffer units: 40 of 40, 100 % over 200 seeds, sigma 11.4 mV. This is the circuit now.

Ra was then trimmed from 13.72 to 12.4 um stripes to centre the high-range gain over the crossings (see the note on crossings), the loads were widened to 2.2 x 7.35 um for their contact current, and the core was redrawn. The result above is that circuit, extracted.

## Headroom

Every Vbe drop in the ladder, the CE pair and the buffer sets the room left to the CE and CB at fast_hot, and each change of density above lowered one of them. At the negative peak of the high-range step at fast_hot the CB now keeps 0.27 V and the CE 0.36 V, against 0.29 and 0.49 V before (see the note on fast_hot headroom). Every row holds at the five corners and at the crossings, and the settled gain of a 200 mV step at fast_hot is 0.91 dB under that of the 100 mV step, inside the 1 dB of the `compression_high` stretch row.
