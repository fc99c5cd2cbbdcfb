# Unit density

Every matched transistor in elmtaper is built from separate npn13G2 units (Nx=1, emitter 0.07 x 0.9 um). The kit's mismatch model draws one emitter-area factor per instance with a sigma of 10 %. That factor scales every current of the unit, its emitter and base resistance and its high-injection knee, so the Vbe error of a unit at a fixed collector current grows with the current per unit. The current per unit (density) therefore sets both the fT of a stage and its offset.

## Bench

You run the one-unit schematic bench with `make density`. It simulates `studies/density/unit.sp` at the typical corner (`hbt_typ`, 27 C) and the slow_cold corner (`hbt_wcs`, -40 C), each in its own folder under `build/density`, and prints the table below. The table is also saved as `build/density/table.txt`.

The bench holds one unit at VCE = 0.8 V and servoes its collector current to each density. Self-heating is on, as in the kit's default.

fT is extrapolated from |h21| at 10 GHz with the collector AC-shorted. The bench rejects a point whose |h21| slope between 10 and 20 GHz is more than 1 dB away from 20 dB/decade. The unity-gain crossing is not used because the collector-base feedthrough flattens |h21| near fT and moves the crossing up (368 GHz against 299 GHz at 1 mA, typical).

dVbe is the difference in Vbe between a unit with Nx=1 and one with Nx=1.1 at the same collector current. It is the Vbe error of one unit for a one-sigma area draw. Nx=1.1 stands in for the area factor of the mismatch model, and the two agree within 2 % at slow_cold from 0.3 to 2 mA. The small difference comes from the self-heating, whose thermal resistance the kit scales with Nx**0.9.

## Results

| Density (mA/unit) | fT typical (GHz) | fT slow_cold (GHz) | dVbe typical (mV) | dVbe slow_cold (mV) |
|---:|---:|---:|---:|---:|
| 0.1  |  95.2 | 103.4 |  2.81 |  2.31 |
| 0.2  | 152.5 | 160.7 |  3.09 |  2.68 |
| 0.3  | 191.2 | 197.5 |  3.38 |  3.06 |
| 0.5  | 240.5 | 242.0 |  3.93 |  3.80 |
| 0.75 | 276.4 | 272.8 |  4.61 |  4.70 |
| 1    | 298.6 | 291.1 |  5.28 |  5.59 |
| 1.5  | 323.3 | 310.4 |  6.56 |  7.31 |
| 2    | 333.9 | 317.8 |  7.79 |  8.97 |
| 3    | 329.2 | 311.0 | 10.14 | 12.16 |

fT peaks near 2 mA/unit and falls beyond it. At low density dVbe approaches the ideal-diode value kT/q ln(1.1), which is 2.5 mV at 27 C and 1.9 mV at -40 C. Above about 0.6 mA/unit the slow_cold error is the larger one, because the emitter resistance of the slow corner is higher and rises further in the cold.

## Chosen density

The followers run at 0.25 mA/unit, with 36 and 30 units a side for EF1 and EF2, and the CE pair at 0.14 mA/unit with 32 units a side (at 27 C). At these densities fT is about 170 GHz in the ladder and about 120 GHz in the CE pair, and the per-unit Vbe error at slow_cold is about 2.9 and 2.5 mV. The table favours low density for offset, and the offset row binds the design (see the note on the offset yield). fT is therefore well below its peak, which the design can afford because the bandwidth rows keep more than 50 % of margin with the core extracted.

The price of the low density is headroom. At fast_hot the CE and CB share the space between three input Vbe drops below 3.6 V and the cascode collectors at 1.65 V plus the buffer Vbe, so every millivolt of Vbe counts there (see the note on fast_hot headroom). The output buffer runs six units at 0.83 mA/unit.

## Tests

You can check the log parser of the sweep with `tclsh tests/density/parse.tcl`. It reads a stored typical log and expects a truncated, a garbled and an incomplete log, as well as a missing file, to be rejected.
