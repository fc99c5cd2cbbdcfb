# Thermal tail of the step

Every npn13G2 unit in elmtaper heats itself with its own dissipation, through a thermal resistance of about 11 kK/W and a time constant of about 5 ns in the kit's model. When a step changes the current or the collector-emitter voltage of a unit, its temperature and so its Vbe follow over the next tens of nanoseconds. In the high range this makes the differential output keep moving after the step has settled electrically.

## Bench

The `step_tail` bench (`benches/step_tail.sp`) applies the same 100 mV differential step with 15 ps edges as `step_high`, in the same fixture, and runs to 20 ns. The measurement include `benches/meas/tail.inc` prints `tail_pct`, the change of the differential output from 1 ns to 20 ns as a share of the settled step (from before the edge to 1 ns). The sign is kept, so a rising tail is positive. The stretch row `step_tail` allows at most 1 %. The measurement cases are `tests/cases/meas/tail_*.sp`, which `tclsh tests/run_meas.tcl` runs.

The bench limits the time step to 20 ps. Against a 0.5 ps limit this moves the readings at 1 ns and 20 ns by less than 1 µV and runs twenty times faster.

| Corner | tail_pct (%) |
|---|---:|
| typical | 1.61 |
| slow_cold | 1.97 |
| slow_hot | 0.66 |
| fast_hot | 0.65 |
| fast_cold | 2.40 |

These come from `signoff sim signoff/elmtaper.toml step_tail --corner NAME` on the schematic netlists of commit dc48d08, one corner at a time. The tail rises at every corner, so the row does not need `as_printed`. It is larger at the cold corners than at the hot ones.

## Step to 100 ns

You make the tables below with `make tail-study`, which runs `studies/tail/study.tcl` at typical on copies of the schematic netlists in `build/tail` and writes `build/tail/table.txt`. The figures here were made on the schematics of commit dc48d08. The last column turns self-heating off in every npn13G2 with `selft=0`, as a diagnosis only.

| Time (ns) | Differential output (V) | With selft=0 (V) |
|---:|---:|---:|
| 0.2 | 0.6222 | 0.6285 |
| 1 | 0.6231 | 0.6285 |
| 2 | 0.6240 | 0.6285 |
| 5 | 0.6266 | 0.6284 |
| 10 | 0.6297 | 0.6284 |
| 20 | 0.6331 | 0.6284 |
| 50 | 0.6354 | 0.6284 |
| 100 | 0.6356 | 0.6285 |

Without self-heating the output is flat within 0.1 mV after 200 ps, so the whole tail is thermal. With self-heating it rises by 10.0 mV from 1 to 20 ns and by 12.5 mV (2.0 % of the step) from 1 to 100 ns, where it has nearly settled.

## Groups

The study takes the self-heating out of one group of npn13G2 units at a time and reads the tail from 1 to 20 ns again. It does this with `selft=0` and with `selft=0.001`, which leaves a thermal resistance of 11 K/W and a static rise under 0.01 K. As a cross-check it also leaves the heating in one group alone, with every other group at `selft=0.001`. The shares are of the full tail of 10.04 mV.

| Group | Tail with selft=0 (mV) | Tail with selft=0.001 (mV) | Share (%) | Tail of this group alone (mV) | Share alone (%) |
|---|---:|---:|---:|---:|---:|
| EF1 | 10.18 | 12.60 | -25.5 | -2.50 | -24.9 |
| EF2 | 28.43 | 12.48 | -24.3 | -2.40 | -23.9 |
| CE | -5.06 | -6.10 | 160.8 | 16.44 | 163.7 |
| CE sinks | 8.11 | 9.41 | 6.2 | 0.33 | 3.3 |
| CB | 10.04 | 9.91 | 1.3 | -0.05 | -0.5 |
| buffer | 11.76 | 11.77 | -17.2 | -1.78 | -17.7 |
| rail diodes | 10.02 | 10.02 | 0.2 | -0.06 | -0.6 |
| bias | 9.65 | 10.42 | -3.8 | -0.06 | -0.6 |
| sum | | | 97.8 | | 98.8 |

Take the shares from the `selft=0.001` runs. With `selft=0` on a single group, ngspice 45 gives tails that do not add up (their shares sum to -28 %). EF2 at `selft=0` raises the tail to 28.4 mV, while EF1, whose units carry the same current density and see about the same swing of VCE, leaves it unchanged. With `selft=0.001` the two ways of counting agree with each other and add up to about 98 %. The cause inside ngspice was not found. With `selft=0` on every unit the tail is -0.06 mV, as expected, so the selft=0 column of the 100 ns table is sound.

The tail is the difference of two larger terms. The CE pair makes +16 mV. On the side whose current rises, the CE units dissipate more (the current step times a VCE of about 0.8 V) and warm up over the next tens of nanoseconds, and their falling Vbe raises the current further. The followers and the output buffer pull the other way by about 6.7 mV together. Their current is fixed, so on the side whose output rises their VCE falls, they cool, and their rising Vbe pulls that output back. The CB units, the rail diodes and the bias contribute almost nothing.

## What the tail means for the ADC

An ADC that samples within a few nanoseconds of a step reads a value that still depends on the signal of the last 100 ns. Five nanoseconds after the step the output is still 1.4 % of the step below its final value, and because the error depends on the signal's history, a static gain calibration cannot remove it.

## Remedies

The circuit is not changed. The tail can be cut by spreading the CE pair over more units at a lower density, so that each unit's power step and temperature swing shrink. In the study's copy of the netlist, 16 CE units a side on the same sinks cut the tail at typical from 1.61 % to 0.46 % (3.2 mV). The step rose from 0.6231 to 0.6845 V (0.8 dB), because the intrinsic emitter resistance of the CE pair halves, so the loads or Ra must be trimmed back to 16 dB. The note on the offset yield proposes 16 CE units a side as well, for its own reasons. Before the change is made, check fT at about 0.3 mA/unit (191 GHz against about 255 GHz at 0.6 mA/unit), the bandwidth and the fast_hot headroom.

A lower VCE across the CE pair (a lower vcb, with the CB taking the difference) should cut the CE's power step roughly in proportion. It was not simulated, and it leaves little room, because the largest VCE is already 1.40 V at fast_hot against the 1.5 V limit. The net tail depends on the balance between the CE and the followers, so any change must be checked at every corner, where the tail now ranges from 0.65 to 2.40 %.
