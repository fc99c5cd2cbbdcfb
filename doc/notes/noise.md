# Noise figure

elmtaper is driven by a 100 ohm differential source (the fixture's two 50 ohm resistors) and terminated by 50 ohm rppd resistors from each input to vcc, so the termination alone makes about as much noise as the source. The noise bench (`benches/noise.sp`) runs a .noise analysis at 5 GHz in the high range and refers the differential output noise to the input source. It prints `nf_db`, the ratio of that input noise to the thermal noise of the source at 290 K (4kTR with T = 290 K and R = 100 ohm), in dB.

## Source temperature

A noise figure is defined with the source at 290 K, so the bench holds the two source resistors at 290 K at every corner while the amplifier sits at the corner's temperature. It sets their `dtemp` to 290 K less the corner's temperature. ngspice reports a resistor's temperature only once the circuit has been set up (before that it reads -273.15 C), so the bench runs an `op` first. Setting the `temp` instance parameter instead does not move the resistor's noise to 290 K in ngspice 45, so `dtemp` must be used.

The figures below come from `signoff sim signoff/elmtaper.toml noise --corner NAME` on the schematic netlists of commit dc48d08, one corner at a time.

| Corner | nf_db (dB) |
|---|---:|
| typical | 9.24 |
| slow_cold | 8.52 |
| slow_hot | 10.74 |
| fast_hot | 10.38 |
| fast_cold | 7.96 |

At typical the change from a source at the corner's temperature (300.15 K) to 290 K raised the figure from 9.10 to 9.24 dB. The hot corners rose by more than 1 dB, because their source was at 398 K before.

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
| source | 2 | 1.266 | 11.93 | 8.0e-18 |
| input termination | 2 | 1.288 | 12.35 | 8.3e-18 |
| EF1 | 32 | 1.325 | 13.08 | 5.4e-19 |
| EF2 | 26 | 1.474 | 16.19 | 7.8e-19 |
| CE | 16 | 1.786 | 23.74 | 2.0e-18 |
| CE sinks | 32 | 0.821 | 5.02 | 2.1e-19 |
| Ra/Rb | 3 | 1.074 | 8.59 | 2.8e-19 |
| gain switch | 1 | 0.592 | 2.61 | 3.5e-18 |
| CB | 12 | 0.139 | 0.14 | 1.6e-20 |
| loads | 2 | 0.677 | 3.41 | 2.3e-18 |
| bleed sinks | 2 | 0.531 | 2.10 | 1.4e-18 |
| buffer | 14 | 0.334 | 0.83 | 3.6e-20 |
| others | 51 | 0.033 | 0.01 | 6.6e-35 |

The followers and the CE count their npn13G2 units with the NMOS sink of each follower. The CE sinks hold their npn13G2 units and rppd emitter resistors. The others are the bias, cmfb and diode_rail cells and the fixture's samplers and range resistor.

By kind of device:

| Kind | Instances | Share (%) |
|---|---:|---:|
| npn13G2 | 132 | 54.37 |
| rppd | 30 | 26.80 |
| plain resistors (source, range) | 3 | 11.93 |
| sg13_hv_nmos | 15 | 6.90 |
| rsil | 2 | 0.01 |
| sg13_hv_pmos, cap_cmim | 13 | 0.00 |

The total input-referred noise is 3.665 nV/√Hz and the output noise 11.587 nV/√Hz, which gives 9.235 dB with the source at 290 K, the bench's figure. None of the 3231 generators is negative.

The rppd resistors make noise in ngspice (the r3_cmc model), and they are the second largest kind after the npn13G2 units. The fully-on sg13_hv_nmos gain switch makes 3.5e-18 V²/Hz at the output in the high range, a positive 2.6 % of the total, so the switch does not show the negative thermal noise that a thick-oxide switch gave on another kit. The largest single group is the CE pair, followed by EF2, EF1 and the input termination. The termination alone sets a floor of about 3 dB, because it adds almost exactly the source's own noise (12.35 % against 11.93 %).

Every figure in this note is a schematic figure with estimated wire loads, made on the schematics of commit dc48d08. The figures move when the sizes change, and again when the core is drawn and extracted, so rerun the commands above after either.
