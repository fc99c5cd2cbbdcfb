# Follower input resistance

## Result

The row `follower_input_resistance` asks that the real part of each ladder follower's differential input impedance stay above 0 ohm from 100 MHz to 300 GHz. It is missed at every corner, and it stays listed in `signoff/pending`.

The `follower_zin` bench (`benches/follower_zin.tcl`) measures both followers in place, in the signoff fixture, in the high range. It moves the core's inputs off the termination, and the bases of the 30 EF2 units a side off e1p and e1n, onto nets of their own joined through 0 V sources. The differential voltage at the bases over the differential current through those sources is the input impedance, and `benches/meas/zin.inc` takes the least real part of each follower over the sweep. A shunt capacitance on either side of a probe changes the size of the negative part but never its sign, so only the sign is comparable between circuits. The figures below are from `signoff sim signoff/elmtaper.toml follower_zin`, core extracted, and `signoff run signoff/elmtaper.toml` gives the same row figure. At the ten crossings the worst figure is -187.6 ohm (EF2, fast_hot_low), 187.6 ohm under the floor, and on the 27-point grid it is the same (see the note on crossings).

| Corner | EF1 (ohm) | EF1 at (GHz) | EF2 (ohm) | EF2 at (GHz) |
|---|---:|---:|---:|---:|
| typical | -18.3 | 3.77 | -167.5 | 2.12 |
| slow_cold | -17.1 | 3.77 | -149.7 | 2.12 |
| slow_hot | -23.9 | 3.77 | -174.6 | 2.38 |
| fast_hot | -20.0 | 3.36 | -187.1 | 2.00 |
| fast_cold | -14.0 | 3.36 | -147.1 | 1.89 |

## Cause

Above its beta corner a follower's input impedance is rb + zpi + (1 + gm zpi) ZL, with gm zpi close to omega_T / (j omega). For an emitter load of conductance GL and capacitance CL the real part is rb + (GL - omega_T CL) / (GL^2 + omega^2 CL^2). It is negative wherever omega_T CL exceeds GL, unless the base resistance covers it. This is the relation of the first reference paper (Trotta et al., "An 84 GHz Bandwidth and 20 dB Gain Broadband Amplifier in SiGe Bipolar Technology", Section II, eq. 4), whose onset frequency is real only while the load time constant RL CL exceeds 1/omega_T.

Both followers are biased by NMOS sinks, so GL is close to zero, and CL is a few hundred femtofarads: the next stage's bases, the sink's drain and the drawn wiring (259 fF on e2p and 318 fF on e1p, see the note on the core layout). At 0.25 mA a unit the ladder's fT is about 170 GHz (see the note on unit density), so 1/omega_T is about 0.94 ps, and a positive real part would need a resistive emitter load of about 3 ohm or less on each side with 300 fF. The base resistance of 30 or 36 units is 6 to 7 ohm differential, small against the figures above.

The one-unit deck `studies/follower/unit.sp` shows the relation on a single unit at 0.25 mA at typical. With nothing but an ideal sink on its emitter the least real part is +41 ohm, and 2 fF of load turns it to -344 ohm. With 10 fF it turns positive only when a resistor of 100 ohm (1 ps with the 10 fF) is put across the load, and stays at -186 ohm with 300 ohm (3 ps).

## Attempts

Each attempt cuts the load that the followers see, on the extracted netlist of the present core as the bench probes it, with only the change named. `make follower-attempts` runs all of them at the five corners (`studies/follower/attempts.tcl`, table in `build/follower/table.md`). The figures are the least over the five corners.

| Attempt | Change | EF1 (ohm) | EF2 (ohm) |
|---|---|---:|---:|
| present | none | -23.9 | -187.1 |
| 1 | CE pair at 16 units a side, half of EF2's largest load | -23.8 | -163.5 |
| 2 | wiring capacitance on e1p, e1n, e2p and e2n halved | -15.2 | -126.8 |
| 2 | the same wiring removed, which no drawing can beat | -6.2 | -70.0 |
| 3 | CE pair at 8 units a side and no wiring on e1 and e2 | -5.4 | -27.3 |

Every attempt misses at every corner. The units taken out of the CE pair in attempts 1 and 3 leave their wiring behind, so those two attempts keep a little more load than a redrawn pair would carry. The best figure, -27.3 ohm at fast_hot, comes from a load that the amplifier cannot have, because a CE pair of 8 units a side would take the offset yield with it (the CE pair's share of the offset grows as its units fall, see the note on the offset yield).

## Conclusion

The row is out of reach in the structure that the specification names. A positive real part needs each follower's emitter load to hold its time constant under 1/omega_T, which takes a resistive load of a few ohms (to ground it would carry hundreds of milliamperes at the 1.8 to 2.6 V of e1 and e2) or a resistor in series with each base or emitter, and the specification excludes damping resistors. A lower density does not reach it, because fT is still 95 GHz at 0.1 mA a unit. No attempt was adopted, since none meets the row and each would cost offset or a redrawn core for no row. The row stays printed as missed, with the present circuit's -187.1 ohm, in `signoff/pending`.

No bench measures the output impedance of the stage that drives each follower, so the sum of that impedance and the follower's input impedance, which decides a resonance in Section II of the paper, is not shown directly. The figures where a resonance would show hold at every corner: the step overshoot is at most 0.19 % in the high range and 3.4 % in the low range, the AC peaking (`peaking_db` of the `ac_high` and `ac_low` benches) is at most 0.15 dB, and the phase margin of the common-mode loop is at least 77.9 deg (`signoff run signoff/elmtaper.toml`, core extracted).
