# Noise figure

elmtaper is driven by a 100 ohm differential source (the fixture's two 50 ohm resistors) and terminated by 50 ohm rppd resistors from each input to vcc, so the termination alone makes about as much noise as the source. The noise bench (`benches/noise.sp`) runs a .noise analysis at 5 GHz in the high range and refers the differential output noise to the input source. It prints `nf_db`, the ratio of that input noise to the thermal noise of the source at 290 K (4kTR with T = 290 K and R = 100 ohm), in dB.

## Source temperature

A noise figure is defined with the source at 290 K, so the bench holds the two source resistors at 290 K at every corner while the amplifier sits at the corner's temperature. It sets their `dtemp` to 290 K less the corner's temperature. ngspice reports a resistor's temperature only once the circuit has been set up (before that it reads -273.15 C), so the bench runs an `op` first. Setting the `temp` instance parameter instead does not move the resistor's noise to 290 K in ngspice 45, so `dtemp` must be used.

The `noise` bench runs the high range. The high-range figures below come from `signoff run signoff/elmtaper.toml`, and the low-range figures from `signoff sim signoff/elmtaper.toml noise --at range_level=0`, both with the core extracted and the other blocks as schematics. The stretch row `noise_figure` allows 12 dB. The low range misses it at typical and at the hot corners, and that miss is listed in `signoff/pending`. At the ten crossings (`signoff sim studies/crossings/crossings.toml noise --at range_level=0`) the low range gives 10.83 to 13.74 dB, worst at rbcs_tslow_hot_high, 1.74 dB over the limit, and misses at all five hot crossings. The high range keeps 2.63 dB at its worst corner (slow_hot) and 2.11 dB at its worst crossing (rbcs_tslow_hot_high, 9.89 dB, in the note on crossings).

| Corner | High range (dB) | Low range (dB) |
|---|---:|---:|
| typical | 7.92 | 12.16 |
| slow_cold | 7.00 | 11.23 |
| slow_hot | 9.37 | 13.40 |
| fast_hot | 9.26 | 13.31 |
| fast_cold | 6.82 | 11.14 |

On the first circuit (commit dc48d08), the change from a source at the corner's temperature (300.15 K) to 290 K raised the figure at typical from 9.10 to 9.24 dB. The hot corners rose by more than 1 dB, because their source had been at 398 K.

## Contributions at typical

You make the list below with `make noise-contributions`. It runs `studies/noise/contributions.tcl`, which builds a typical deck from the schematic netlists in `build/xschem` and the body of the noise bench, and writes `build/noise/contributions.sp`, its log and `build/noise/table.txt`. The deck holds the source at 290 K as the bench does and then runs:

```
set sqrnoise
noise v(outp,outn) vinput lin 1 5g 5g 1
setplot noise1
print all > contributions.txt
```

The last argument of `noise` (points per summary) makes ngspice keep every noise generator of every device in the noise1 plot. With `sqrnoise` the densities stay in V²/Hz, so a negative generator would keep its sign. The script adds the generators up by instance, then by group, and fails if any generator is negative or not a number, or if the devices do not add up to the total output noise within 0.1 %. The shares are of the output noise power. The input-referred column is each group's output noise divided by the gain from the source to the output. The last column gives the smallest instance of the group.

| Group | Instances | Input-referred (nV/√Hz) | Share (%) | Least instance (V²/Hz) |
|---|---:|---:|---:|---:|
| source | 2 | 1.266 | 12.96 | 8.3e-18 |
| input termination | 2 | 1.288 | 13.42 | 8.6e-18 |
| EF1 | 32 | 1.325 | 14.22 | 5.6e-19 |
| EF2 | 26 | 1.474 | 17.59 | 8.0e-19 |
| CE | 32 | 1.370 | 15.20 | 6.1e-19 |
| CE sinks | 32 | 0.796 | 5.13 | 1.7e-19 |
| Ra/Rb | 9 | 1.212 | 11.88 | 1.8e-19 |
| gain switch | 1 | 0.524 | 2.22 | 2.8e-18 |
| CB | 12 | 0.160 | 0.21 | 2.2e-20 |
| loads | 2 | 0.659 | 3.52 | 2.2e-18 |
| bleed sinks | 2 | 0.516 | 2.16 | 1.4e-18 |
| buffer | 8 | 0.427 | 1.48 | 7.7e-20 |
| others | 51 | 0.044 | 0.02 | 5.5e-35 |

The followers count their npn13G2 units with the NMOS sink of each follower. The CE sinks hold their npn13G2 units and rppd emitter resistors. The others are the bias, cmfb and diode_rail cells and the fixture's samplers and range resistor.

By kind of device:

| Kind | Instances | Share (%) |
|---|---:|---:|
| npn13G2 | 142 | 48.37 |
| rppd | 36 | 31.83 |
| plain resistors (source, range) | 3 | 12.96 |
| sg13_hv_nmos | 15 | 6.82 |
| rsil | 2 | 0.02 |
| sg13_hv_pmos, cap_cmim | 13 | 0.00 |

The total input-referred noise is 3.515 nV/√Hz and the output noise 11.293 nV/√Hz, which gives 8.87 dB with the source at 290 K, the bench's figure at typical. None of the 3473 generators is negative.

The rppd resistors make noise in ngspice (the r3_cmc model), and they are the second largest kind after the npn13G2 units. The fully-on sg13_hv_nmos gain switch makes 2.8e-18 V²/Hz at the output in the high range, a positive 2.2 % of the total, so the switch does not show the negative thermal noise that a thick-oxide switch gave on another kit. The largest single group is EF2, followed by the CE pair, EF1 and the input termination. With sixteen CE units a side sharing the base resistance, the CE pair's share fell from 23.7 % in the first circuit to 15.2 %. The termination alone sets a floor of about 3 dB, because it adds almost exactly the source's own noise (13.42 % against 12.96 %).

The contribution list is a schematic figure, made at commit 0879b49 with the present sizes and the core's estimated wire loads, before the core was drawn. `make noise-contributions` simulates the schematic netlists, in which the drawn core no longer carries wire loads. The noise figure of the extracted core is the `noise_figure` row of `signoff run`, 7.92 dB at typical.
