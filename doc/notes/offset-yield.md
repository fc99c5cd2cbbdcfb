# Offset yield at slow_cold

## Failure

The `offset_yield` row needs at least 38 of the 40 fixed mismatch seeds at slow_cold within 30 mV of output offset in both ranges. The first circuit gave 35 of 40, with an output sigma of 19.8 mV in the high range and 11.6 mV in the low range. The row is still missed after three recorded attempts, and it stays on the pending list with its best figure.

## Contributions

`make offset-contributions` runs `studies/offset/contributions.tcl`. It writes one mismatch deck per device group and seed under `build/offset`, with `mm_ok=0` on every kit device outside the group, runs the same 40 seeds at slow_cold with the idle measurement of the `mismatch` bench, and prints each group's sigma. The row `all` keeps every group's mismatch. Groups that carry no idle current in a differential path (Ra, Rb, the termination, the CB's emitters) show zero, as they should. With 40 seeds each sigma is known to about 11 %, so the groups do not add up exactly to `all`.

| Group | First circuit, high (mV) | First circuit, low (mV) | Now, high (mV) | Now, low (mV) |
|---|---:|---:|---:|---:|
| all | 20.07 | 11.73 | 19.80 | 11.39 |
| EF1 | 11.44 | 4.23 | 11.39 | 4.24 |
| EF1 sinks | 3.02 | 1.12 | 3.01 | 1.12 |
| EF2 | 13.89 | 5.14 | 13.84 | 5.15 |
| EF2 sinks | 2.94 | 1.09 | 2.93 | 1.09 |
| CE | 14.23 | 5.26 | 6.66 | 2.48 |
| CE sinks | 4.34 | 7.10 | 3.88 | 5.50 |
| CB | 0.12 | 0.07 | 0.06 | 0.04 |
| bleed sinks | 2.62 | 2.62 | 1.19 | 1.19 |
| loads | 5.60 | 5.60 | 2.46 | 2.46 |
| output buffer | 2.85 | 2.85 | 7.44 | 7.44 |
| buffer sinks | 0.51 | 0.51 | 0.82 | 0.82 |
| Ra, Rb and switch, termination, cmfb, bias, rail | 0.01 or less | 0.01 or less | 0.01 or less | 0.01 or less |

The first circuit is commit dc48d08. The ladder and CE pairs lead, as a Vbe error of the input devices is multiplied by the gain of 6.3. The loads, CE sinks and bleed sinks lead what arises after the gain.

## Attempts

1. **The first circuit** (15, 12 and 8 units a side at about 0.6 mA, 4 x 2 um loads, 14/0.5 um bleed sinks, 90 mV of CE sink degeneration): 35 of 40.
2. **What arises after the gain.** The loads became 8 x 4.36 um rppd and the bleed sinks 28/1 um, four times the area each, and the CE sinks got 135 mV of emitter degeneration. This cut the loads from 5.6 to 2.5 mV and the bleed sinks from 2.6 to 1.2 mV, but the total hardly moved, because the input pairs dominate it. The CI seeds gave 37 of 40 (`signoff run` at commit 2ba07d9), and 200 seeds gave a sigma of 22.2 mV and 84 % within 30 mV (`signoff sim ... mismatch --corner slow_cold --samples 200`).
3. **The CE pair at half the density.** Sixteen CE units a side halve the CE's part (14.2 to 6.7 mV) and also serve the thermal tail. The buffer had to go from six units to three to keep the fast_hot headroom (see the note on fast_hot headroom), and its part grew from 2.9 to 7.4 mV. The CI seeds give 35 of 40, and 200 seeds a sigma of 21.3 mV and 83.5 % within 30 mV.

A trial outside these attempts halved the density of the whole ladder as well (30, 24 and 16 units a side at the same currents). It met the row with room to spare (40 of 40, sigma 9.6 mV on the CI seeds), but the CE kept only 0.365 V at the fast_hot step peak, 123 mV less than the first circuit, so it was not taken.

## Why the row is out of reach

The Vbe error of a unit has an ideal part, nf Vt times the area draw, and a part from its emitter resistance that grows with the current per unit. At a fixed stage current, the output sigma from a pair therefore falls with the density, and at a fixed density it falls only as the square root of the stage current. The EF1 and EF2 pairs alone now give about 18 mV at the output.

- Halving their density at the same current would bring them to about 9 mV, but the followers, the CE and the buffer then leave the CE and CB pair about 120 mV less at fast_hot. The CB is already in soft saturation there, and no other part of the circuit can give that much back.
- Doubling their units at the same density would cost another 16 mA a side, about 110 mW, against the 25 mW left under the 220 mW limit.

So the offset row and the fast_hot headroom cannot both be met with this ladder within the power limit. The best figure is 37 of 40 on the CI seeds (attempt 2, schematic). The present circuit gives 35 of 40 there on the schematic and about the same sigma over 200 seeds, and it is kept for its thermal tail and its crossings. With the core drawn and extracted, `signoff run signoff/elmtaper.toml` gives 33 of 40 (0.825). The extracted core splits every MOS finger and load stripe into its own device with its own mismatch draw, so the 40 seeds fall differently, and 33 of 40 lies within the spread that 84 % gives over 40 runs.
