# elmtaper datasheet

elmtaper is a fully differential broadband HBT amplifier on IHP SG13G2 for the path between the mixer and the time-interleaved ADC of a direct-conversion receiver. Its inputs take the mixer's output DC-coupled at the supply, and its outputs drive the two ADC samplers at a common mode of 1.65 V. The gain is 16 dB in the high range and 8 dB in the low range, selected by the `gain_high` pin. A tapered emitter-follower ladder moves the signal down from the supply into a degenerated npn13G2 cascode, and an emitter-follower buffer drives the samplers. The circuit contains no inductors, no damping resistors and no logic.

## Features

- Two gain ranges, switched by a supply-level pin through an sg13_hv switch across part of the CE degeneration
- DC-coupled inputs at vcc with an on-chip 100 ohm differential termination
- Output common mode held at the ADC's vcm by an on-chip common-mode loop
- Single supply of 3.3 to 3.6 V and one 100 uA reference current
- Ladder and cascode core drawn in Magic and characterised extracted
- Verilog-A model of both ranges, fitted to the transistors at each corner

## Block diagram

```
 inp, inn (DC at vcc)
    |
 input_termination   50 ohm rppd from each input to vcc
    |
 core   EF1 pair (36 units) -> EF2 pair (30 units, collectors on rail)
        -> CE pair (32 units, split npn sinks, Ra + Rb between the emitters,
           400 um sg13_hv switch across Rb on gain_high)
        -> CB pair (6 units, bases on vcb) -> 150 ohm loads to vcc
        bleed sinks at the CB emitters on cmfb_ctl
    |  cp, cn
 output_buffer   EF pair (6 units at 5 mA, collectors on rail)
    |
 outp, outn -> ADC samplers (100 fF cap_cmim, 500 ohm rsil to vcm)

 cmfb        20 kohm sense resistors, NMOS pair against vcm, drives cmfb_ctl
 bias        iref -> bias_f (follower and buffer sinks), Widlar PTAT -> bias_ce,
             vcb = 0.757 vcc from a divider
 diode_rail  12 diode-connected npn13G2 units from vcc to rail
```

## Pins

| Pin | Use |
|---|---|
| vcc, gnd | supply, 3.3 to 3.6 V, 3.45 V nominal |
| inp, inn | inputs, DC-coupled at vcc, 100 ohm differential termination |
| outp, outn | outputs to the ADC samplers, common mode 1.65 V |
| gain_high | range select at supply level: vcc gives 16 dB, gnd gives 8 dB |
| vcm | the ADC's 1.65 V common-mode reference, a gate input |
| iref | 100 uA reference current into the chip. It must be present before vcc rises, because every sink is biased from it |

## Operating conditions

Every figure of this datasheet was simulated under the conditions below, and you must keep to them. The collector-emitter voltage of every npn13G2 must stay at or under 1.5 V, and the testbenches show that limit held only inside these conditions, with iref applied before vcc.

| Condition | Value |
|---|---|
| Supply vcc | 3.3 to 3.6 V, 3.45 V nominal |
| Supply ramp | vcc rises from 0 in 1 us or longer (the `powerup` bench) |
| Temperature | -40 to 125 C |
| Reference current iref | 100 uA into the pin, applied before vcc rises |
| Common-mode reference vcm | 1.65 V |
| Range select gain_high | vcc or gnd, driven through 1 kohm in the testbenches |
| Source | 50 ohm from each input, DC at vcc, 15 ps edges |
| Input signal | at most 100 mV differential at the pins |
| Load on each output | the ADC sampler: 100 fF cap_cmim to gnd and 500 ohm rsil to vcm |
| Collector-emitter voltage of any npn13G2 | at most 1.5 V, idle, through the 100 mV step and through a supply ramp of 1 us |

Faster supply ramps take the CB pair over 1.5 V at the cold corners. A 20 ns ramp takes the CB pair and the CE sinks over 1.5 V at every corner but fast_hot, and a 2 ns ramp does so at every corner (`doc/notes/powerup-vce.md`).

The five corners combine the kit's process, resistor, capacitor and HBT corners with the supply and temperature extremes.

| Corner | MOS | Resistors, capacitors, HBT | vcc (V) | Temperature (C) |
|---|---|---|---:|---:|
| typical | tt | typical | 3.45 | 27 |
| slow_cold | ss | wcs | 3.3 | -40 |
| slow_hot | ss | wcs | 3.3 | 125 |
| fast_hot | ff | bcs | 3.6 | 125 |
| fast_cold | ff | bcs | 3.6 | -40 |

## Electrical characteristics

The table comes from the last `signoff run signoff/elmtaper.toml` (its spec folder is `build/signoff/elmtaper/spec`), and the core configuration's row from the last `signoff run signoff/elmtaper_core.toml`. `make datasheet` copies it here from `doc/datasheet_table.md`. Least and greatest are taken over the corners in the Corners column, and Typical is the value at the typical corner. Extracted means that the bench simulates the ladder and cascode core as Magic extracted it from `build/layout/core.gds` (capacitance only) with the other blocks as schematics. Model means the Verilog-A model that the `model` bench fits to those transistors. Stretch rows are printed and gate nothing.

<!-- electrical characteristics: copied from doc/datasheet_table.md by studies/datasheet/table.tcl -->
| Parameter | Row | Limit | Least | Typical | Greatest | Unit | Corners | Netlist | Status |
|---|---|---|---:|---:|---:|---|---|---|---|
| Step gain, high range | `function_corners`, `function_typical` | 14.5 to 17.5 | 15.36 | 16.07 | 16.33 | dB | all five | extracted | met |
| Gain at 100 MHz, high range | `gain_high` | 14.5 to 17.5 | 15.59 | 16.38 | 16.85 | dB | all five | extracted | met |
| Gain at 100 MHz, low range | `gain_low` | 6.5 to 9.5 | 8.177 | 8.274 | 8.35 | dB | all five | extracted | met |
| -3 dB bandwidth, high range | `bandwidth_high` | at least 10 | 15.89 | 20.34 | 25.03 | GHz | all five | extracted | met |
| -3 dB bandwidth, high range, core configuration | `bandwidth_high` (elmtaper_core) | at least 10 | 15.89 | 20.34 | 25.03 | GHz | all five | extracted | met |
| -3 dB bandwidth, low range | `bandwidth_low` | at least 18 | 23.94 | 34.32 | 46.83 | GHz | all five | extracted | met |
| Step overshoot, high range | `overshoot_high` | at most 10 | 0.01866 | 0.06924 | 0.1932 | % | all five | extracted | met |
| Step overshoot, low range | `overshoot_low` | at most 10 | 2.546 | 3.429 | 3.429 | % | all five | extracted | met |
| Step change from 1 ns to 20 ns, high range | `step_tail` | at most 1 | -0.3191 | 0.0359 | 0.3983 | % | all five | extracted | met (stretch) |
| Differential input return loss to 8 GHz | `input_return_loss` | at least 10 | 11.55 | 12.82 | 13.57 | dB | all five | extracted | met (stretch) |
| Noise figure at 5 GHz, high range | `noise_figure` | at most 12 | 6.816 | 7.922 | 9.369 | dB | all five | extracted | met (stretch) |
| Common-mode loop phase margin | `cmfb_phase_margin` | at least 50 | 77.89 | 82.93 | 88.84 | deg | all five | extracted | met |
| Output common-mode error after power-up | `startup` | at most 60 | 1.207 | 3.893 | 6.645 | mV | all five | extracted | met |
| Offset yield, within 30 mV in both ranges | `offset_yield` | at least 0.95 | 0.975 | - | 0.975 | share | slow_cold, mean of 40 samples | extracted | met |
| Common-mode yield, within 60 mV in both ranges | `cm_yield` | at least 0.95 | 1 | - | 1 | share | slow_cold, mean of 40 samples | extracted | met |
| Largest npn13G2 VCE, idle and high-range step | `vce_max` | at most 1.5 | 1.087 | 1.198 | 1.395 | V | all five | extracted | met |
| Largest npn13G2 VCE, supply ramp of 1 us | `vce_max_powerup` | at most 1.5 | 1.109 | 1.29 | 1.413 | V | all five | extracted | met |
| Least real part of a follower's differential input impedance, 0.1 to 300 GHz | `follower_input_resistance` | at least 0 | -187.1 | -167.5 | -147.1 | ohm | all five | extracted | **unmet** |
| Supply power | `power` | at most 220 | 198.9 | 198.9 | 198.9 | mW | typical | extracted | met |
| Model DC gain, high range | `model_gain_high` | 14.5 to 17.5 | 15.92 | 16.67 | 17.12 | dB | all five | model | met |
| Model bandwidth error against the transistors | `model_bandwidth` | at most 10 | 0.9649 | 2.631 | 2.959 | % | all five | model | met |
| compression_high.gain_change_db | `compression_high` | at least -1 | -2.878 | -1.439 | -0.9119 | dB | all five | extracted | **unmet** (stretch) |

The run in `build/signoff/elmtaper` ended SIGNOFF OPEN.

These rows are unmet:

- Least real part of a follower's differential input impedance, 0.1 to 300 GHz, -187.1 to -147.1 ohm against at least 0
- compression_high.gain_change_db, -2.878 to -0.9119 dB against at least -1

Pending, as signoff/pending gives it for `follower_input_resistance`: missed at every corner and out of reach in this structure: -187.1 ohm at fast_hot (EF2, 2.0 GHz) and -14.0 to -23.9 ohm for EF1, core extracted, at least 0, and -187.6 ohm at fast_hot_low over the crossings; three recorded attempts that cut the followers' load (make follower-attempts) reached -27.3 ohm at best; see the note on the follower input resistance.
<!-- end of electrical characteristics -->

## Typical curves

`make datasheet` draws the gain, step and noise curves from its own runs of `studies/datasheet/datasheet.toml`, which reuses the fixture of the signoff benches and simulates the core extracted. Each picture names its command and netlist in its footnote.

![Gain against frequency](img/datasheet_gain.png)

The differential gain from the input pins to the outputs from 10 MHz to 100 GHz, in both ranges at the five corners (`gain_high` and `gain_low`).

![Step response](img/datasheet_step.png)

The response of both ranges to the 100 mV differential step of the signoff step benches at typical, run to 3 ns (`step_high` and `step_low`).

![Noise figure](img/datasheet_noise.png)

The noise figure from 1 to 20 GHz in the high range at typical, a .noise estimate with the source at 290 K (`noise`).

![Core layout](img/core_layout.png)

The drawn ladder and cascode core, rendered by `make picture` from `build/layout/core.gds`.

## Eye at 20 GBd

The eye study drives elmtaper with PRBS7 NRZ at 20 GBd (a unit interval of 50 ps) and a swing of 100 mV differential at the pins, through the same sources and sampler loads as the testbenches. `make eye` runs the Verilog-A model in both ranges at typical and at slow_hot, the corner of least high-range bandwidth. `make eye-transistors` runs the model and the transistors with the extracted core in the high range at typical. The figures below are those recorded in `doc/notes/eye.md`, which describes the measurement.

| Command | Netlist | Range | Corner | Height (% of swing) | Width (% of UI) | Swing (mV) | Sampling delay (ps) |
|---|---|---|---|---:|---:|---:|---:|
| `make eye` | model | high | typical | 99.11 | 99.98 | 659.0 | 19.1 |
| `make eye` | model | low | typical | 99.95 | 99.96 | 259.6 | 15.6 |
| `make eye` | model | high | slow_hot | 97.49 | 99.90 | 611.3 | 22.6 |
| `make eye` | model | low | slow_hot | 99.90 | 99.89 | 260.6 | 17.6 |
| `make eye-transistors` | model | high | typical | 99.11 | 99.98 | 659.0 | 19.1 |
| `make eye-transistors` | extracted | high | typical | 99.40 | 99.97 | 653.5 | 28.8 |

![Eye, model, high range, typical](img/eye_high_typical.png)

The eye of the model in the high range at typical, from `make eye`.

## Open items

The rows marked unmet in the electrical characteristics are open. The row `follower_input_resistance` is missed at every corner. Each ladder follower drives a capacitive load from a current sink, so the real part of its input impedance is negative over most of the band, down to -187.1 ohm for EF2 at fast_hot, and the row is out of reach without damping resistors (`doc/notes/follower-input-resistance.md`). The overshoot and phase-margin rows and the AC peaking, where a resonance would show, hold at every corner. The stretch row `compression_high` is also unmet: at the cold corners and at typical, a 200 mV differential step settles at up to 2.9 dB less gain than a 100 mV step. A 200 mV differential step takes the output buffer over 1.5 V collector-emitter at fast_hot, so inputs above 100 mV lie outside the operating conditions. In the low range the noise figure at 5 GHz is over the 12 dB of the stretch row at typical and at the hot corners. The offset yield is met: 39 of 40 seeds at slow_cold, and 99.5 % over 200 seeds with an output sigma of 10.2 mV in the high range (`signoff sim signoff/elmtaper.toml mismatch --corner slow_cold --samples 200`, core extracted), so about 1 part in 200 leaves more than 30 mV of output offset at slow_cold.
