# Thermal tail of the step

Every npn13G2 unit in elmtaper heats itself with its own dissipation, through a thermal resistance of about 11 kK/W and a time constant of about 5 ns in the kit's model. When a step changes the current or the collector-emitter voltage of a unit, its temperature and so its Vbe follow over the next tens of nanoseconds. In the high range this makes the differential output keep moving after the step has settled electrically.

## Bench

The `step_tail` bench (`benches/step_tail.sp`) applies the same 100 mV differential step with 15 ps edges as `step_high`, in the same fixture, and runs to 20 ns. The measurement include `benches/meas/tail.inc` prints `tail_pct`, the change of the differential output from 1 ns to 20 ns as a share of the settled step (from before the edge to 1 ns). The sign is kept, so a rising tail is positive. The stretch row `step_tail` allows at most 1 %. The measurement cases are `tests/cases/meas/tail_*.sp`, which `tclsh tests/run_meas.tcl` runs.

The bench limits the time step to 20 ps. Against a 0.5 ps limit this moves the readings at 1 ns and 20 ns by less than 1 µV and runs twenty times faster.

| Corner | tail_pct, first circuit (%) | tail_pct, now (%) |
|---:|---:|---:|
| typical | 1.61 | 0.10 |
| slow_cold | 1.97 | 0.29 |
| slow_hot | 0.66 | -0.52 |
| fast_hot | 0.65 | -0.44 |
| fast_cold | 2.40 | 0.76 |

The first column comes from `signoff sim signoff/elmtaper.toml step_tail --corner NAME` on the schematic netlists of commit dc48d08 (8 CE units a side, six buffer units). The second comes from `signoff run` of the present circuit (16 CE units a side, three buffer units), with the core extracted. The tail now falls at the hot corners, where the followers and the buffer outweigh the CE pair. signoff would fail a tail that met the 1 % limit only by being negative, so a fall of more than 1 % would still show as a miss.

## Step to 100 ns

You make the tables below with `make tail-study`, which runs `studies/tail/study.tcl` at typical on copies of the schematic netlists in `build/tail` and writes `build/tail/table.txt`. The last column turns self-heating off in every npn13G2 with `selft=0`, as a diagnosis only.

| Time (ns) | First circuit (V) | Now (V) | Now, with selft=0 (V) |
|---:|---:|---:|---:|
| 0.2 | 0.6222 | 0.6307 | 0.6360 |
| 1 | 0.6231 | 0.6309 | 0.6361 |
| 2 | 0.6240 | 0.6309 | 0.6360 |
| 5 | 0.6266 | 0.6311 | 0.6360 |
| 10 | 0.6297 | 0.6313 | 0.6360 |
| 20 | 0.6331 | 0.6316 | 0.6360 |
| 50 | 0.6354 | 0.6318 | 0.6360 |
| 100 | 0.6356 | 0.6318 | 0.6360 |

Without self-heating the output is flat within 0.1 mV after 200 ps, so the whole tail is thermal. In the first circuit the output rose by 10.0 mV from 1 to 20 ns and by 12.5 mV (2.0 % of the step) from 1 to 100 ns. Now it rises by 0.7 mV from 1 to 20 ns and by 0.9 mV (0.14 %) from 1 to 100 ns.

## Groups

The study takes the self-heating out of one group of npn13G2 units at a time and reads the tail from 1 to 20 ns again. It does this with `selft=0` and with `selft=0.001`, which leaves a thermal resistance of 11 K/W and a static rise under 0.01 K. As a cross-check it also leaves the heating in one group alone, with every other group at `selft=0.001`. In the first circuit the tail was 10.04 mV:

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

Take the shares from the `selft=0.001` runs. With `selft=0` on a single group, ngspice 45 gives tails that do not add up (EF2 at `selft=0` raises the tail to 28.4 mV, while EF1, whose units see about the same swing, leaves it unchanged). With `selft=0.001` the two ways of counting agree and add up to about 98 %. The cause inside ngspice was not found. With `selft=0` on every unit the tail is -0.06 mV, as expected.

The tail is the difference of two larger terms. On the side whose current rises, the CE units dissipate more (the current step times a VCE of about 0.8 V), warm up over the next tens of nanoseconds, and their falling Vbe raises the current further. The followers and the output buffer pull the other way. Their current is fixed, so on the side whose output rises their VCE falls, they cool, and their rising Vbe pulls that output back.

The CE pair now has 16 units a side, so each unit takes half the power step and half the temperature swing, and its own term falls from 16.4 to 8.9 mV. The three buffer units each take twice the power step of the six before, and the buffer's term grows from -1.8 to -3.8 mV. The followers are unchanged at about -5 mV together. The sum is 0.65 mV at typical.

## What the tail means for the ADC

An ADC that samples within a few nanoseconds of a step reads a value that still depends on the signal of the last 100 ns. In the first circuit, five nanoseconds after the step the output was still 1.4 % of the step below its final value. Now it is within 0.12 % at typical and within 0.8 % at every corner. Because the error depends on the signal's history, a static gain calibration cannot remove it, and the model carries it as a slow pole and zero.
