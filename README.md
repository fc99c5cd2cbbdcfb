# elmtaper

elmtaper is a fully differential broadband HBT amplifier on IHP SG13G2. It takes the DC-coupled output of a mixer whose loads sit at the supply, amplifies it by 16 dB (high range) or 8 dB (low range, selected by the `gain_high` pin), and drives the two samplers of a time-interleaved ADC at a common mode of 1.65 V. A tapered emitter-follower ladder (36 units, then 30 units a side, at equal current density) moves the signal down from the supply and drives a degenerated npn13G2 cascode. The ladder and cascode core is drawn in Magic and simulated extracted. There are no damping resistors and no inductors. The design contains no logic, so the specification's logic bench, reset test, OpenROAD flow and logic fault do not apply.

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

## Results

Every figure below comes from `signoff run signoff/elmtaper.toml` (the run that `make test` makes). The ladder and cascode core is simulated from its drawn layout, extracted (capacitance only), and the other five blocks from their schematics. The model rows come from the Verilog-A model fitted to that run. The worst value over the five corners is given, except where a row names its corner.

| Row | Limit | Worst | Where |
|---|---|---|---|
| step gain, high range, typical (`function_typical`) | 14.5 to 17.5 dB | 16.07 dB | typical |
| step gain, high range (`function_corners`) | 14.5 to 17.5 dB | 15.36 to 16.33 dB | all corners |
| AC gain, high range (`gain_high`) | 14.5 to 17.5 dB | 15.59 to 16.85 dB | all corners |
| bandwidth, high range (`bandwidth_high`) | at least 10 GHz | 15.9 GHz | slow_hot |
| AC gain, low range (`gain_low`) | 6.5 to 9.5 dB | 8.18 to 8.35 dB | all corners |
| bandwidth, low range (`bandwidth_low`) | at least 18 GHz | 23.9 GHz | slow_hot |
| overshoot, high range (`overshoot_high`) | at most 10 % | 0.19 % | slow_hot |
| overshoot, low range (`overshoot_low`) | at most 10 % | 3.4 % | typical |
| common-mode loop phase margin (`cmfb_phase_margin`) | at least 50 deg | 77.9 deg | fast_cold |
| common mode after power-up (`startup`) | at most 60 mV | 6.6 mV | slow_hot |
| largest npn13G2 VCE, step (`vce_max`) | at most 1.5 V | 1.40 V | fast_hot |
| largest npn13G2 VCE, supply ramp of 1 us (`vce_max_powerup`) | at most 1.5 V | 1.41 V | fast_cold |
| least real part of a follower's differential input impedance, 0.1 to 300 GHz (`follower_input_resistance`) | above 0 ohm | -187.1 ohm, unmet | fast_hot |
| offset yield, 40 seeds (`offset_yield`) | at least 0.95 | 0.975 (39 of 40) | slow_cold |
| common-mode yield, 40 seeds (`cm_yield`) | at least 0.95 | 1.0 | slow_cold |
| power (`power`) | at most 220 mW | 198.9 mW | typical |
| model bandwidth error (`model_bandwidth`, model) | at most 10 % | 3.0 % | slow_cold |
| model high-range gain (`model_gain_high`, model) | 14.5 to 17.5 dB | 15.92 to 17.12 dB | all corners |
| input return loss to 8 GHz (`input_return_loss`, stretch) | at least 10 dB | 11.6 dB | slow_hot |
| noise figure at 5 GHz, high range (`noise_figure`, stretch, a .noise estimate) | at most 12 dB | 9.4 dB | slow_hot |
| step tail from 1 to 20 ns (`step_tail`, stretch) | at most 1 % | 0.40 % | fast_cold |
| 200 mV against 100 mV step gain (`compression_high`, stretch) | at least -1 dB | -2.88 dB, unmet | slow_cold |

`signoff run signoff/elmtaper.toml` ends in SIGNOFF OPEN, because the row `follower_input_resistance` is missed at every corner and stands in `signoff/pending`. Each ladder follower drives a capacitive load from a current sink, so the real part of its input impedance is negative over most of the band (EF2 -187.1 ohm at 2.0 GHz, fast_hot), and three recorded attempts that cut that load all missed. The row is out of reach without damping resistors (`doc/notes/follower-input-resistance.md`). Every other row holds. `signoff run signoff/elmtaper_core.toml`, which checks the drawn core alone, ends in SIGNOFF PASS: zero DRC errors, an LVS match, and a high-range bandwidth of 15.9 GHz at slow_hot with the core extracted. The kit's deck checks the latch-up rule LU.b only per polygon, so `make ties`, part of `make test`, measures every part of the core's N+ Activ against it: the largest distance to a substrate tie is 8.82 um, a margin of 11.18 um on the 20 um limit (`doc/notes/core-layout.md`). Over 200 seeds at slow_cold the offset yield is 99.5 %, with an output sigma of 10.2 mV in the high range (`doc/notes/offset-yield.md`). The stretch row `compression_high` is missed at the cold corners and at typical. A 200 mV differential step takes the output buffer over 1.5 V collector-emitter at fast_hot, so inputs above 100 mV lie outside the operating conditions. In the low range the noise figure at 5 GHz is over the 12 dB of the stretch row at typical and at the hot corners (`signoff sim signoff/elmtaper.toml noise --at range_level=0`, core extracted), because the `noise` bench runs the high range alone. A stretch row does not fail the run, and these misses stand in `signoff/pending`, which CI prints, with the other open items: the model's high-range gain 0.03 dB over its window at one crossing (outside CI), and the current density inside the kit's CB cell. Every bench finds its operating point at the five corners, at the ten crossings (`make crossings`) and on a 27-point grid over process, supply and temperature (`make grid`), with the core extracted (`doc/notes/operating-point.md`). The datasheet is `doc/datasheet.md`.

![Drawn core, rendered by make picture](doc/img/core_layout.png)

The drawn ladder and cascode core, 140 x 173.2 um (24,248 um2, the `area_um2` figure of `signoff run signoff/elmtaper_core.toml`), with the ladder below and the cascode above (`doc/notes/core-layout.md`).

## Getting started

You need the tools listed below on the machine. Two commands do the rest:

```
make        # netlist the schematics, draw the core, build the model, run every bench at typical, print the results
make test   # draw the core, run the unit tests, measure the core's substrate ties, then signoff run on every configuration in signoff/
```

`make test` builds the layout and the model and runs `make ties` itself. The other targets below run outside CI.

| Target | Does |
|---|---|
| `make layout` | draws the core (`build/layout/core.gds`) from the Tcl scripts in `layout/` |
| `make ties` | the largest distance from the core's N+ Activ to a substrate tie, against the 20 um of LU.b |
| `make picture` | renders the drawn core to `doc/img/core_layout.png` |
| `make crossings` | runs every bench at the ten crossing corners and prints a table (`doc/notes/crossings.md`) |
| `make grid` | runs every bench on a 27-point grid over process, supply and temperature (`doc/notes/operating-point.md`) |
| `make offset-contributions` | the offset of each device group at slow_cold (`doc/notes/offset-yield.md`) |
| `make tail-study` | the thermal tail of the step by group (`doc/notes/step-tail.md`) |
| `make follower-attempts` | the follower input impedance with the load cut three ways, and one unit against its load (`doc/notes/follower-input-resistance.md`) |
| `make noise-contributions` | the noise of each device group at typical (`doc/notes/noise.md`) |
| `make density` | the one-unit density study (`doc/notes/density.md`) |
| `make model` | compiles the Verilog-A model to `build/model/elmtaper.osdi` |
| `make eye` | the eye study on the model at 20 GBd (`doc/notes/eye.md`) |
| `make eye-transistors` | 127 symbols through the transistors with the core extracted, beside the model |
| `make datasheet` | draws the typical curves with gnuplot and copies the last signoff run's figures into `doc/datasheet.md` |

## Pins

| Pin | Use |
|---|---|
| vcc, gnd | supply, 3.3 to 3.6 V, 3.45 V nominal |
| inp, inn | inputs, DC-coupled at vcc, 100 ohm differential termination |
| outp, outn | outputs to the ADC samplers, common mode 1.65 V |
| gain_high | range select at supply level: vcc gives 16 dB, gnd gives 8 dB |
| vcm | the ADC's 1.65 V common-mode reference, a gate input |
| iref | 100 uA reference current into the chip. It must be present before vcc rises, because every sink is biased from it, and the power-up bench holds the npn13G2 limit of 1.5 V with iref applied first and vcc ramped from 0 in 1 us |

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 | every bench, with one thread a run |
| xschem 3.4.7 | netlists of the leaf schematics (`scripts/netlist.tcl`) |
| Magic 8.3 and Netgen 1.5 | the core layout, and the extraction and LVS that signoff runs |
| KLayout 0.30 | the kit's PCells (`layout/pcells.py`), the DRC that signoff runs, the substrate-tie distance (`layout/tie_distance.py`) and the layout picture |
| OpenVAF | compiles the Verilog-A model (`make model`) |
| gnuplot (Debian's `gnuplot-nox`) | the datasheet curves and eye diagrams, outside CI |
| tclsh 8.6, GNU make | scripts and targets |
| IHP SG13G2 kit under `$PDK_ROOT` | device models and symbols |

`.ci/run` installs tcl, make and coreutils from Debian, and Debian's ngspice, xschem and KLayout where the machine has none of its own. Debian serves ngspice 44.2 and xschem 3.4.4, the nearest versions to the ones above. Debian serves no Magic, no LVS Netgen and no OpenVAF, so `.ci/run` stops with a message where the machine lacks them.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the six leaf cells as xschem schematics and symbols |
| `layout/` | the Magic scripts of the drawn core, its PCell script, the substrate-tie measurement and the picture script |
| `netlist/` | the hand-written top level `elmtaper` |
| `benches/` | ngspice testbenches, their shared fixture and measurement includes |
| `signoff/` | the locked limits, the configuration and the pending list |
| `studies/` | the density, crossing, offset, tail, noise and follower studies |
| `tests/` | measurement tests, their cases and the planted faults |
| `doc/` | the design review table and design notes |
